SWDR 16x16 cell: read static noise margin

* SUPPLIES AND READ BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrwl rwl 0 {vdd}
Vws ws 0 {vdd}
Vwwl wwl 0 0
Vwz wz 0 {vdd}
Vpch pch_b 0 0

Xcell rbl rblb wz rwl wwl ws vdd vss swdr_cell
Xpre rbl rblb pch_b vdd rbl_precharge

* LOOP FORCING
* One storage node at a time is forced to the other plus c*vdd, so both half-curves come from this
* one instance and share one grid along the 45 degree diagonal. The idle path is left open through 1e15 ohm.
Vsweep c 0 0
Bforce_b fb 0 V = v(xcell.a) + {vdd}*v(c)
Rforce_b fb xcell.b 1e15
Bforce_a fa 0 V = v(xcell.b) - {vdd}*v(c)
Rforce_a fa xcell.a 1e15

.control
* INV-A CURVE
alter rforce_b = 1e-3
dc vsweep -1 1 1m
let sum_a = v(xcell.a) + v(xcell.b)
let inside_a = (v(xcell.b) ge 0) * (v(xcell.b) le v(vdd))
let swing_a = vecmax(v(xcell.a)) - vecmin(v(xcell.a))
set curve_a = $curplot

* INV-B CURVE
alter rforce_b = 1e15
alter rforce_a = 1e-3
dc vsweep -1 1 1m
let sum_b = v(xcell.a) + v(xcell.b)
let inside_b = (v(xcell.a) ge 0) * (v(xcell.a) le v(vdd))
let swing_b = vecmax(v(xcell.b)) - vecmin(v(xcell.b))

* LOBES
* A forced node outside the rails gives curve ends that no lobe holds, so those points are dropped.
let gap = ({$curve_a}.sum_a - sum_b) * {$curve_a}.inside_a * inside_b
let lobe_pos = vecmax(gap) / 2
let lobe_neg = vecmax(-gap) / 2
let snm_mv = 1000 * lobe_pos
if lobe_neg lt lobe_pos
  let snm_mv = 1000 * lobe_neg
end
* A storage node that does not follow its inverter means the probe missed the cell, so no figure is given.
let half = v(vdd)[0] / 2
let followed = ({$curve_a}.swing_a gt half) * (swing_b gt half)
if followed
  echo "snm_mv = $&snm_mv"
else
  echo "snm: the storage nodes did not follow their inverters"
end
.endc
.end
