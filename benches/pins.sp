SWDR 16x16 input pins: least setup and hold against clk at the pins, by bisection
* Four registers on the macro's clock net each face one data edge at the second clk rise: setup of a rising and of a
* falling edge, and hold of a captured 1 and of a captured 0. A register fails when Q is not at the captured value,
* past half supply, by 10 % over its clock-to-Q at 1 ns of setup and hold, or leaves it before the run ends.

* SUPPLIES
* The pin drivers sit on a supply of their own.
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* CLOCK
* Rises at the source at 0.5 ns and 2.5 ns, high 45 % of 2 ns.
vclk sclk 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 0.8n 2n)
xclk_pin sclk 0 0 vstim vstim clk sky130_fd_sc_hd__clkbuf_4
xclk clk ck vdd 0 clk_buf

* DATA PINS
* Offsets are at the sources, relative to the source's 2.5 ns rise. The figures are taken at the pins.
.param setup_rise = 1n setup_fall = 1n hold_rise = 1n hold_fall = 1n
vsr ssr 0 pwl(0 0 {2.45n - setup_rise} 0 {2.55n - setup_rise} {vdd})
vsf ssf 0 pwl(0 {vdd} {2.45n - setup_fall} {vdd} {2.55n - setup_fall} 0)
vhr shr 0 pwl(0 0 1.45n 0 1.55n {vdd} {2.45n + hold_rise} {vdd} {2.55n + hold_rise} 0)
vhf shf 0 pwl(0 {vdd} 1.45n {vdd} 1.55n 0 {2.45n + hold_fall} 0 {2.55n + hold_fall} {vdd})
xsr_pin ssr 0 0 vstim vstim d_setup_rise sky130_fd_sc_hd__buf_2
xsf_pin ssf 0 0 vstim vstim d_setup_fall sky130_fd_sc_hd__buf_2
xhr_pin shr 0 0 vstim vstim d_hold_rise sky130_fd_sc_hd__buf_2
xhf_pin shf 0 0 vstim vstim d_hold_fall sky130_fd_sc_hd__buf_2

* REGISTERS UNDER TEST
xsr d_setup_rise ck q_setup_rise vdd 0 dff
xsf d_setup_fall ck q_setup_fall vdd 0 dff
xhr d_hold_rise ck q_hold_rise vdd 0 dff
xhf d_hold_fall ck q_hold_fall vdd 0 dff
cq_sr q_setup_rise 0 5f
cq_sf q_setup_fall 0 5f
cq_hr q_hold_rise 0 5f
cq_hf q_hold_fall 0 5f

* CLOCK LOAD
* The macro's other 22 registers, both controls (idle) and the 30 fF wire estimate of clk_buf.
xload1 0 ck load1 vdd 0 dff
xload2 0 ck load2 vdd 0 dff
xload3 0 ck load3 vdd 0 dff
xload4 0 ck load4 vdd 0 dff
xload5 0 ck load5 vdd 0 dff
xload6 0 ck load6 vdd 0 dff
xload7 0 ck load7 vdd 0 dff
xload8 0 ck load8 vdd 0 dff
xload9 0 ck load9 vdd 0 dff
xload10 0 ck load10 vdd 0 dff
xload11 0 ck load11 vdd 0 dff
xload12 0 ck load12 vdd 0 dff
xload13 0 ck load13 vdd 0 dff
xload14 0 ck load14 vdd 0 dff
xload15 0 ck load15 vdd 0 dff
xload16 0 ck load16 vdd 0 dff
xload17 0 ck load17 vdd 0 dff
xload18 0 ck load18 vdd 0 dff
xload19 0 ck load19 vdd 0 dff
xload20 0 ck load20 vdd 0 dff
xload21 0 ck load21 vdd 0 dff
xload22 0 ck load22 vdd 0 dff
xwctl ck 0 0 wp wz_en vdd 0 0 write_ctrl
xrctl ck 0 0 pch_b rp vdd 0 wzr read_ctrl
cck ck 0 30f

.option noinit
.save vdd clk d_setup_rise d_setup_fall d_hold_rise d_hold_fall q_setup_rise q_setup_fall q_hold_rise q_hold_fall

* Measures are never of a kind that can fail (when on an edge that every run has, find at, min and max), because a
* failed measure keeps the value of the run before.
.control
* REFERENCE, 1 NS OF SETUP AND HOLD
tran 20p 3.7n
let half = v(vdd)[0] / 2
meas tran edge when v(clk)=$&half rise=2
meas tran before_sr find v(q_setup_rise) at=$&edge
meas tran before_sf find v(q_setup_fall) at=$&edge
meas tran before_hr find v(q_hold_rise) at=$&edge
meas tran before_hf find v(q_hold_fall) at=$&edge
meas tran q_sr when v(q_setup_rise)=$&half rise=1 from=$&edge
meas tran q_sf when v(q_setup_fall)=$&half fall=1 from=$&edge
meas tran q_hr when v(q_hold_rise)=$&half rise=1 from=$&edge
meas tran q_hf when v(q_hold_fall)=$&half fall=1 from=$&edge
let fresh = (before_sr lt half) & (before_sf gt half) & (before_hr lt half) & (before_hf gt half)
let due_sr = edge + 1.1 * (q_sr - edge)
let due_sf = edge + 1.1 * (q_sf - edge)
let due_hr = edge + 1.1 * (q_hr - edge)
let due_hf = edge + 1.1 * (q_hf - edge)
let tcq = 1e9 * max(max(q_sr, q_sf), max(q_hr, q_hf)) - 1e9 * edge
echo "tcq_ns = $&tcq"
set edge = $&edge
set fresh = $&fresh
set due_sr = $&due_sr
set due_sf = $&due_sf
set due_hr = $&due_hr
set due_hf = $&due_hf

* SEARCH
* Passing offsets start at 1 ns, failing ones at -1 ns of setup and -0.5 ns of hold, and eleven steps halve these
* intervals to 1.0 and 0.7 ps. Run 0 checks that the failing ends fail. The pin figures are kept from each
* register's latest passing run.
set pass_sr = 1e-9
set pass_sf = 1e-9
set pass_hr = 1e-9
set pass_hf = 1e-9
set fail_sr = -1e-9
set fail_sf = -1e-9
set fail_hr = -0.5e-9
set fail_hf = -0.5e-9
set pin_sr = 0
set pin_sf = 0
set pin_hr = 0
set pin_hf = 0
set seen_sr = 0
set seen_sf = 0
set seen_hr = 0
set seen_hf = 0
set low_passed = 0
set step = 0
repeat 12
  if $step eq 0
    set try_sr = $fail_sr
    set try_sf = $fail_sf
    set try_hr = $fail_hr
    set try_hf = $fail_hf
  else
    let next = ($pass_sr + $fail_sr) / 2
    set try_sr = $&next
    let next = ($pass_sf + $fail_sf) / 2
    set try_sf = $&next
    let next = ($pass_hr + $fail_hr) / 2
    set try_hr = $&next
    let next = ($pass_hf + $fail_hf) / 2
    set try_hf = $&next
  end
  alterparam setup_rise = $try_sr
  alterparam setup_fall = $try_sf
  alterparam hold_rise = $try_hr
  alterparam hold_fall = $try_hf
  reset
  tran 20p 3.7n
  let half = v(vdd)[0] / 2
  meas tran low_sr min v(q_setup_rise) from=$due_sr to=3.7n
  meas tran high_sf max v(q_setup_fall) from=$due_sf to=3.7n
  meas tran low_hr min v(q_hold_rise) from=$due_hr to=3.7n
  meas tran high_hf max v(q_hold_fall) from=$due_hf to=3.7n
  meas tran at_sr when v(d_setup_rise)=$&half rise=1
  meas tran at_sf when v(d_setup_fall)=$&half fall=1
  meas tran at_hr when v(d_hold_rise)=$&half fall=1
  meas tran at_hf when v(d_hold_fall)=$&half rise=1
  let ok_sr = low_sr gt half
  let ok_sf = high_sf lt half
  let ok_hr = low_hr gt half
  let ok_hf = high_hf lt half
  if $step eq 0
    let passed = ok_sr + ok_sf + ok_hr + ok_hf
    set low_passed = $&passed
  else
    if ok_sr
      set pass_sr = $try_sr
      let pin = $edge - at_sr
      set pin_sr = $&pin
      set seen_sr = 1
    else
      set fail_sr = $try_sr
    end
    if ok_sf
      set pass_sf = $try_sf
      let pin = $edge - at_sf
      set pin_sf = $&pin
      set seen_sf = 1
    else
      set fail_sf = $try_sf
    end
    if ok_hr
      set pass_hr = $try_hr
      let pin = at_hr - $edge
      set pin_hr = $&pin
      set seen_hr = 1
    else
      set fail_hr = $try_hr
    end
    if ok_hf
      set pass_hf = $try_hf
      let pin = at_hf - $edge
      set pin_hf = $&pin
      set seen_hf = 1
    else
      set fail_hf = $try_hf
    end
  end
  let step = $step + 1
  set step = $&step
end

* FIGURES
* A register that never passed in the search has no pin figure, so nothing is printed and the rows fail.
let seen = $seen_sr + $seen_sf + $seen_hr + $seen_hf
if $fresh eq 0
  echo "error: a register did not hold the opposite value before the second clk rise"
else
  if $low_passed gt 0
    echo "error: a register passed at the failing end of its search interval"
  else
    if seen lt 4
      echo "error: a register failed at every offset of the search"
    else
      let setup_rise = 1e9 * $pin_sr
      let setup_fall = 1e9 * $pin_sf
      let hold_rise = 1e9 * $pin_hr
      let hold_fall = 1e9 * $pin_hf
      let setup = max(setup_rise, setup_fall)
      let hold = max(hold_rise, hold_fall)
      echo "setup_rise_ns = $&setup_rise"
      echo "setup_fall_ns = $&setup_fall"
      echo "hold_rise_ns = $&hold_rise"
      echo "hold_fall_ns = $&hold_fall"
      echo "setup_ns = $&setup"
      echo "hold_ns = $&hold"
    end
  end
end
.endc

.end
