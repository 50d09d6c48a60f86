SWDR 16x16 array: a word and its inverse written into rows 5 and 10 and read back, the other rows holding the opposite data

.include ../spice/array.spice

* SUPPLIES
* The drivers of the row lines, control lines and data sit on a supply of their own.
vdd vdd 0 {vdd}
vddwz vddwz 0 {vdd}
vstim vstim 0 {vdd}
vss vss 0 0

* DATA
* Run 1 (flip = 1) starts with every row holding the inverse of the word and writes the word into row 5. Run 2
* (flip = 0) starts with every row holding the word and writes its inverse into row 10.
.param flip = 1
.param b0=1 b1=0 b2=1 b3=0 b4=0 b5=1 b6=0 b7=1 b8=1 b9=1 b10=0 b11=0 b12=0 b13=0 b14=1 b15=1
.param other0={abs(flip - b0)} other1={abs(flip - b1)} other2={abs(flip - b2)} other3={abs(flip - b3)} other4={abs(flip - b4)} other5={abs(flip - b5)} other6={abs(flip - b6)} other7={abs(flip - b7)} other8={abs(flip - b8)} other9={abs(flip - b9)} other10={abs(flip - b10)} other11={abs(flip - b11)} other12={abs(flip - b12)} other13={abs(flip - b13)} other14={abs(flip - b14)} other15={abs(flip - b15)}
.include array_state.spice

* TIMING
* One write cycle, then one read, 5 ns apart. WS falls ahead of WWL and rises after it, and wz_en spans
* WWL, as the write control orders them. sae fires 0.6 ns after RWL rises.
vws5 sws5 0 pwl(0 {vdd} 0.9n {vdd} 1n {vdd * (1 - flip)} 2.9n {vdd * (1 - flip)} 3n {vdd})
vwwl5 swwl5 0 pwl(0 0 1.2n 0 1.3n {vdd * flip} 2.5n {vdd * flip} 2.6n 0)
vrwl5 srwl5 0 pwl(0 0 6.1n 0 6.2n {vdd * flip} 7.2n {vdd * flip} 7.3n 0)
vws10 sws10 0 pwl(0 {vdd} 0.9n {vdd} 1n {vdd * flip} 2.9n {vdd * flip} 3n {vdd})
vwwl10 swwl10 0 pwl(0 0 1.2n 0 1.3n {vdd * (1 - flip)} 2.5n {vdd * (1 - flip)} 2.6n 0)
vrwl10 srwl10 0 pwl(0 0 6.1n 0 6.2n {vdd * (1 - flip)} 7.2n {vdd * (1 - flip)} 7.3n 0)
vwzen swzen 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.8n {vdd} 2.9n 0)
vpch spch 0 pwl(0 0 5.9n 0 6n {vdd} 8n {vdd} 8.1n 0)
vsae ssae 0 pwl(0 0 6.7n 0 6.8n {vdd} 8.1n {vdd} 8.2n 0)
vd0 sd0 0 {vdd * (1 - other0)}
vd1 sd1 0 {vdd * (1 - other1)}
vd2 sd2 0 {vdd * (1 - other2)}
vd3 sd3 0 {vdd * (1 - other3)}
vd4 sd4 0 {vdd * (1 - other4)}
vd5 sd5 0 {vdd * (1 - other5)}
vd6 sd6 0 {vdd * (1 - other6)}
vd7 sd7 0 {vdd * (1 - other7)}
vd8 sd8 0 {vdd * (1 - other8)}
vd9 sd9 0 {vdd * (1 - other9)}
vd10 sd10 0 {vdd * (1 - other10)}
vd11 sd11 0 {vdd * (1 - other11)}
vd12 sd12 0 {vdd * (1 - other12)}
vd13 sd13 0 {vdd * (1 - other13)}
vd14 sd14 0 {vdd * (1 - other14)}
vd15 sd15 0 {vdd * (1 - other15)}

* DRIVERS
xws5 sws5 vss vss vstim vstim ws5 sky130_fd_sc_hd__buf_4
xws10 sws10 vss vss vstim vstim ws10 sky130_fd_sc_hd__buf_4
xwwl5 swwl5 vss vss vstim vstim wwl5 sky130_fd_sc_hd__buf_4
xwwl10 swwl10 vss vss vstim vstim wwl10 sky130_fd_sc_hd__buf_4
xrwl5 srwl5 vss vss vstim vstim rwl5 sky130_fd_sc_hd__buf_4
xrwl10 srwl10 vss vss vstim vstim rwl10 sky130_fd_sc_hd__buf_4
xwzen swzen vss vss vstim vstim wz_en sky130_fd_sc_hd__buf_16
xpch spch vss vss vstim vstim pch_b sky130_fd_sc_hd__buf_16
xsae ssae vss vss vstim vstim sae sky130_fd_sc_hd__buf_16
xd0 sd0 vss vss vstim vstim d0 sky130_fd_sc_hd__buf_2
xd1 sd1 vss vss vstim vstim d1 sky130_fd_sc_hd__buf_2
xd2 sd2 vss vss vstim vstim d2 sky130_fd_sc_hd__buf_2
xd3 sd3 vss vss vstim vstim d3 sky130_fd_sc_hd__buf_2
xd4 sd4 vss vss vstim vstim d4 sky130_fd_sc_hd__buf_2
xd5 sd5 vss vss vstim vstim d5 sky130_fd_sc_hd__buf_2
xd6 sd6 vss vss vstim vstim d6 sky130_fd_sc_hd__buf_2
xd7 sd7 vss vss vstim vstim d7 sky130_fd_sc_hd__buf_2
xd8 sd8 vss vss vstim vstim d8 sky130_fd_sc_hd__buf_2
xd9 sd9 vss vss vstim vstim d9 sky130_fd_sc_hd__buf_2
xd10 sd10 vss vss vstim vstim d10 sky130_fd_sc_hd__buf_2
xd11 sd11 vss vss vstim vstim d11 sky130_fd_sc_hd__buf_2
xd12 sd12 vss vss vstim vstim d12 sky130_fd_sc_hd__buf_2
xd13 sd13 vss vss vstim vstim d13 sky130_fd_sc_hd__buf_2
xd14 sd14 vss vss vstim vstim d14 sky130_fd_sc_hd__buf_2
xd15 sd15 vss vss vstim vstim d15 sky130_fd_sc_hd__buf_2

* ARRAY
* Rows other than 5 and 10 rest: RWL and WWL low, WS high.
xarr vss vss vss vss vss rwl5 vss vss vss vss rwl10 vss vss vss vss vss
+ vss vss vss vss vss wwl5 vss vss vss vss wwl10 vss vss vss vss vss
+ vdd vdd vdd vdd vdd ws5 vdd vdd vdd vdd ws10 vdd vdd vdd vdd vdd
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ wz_en pch_b sae vdd vddwz vss array

* LOADS
* A flop's worth of input on every q
xq0 q0 vss vss vdd vdd qb0 sky130_fd_sc_hd__inv_2
xq1 q1 vss vss vdd vdd qb1 sky130_fd_sc_hd__inv_2
xq2 q2 vss vss vdd vdd qb2 sky130_fd_sc_hd__inv_2
xq3 q3 vss vss vdd vdd qb3 sky130_fd_sc_hd__inv_2
xq4 q4 vss vss vdd vdd qb4 sky130_fd_sc_hd__inv_2
xq5 q5 vss vss vdd vdd qb5 sky130_fd_sc_hd__inv_2
xq6 q6 vss vss vdd vdd qb6 sky130_fd_sc_hd__inv_2
xq7 q7 vss vss vdd vdd qb7 sky130_fd_sc_hd__inv_2
xq8 q8 vss vss vdd vdd qb8 sky130_fd_sc_hd__inv_2
xq9 q9 vss vss vdd vdd qb9 sky130_fd_sc_hd__inv_2
xq10 q10 vss vss vdd vdd qb10 sky130_fd_sc_hd__inv_2
xq11 q11 vss vss vdd vdd qb11 sky130_fd_sc_hd__inv_2
xq12 q12 vss vss vdd vdd qb12 sky130_fd_sc_hd__inv_2
xq13 q13 vss vss vdd vdd qb13 sky130_fd_sc_hd__inv_2
xq14 q14 vss vss vdd vdd qb14 sky130_fd_sc_hd__inv_2
xq15 q15 vss vss vdd vdd qb15 sky130_fd_sc_hd__inv_2

.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xarr.xcol0.xcell5.a) v(xarr.xcol1.xcell5.a) v(xarr.xcol2.xcell5.a) v(xarr.xcol3.xcell5.a) v(xarr.xcol4.xcell5.a) v(xarr.xcol5.xcell5.a) v(xarr.xcol6.xcell5.a) v(xarr.xcol7.xcell5.a) v(xarr.xcol8.xcell5.a) v(xarr.xcol9.xcell5.a) v(xarr.xcol10.xcell5.a) v(xarr.xcol11.xcell5.a) v(xarr.xcol12.xcell5.a) v(xarr.xcol13.xcell5.a) v(xarr.xcol14.xcell5.a) v(xarr.xcol15.xcell5.a)
+ v(xarr.xcol0.xcell10.a) v(xarr.xcol1.xcell10.a) v(xarr.xcol2.xcell10.a) v(xarr.xcol3.xcell10.a) v(xarr.xcol4.xcell10.a) v(xarr.xcol5.xcell10.a) v(xarr.xcol6.xcell10.a) v(xarr.xcol7.xcell10.a) v(xarr.xcol8.xcell10.a) v(xarr.xcol9.xcell10.a) v(xarr.xcol10.xcell10.a) v(xarr.xcol11.xcell10.a) v(xarr.xcol12.xcell10.a) v(xarr.xcol13.xcell10.a) v(xarr.xcol14.xcell10.a) v(xarr.xcol15.xcell10.a)

* MEASUREMENTS
* After each run: both rows hold their values, and q shows the written row.
.control
compose word values 1 0 1 0 0 1 0 1 1 1 0 0 0 0 1 1
let errors = 0
let flip = 1
foreach run 1 2
  if $run = 2
    alterparam flip = 0
    reset
    let flip = 0
  end
  tran 20p 9.5n
  let half = v(vdd)[0] / 2
  let bits = 0
  meas tran q_end find v(q0) at=9.4n
  meas tran a5_end find v(xarr.xcol0.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol0.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[0])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[0]) + ((a10_end gt half) eq word[0])
  meas tran q_end find v(q1) at=9.4n
  meas tran a5_end find v(xarr.xcol1.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol1.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[1])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[1]) + ((a10_end gt half) eq word[1])
  meas tran q_end find v(q2) at=9.4n
  meas tran a5_end find v(xarr.xcol2.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol2.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[2])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[2]) + ((a10_end gt half) eq word[2])
  meas tran q_end find v(q3) at=9.4n
  meas tran a5_end find v(xarr.xcol3.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol3.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[3])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[3]) + ((a10_end gt half) eq word[3])
  meas tran q_end find v(q4) at=9.4n
  meas tran a5_end find v(xarr.xcol4.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol4.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[4])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[4]) + ((a10_end gt half) eq word[4])
  meas tran q_end find v(q5) at=9.4n
  meas tran a5_end find v(xarr.xcol5.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol5.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[5])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[5]) + ((a10_end gt half) eq word[5])
  meas tran q_end find v(q6) at=9.4n
  meas tran a5_end find v(xarr.xcol6.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol6.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[6])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[6]) + ((a10_end gt half) eq word[6])
  meas tran q_end find v(q7) at=9.4n
  meas tran a5_end find v(xarr.xcol7.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol7.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[7])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[7]) + ((a10_end gt half) eq word[7])
  meas tran q_end find v(q8) at=9.4n
  meas tran a5_end find v(xarr.xcol8.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol8.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[8])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[8]) + ((a10_end gt half) eq word[8])
  meas tran q_end find v(q9) at=9.4n
  meas tran a5_end find v(xarr.xcol9.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol9.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[9])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[9]) + ((a10_end gt half) eq word[9])
  meas tran q_end find v(q10) at=9.4n
  meas tran a5_end find v(xarr.xcol10.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol10.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[10])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[10]) + ((a10_end gt half) eq word[10])
  meas tran q_end find v(q11) at=9.4n
  meas tran a5_end find v(xarr.xcol11.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol11.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[11])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[11]) + ((a10_end gt half) eq word[11])
  meas tran q_end find v(q12) at=9.4n
  meas tran a5_end find v(xarr.xcol12.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol12.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[12])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[12]) + ((a10_end gt half) eq word[12])
  meas tran q_end find v(q13) at=9.4n
  meas tran a5_end find v(xarr.xcol13.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol13.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[13])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[13]) + ((a10_end gt half) eq word[13])
  meas tran q_end find v(q14) at=9.4n
  meas tran a5_end find v(xarr.xcol14.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol14.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[14])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[14]) + ((a10_end gt half) eq word[14])
  meas tran q_end find v(q15) at=9.4n
  meas tran a5_end find v(xarr.xcol15.xcell5.a) at=9.4n
  meas tran a10_end find v(xarr.xcol15.xcell10.a) at=9.4n
  let written = abs(1 - flip - word[15])
  let errors = errors + ((q_end gt half) ne written) + ((a5_end gt half) ne word[15]) + ((a10_end gt half) eq word[15])
end
echo "errors = $&errors"
.endc
.end
