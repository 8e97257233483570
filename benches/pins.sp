* ============================================================================
* pins.sp : input capacitance of every input pin
* ============================================================================

.include ../spice/resumeram.spice
.include common/state.inc
.include stim/access.inc

* Each input rises through a 0.5 ns ramp, and the charge that its own source
* delivers in the 3 ns after its edge, over VDD, is its capacitance. CLK rises
* first, with CE low, so no operation starts; with CLK high every register is
* closed. CE and WE then rise alone, since both drive the timer (together
* they read WE 2 % low at tt), and the A, D and TRIM pins rise in groups,
* each pin into a gate of its own, so a group takes the run 4 ns where one pin
* at a time took 4 ns a pin. SLEEP rises last.
vvdd   vdd   0 {vdd}
vvddm  vddm  0 {vdd}
vvret  vret  0 {vret}

vpin_clk    clk    0 pwl(0 0 2n 0 2.5n {vdd})
vpin_ce     ce     0 pwl(0 0 6n 0 6.5n {vdd})
vpin_we     we     0 pwl(0 0 10n 0 10.5n {vdd})
vpin_a0     a0     0 pwl(0 0 14n 0 14.5n {vdd})
vpin_a1     a1     0 pwl(0 0 14n 0 14.5n {vdd})
vpin_a2     a2     0 pwl(0 0 14n 0 14.5n {vdd})
vpin_a3     a3     0 pwl(0 0 14n 0 14.5n {vdd})
vpin_d0     d0     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d1     d1     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d2     d2     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d3     d3     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d4     d4     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d5     d5     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d6     d6     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d7     d7     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d8     d8     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d9     d9     0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d10    d10    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d11    d11    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d12    d12    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d13    d13    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d14    d14    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_d15    d15    0 pwl(0 0 18n 0 18.5n {vdd})
vpin_trim0  trim0  0 pwl(0 0 22n 0 22.5n {vdd})
vpin_trim1  trim1  0 pwl(0 0 22n 0 22.5n {vdd})
vpin_trim2  trim2  0 pwl(0 0 22n 0 22.5n {vdd})
vpin_sleep  sleep  0 pwl(0 0 26n 0 26.5n {vdd})

xmacro clk ce we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ trim2 trim1 trim0 sleep ready vdd vddm vret 0 resumeram

cq0   q0   0 20f
cq1   q1   0 20f
cq2   q2   0 20f
cq3   q3   0 20f
cq4   q4   0 20f
cq5   q5   0 20f
cq6   q6   0 20f
cq7   q7   0 20f
cq8   q8   0 20f
cq9   q9   0 20f
cq10  q10  0 20f
cq11  q11  0 20f
cq12  q12  0 20f
cq13  q13  0 20f
cq14  q14  0 20f
cq15  q15  0 20f

.save v(vdd) i(vpin_clk) i(vpin_ce) i(vpin_we) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_d0)
+ i(vpin_d1) i(vpin_d2) i(vpin_d3) i(vpin_d4) i(vpin_d5) i(vpin_d6) i(vpin_d7) i(vpin_d8)
+ i(vpin_d9) i(vpin_d10) i(vpin_d11) i(vpin_d12) i(vpin_d13) i(vpin_d14) i(vpin_d15) i(vpin_trim0)
+ i(vpin_trim1) i(vpin_trim2) i(vpin_sleep)

.tran 100p 30n uic

.control
set num_threads=1
run
let vsup = v(vdd)[0]
meas tran q_clk integ i(vpin_clk) from=2n to=5n
let c_clk = -1e15*q_clk/vsup
meas tran q_ce integ i(vpin_ce) from=6n to=9n
let c_ce = -1e15*q_ce/vsup
meas tran q_we integ i(vpin_we) from=10n to=13n
let c_we = -1e15*q_we/vsup
meas tran q_a0 integ i(vpin_a0) from=14n to=17n
let c_a0 = -1e15*q_a0/vsup
meas tran q_a1 integ i(vpin_a1) from=14n to=17n
let c_a1 = -1e15*q_a1/vsup
meas tran q_a2 integ i(vpin_a2) from=14n to=17n
let c_a2 = -1e15*q_a2/vsup
meas tran q_a3 integ i(vpin_a3) from=14n to=17n
let c_a3 = -1e15*q_a3/vsup
meas tran q_d0 integ i(vpin_d0) from=18n to=21n
let c_d0 = -1e15*q_d0/vsup
meas tran q_d1 integ i(vpin_d1) from=18n to=21n
let c_d1 = -1e15*q_d1/vsup
meas tran q_d2 integ i(vpin_d2) from=18n to=21n
let c_d2 = -1e15*q_d2/vsup
meas tran q_d3 integ i(vpin_d3) from=18n to=21n
let c_d3 = -1e15*q_d3/vsup
meas tran q_d4 integ i(vpin_d4) from=18n to=21n
let c_d4 = -1e15*q_d4/vsup
meas tran q_d5 integ i(vpin_d5) from=18n to=21n
let c_d5 = -1e15*q_d5/vsup
meas tran q_d6 integ i(vpin_d6) from=18n to=21n
let c_d6 = -1e15*q_d6/vsup
meas tran q_d7 integ i(vpin_d7) from=18n to=21n
let c_d7 = -1e15*q_d7/vsup
meas tran q_d8 integ i(vpin_d8) from=18n to=21n
let c_d8 = -1e15*q_d8/vsup
meas tran q_d9 integ i(vpin_d9) from=18n to=21n
let c_d9 = -1e15*q_d9/vsup
meas tran q_d10 integ i(vpin_d10) from=18n to=21n
let c_d10 = -1e15*q_d10/vsup
meas tran q_d11 integ i(vpin_d11) from=18n to=21n
let c_d11 = -1e15*q_d11/vsup
meas tran q_d12 integ i(vpin_d12) from=18n to=21n
let c_d12 = -1e15*q_d12/vsup
meas tran q_d13 integ i(vpin_d13) from=18n to=21n
let c_d13 = -1e15*q_d13/vsup
meas tran q_d14 integ i(vpin_d14) from=18n to=21n
let c_d14 = -1e15*q_d14/vsup
meas tran q_d15 integ i(vpin_d15) from=18n to=21n
let c_d15 = -1e15*q_d15/vsup
meas tran q_trim0 integ i(vpin_trim0) from=22n to=25n
let c_trim0 = -1e15*q_trim0/vsup
meas tran q_trim1 integ i(vpin_trim1) from=22n to=25n
let c_trim1 = -1e15*q_trim1/vsup
meas tran q_trim2 integ i(vpin_trim2) from=22n to=25n
let c_trim2 = -1e15*q_trim2/vsup
meas tran q_sleep integ i(vpin_sleep) from=26n to=29n
let c_sleep = -1e15*q_sleep/vsup

let c_clk_ff = c_clk
let c_ce_ff = c_ce
let c_we_ff = c_we
let c_a_ff = c_a0
if c_a1 > c_a_ff
  let c_a_ff = c_a1
end
if c_a2 > c_a_ff
  let c_a_ff = c_a2
end
if c_a3 > c_a_ff
  let c_a_ff = c_a3
end
let c_d_ff = c_d0
if c_d1 > c_d_ff
  let c_d_ff = c_d1
end
if c_d2 > c_d_ff
  let c_d_ff = c_d2
end
if c_d3 > c_d_ff
  let c_d_ff = c_d3
end
if c_d4 > c_d_ff
  let c_d_ff = c_d4
end
if c_d5 > c_d_ff
  let c_d_ff = c_d5
end
if c_d6 > c_d_ff
  let c_d_ff = c_d6
end
if c_d7 > c_d_ff
  let c_d_ff = c_d7
end
if c_d8 > c_d_ff
  let c_d_ff = c_d8
end
if c_d9 > c_d_ff
  let c_d_ff = c_d9
end
if c_d10 > c_d_ff
  let c_d_ff = c_d10
end
if c_d11 > c_d_ff
  let c_d_ff = c_d11
end
if c_d12 > c_d_ff
  let c_d_ff = c_d12
end
if c_d13 > c_d_ff
  let c_d_ff = c_d13
end
if c_d14 > c_d_ff
  let c_d_ff = c_d14
end
if c_d15 > c_d_ff
  let c_d_ff = c_d15
end
let c_trim_ff = c_trim0
if c_trim1 > c_trim_ff
  let c_trim_ff = c_trim1
end
if c_trim2 > c_trim_ff
  let c_trim_ff = c_trim2
end
let c_sleep_ff = c_sleep

echo "c_clk_ff = $&c_clk_ff"
echo "c_ce_ff = $&c_ce_ff"
echo "c_we_ff = $&c_we_ff"
echo "c_a_ff = $&c_a_ff"
echo "c_d_ff = $&c_d_ff"
echo "c_trim_ff = $&c_trim_ff"
echo "c_sleep_ff = $&c_sleep_ff"
.endc

.end
