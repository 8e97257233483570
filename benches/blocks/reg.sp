* ============================================================================
* reg.sp : register capture and clear at the pin set-up
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vss     vss     0   0
vbench  vbench  0   {vdd}
vpar    pv      0   {vdd}

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------
* Clock edges at 5, 25, 45, 65, 85 and 105 ns capture 0, 1, 0, 1, 1 and 0. D
* moves 4 ns before an edge, the set-up that the pins give. CLR pulses once
* while CK is high (72 ns) and once while it is low (95 ns).
vclk    clk_s   0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vd      d_s     0   pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd} 101n {vdd} 101.1n 0)
vclr    clr_s   0   pwl(0 0 72n 0 72.1n {vdd} 74n {vdd} 74.1n 0 95n 0 95.1n {vdd} 97n {vdd} 97.1n 0)

xbclk   clk_s   0 0 vbench vbench ck    sky130_fd_sc_hd__clkbuf_4
xbd     d_s     0 0 vbench vbench d     sky130_fd_sc_hd__buf_2
xbclr   clr_s   0 0 vbench vbench clr   sky130_fd_sc_hd__buf_2

* The clock line carries a dozen other registers and its wire.
cck     ck      0   40f

* ----------------------------------------------------------------------------
* Register and its load
* ----------------------------------------------------------------------------
xdut d ck clr q qb vdd vss reg

* Q and QB each drive two gate inputs and wire, as in the predecoders.
xlq     vss q  vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xlqb    vss qb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
clq     q       0   5f
clqb    qb      0   5f

* ----------------------------------------------------------------------------
* Register state
* ----------------------------------------------------------------------------
* Q starts at 1, so the first edge captures a change.
.ic v(xdut.mb)={vdd} v(xdut.m)=0 v(xdut.sb)={vdd} v(xdut.rb)={vdd} v(q)={vdd} v(qb)=0

.tran 50p 120n

.control
set num_threads=1
run
let vh   = 0.5*v(pv)[0]
let vtop = 0.9*v(pv)[0]
let vbot = 0.1*v(pv)[0]
let fail = 0

* edges and expected values
let tclk   = vector(6)
let want   = vector(6)
let want[0] = 0
let want[1] = 1
let want[2] = 0
let want[3] = 1
let want[4] = 1
let want[5] = 0
let k = 0
while k < 6
  let edge = k + 1
  let tx = -1
  meas tran tx when v(ck)=$&vh rise=$&edge
  let tclk[k] = tx
  if tx < 0
    let fail = fail + 1
  end
  let k = k + 1
end

* Q and QB 3 ns after each edge, before any clear
let errors = 0
let k = 0
while k < 6
  let ts = tclk[k] + 3n
  meas tran qs find v(q) at=$&ts
  meas tran qbs find v(qb) at=$&ts
  if want[k] > 0.5
    if qs < vtop
      let errors = errors + 1
    end
    if qbs > vbot
      let errors = errors + 1
    end
  else
    if qs > vbot
      let errors = errors + 1
    end
    if qbs < vtop
      let errors = errors + 1
    end
  end
  let k = k + 1
end

* clears, in the high and the low clock phase
meas tran qc1 find v(q) at=76n
meas tran qc2 find v(q) at=99n
if qc1 > vbot
  let errors = errors + 1
end
if qc2 > vbot
  let errors = errors + 1
end

* clock to Q, rising and falling
let tq = vector(4)
let tx = -1
meas tran tx when v(q)=$&vh fall=1
let tq[0] = tx - tclk[0]
let tx = -1
meas tran tx when v(q)=$&vh rise=1
let tq[1] = tx - tclk[1]
let tx = -1
meas tran tx when v(q)=$&vh fall=2
let tq[2] = tx - tclk[2]
let tx = -1
meas tran tx when v(q)=$&vh rise=2
let tq[3] = tx - tclk[3]
if vecmin(tq) < 0
  let fail = fail + 1
end

* set-up slack, the master settled ahead of its edge
let ts = vector(3)
let tx = -1
meas tran tx when v(xdut.m)=$&vh rise=1
let ts[0] = tclk[1] - tx
let tx = -1
meas tran tx when v(xdut.m)=$&vh fall=1
let ts[1] = tclk[2] - tx
let tx = -1
meas tran tx when v(xdut.m)=$&vh rise=2
let ts[2] = tclk[3] - tx

* figures
let clk_to_q_ns       = 1e9*vecmax(tq)
let setup_slack_ns    = 1e9*vecmin(ts)
let measure_failures  = fail
echo "errors = $&errors"
echo "clk_to_q_ns = $&clk_to_q_ns"
echo "setup_slack_ns = $&setup_slack_ns"
echo "measure_failures = $&measure_failures"
.endc

.end
