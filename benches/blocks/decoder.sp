* ============================================================================
* decoder.sp : address steps, DEC_DONE and wordlines at ss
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
* Edges at 5, 25, 45, 65, 85 and 105 ns sample 0, 5, 10, 15, 0 and 5. The
* first step comes from 15 set by .ic, so it clears every bit.
vclk    clk_s   0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
va0     a0_s    0   pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0 57n 0 57.1n {vdd} 77n {vdd} 77.1n 0 97n 0 97.1n {vdd})
va1     a1_s    0   pwl(0 0 37n 0 37.1n {vdd} 77n {vdd} 77.1n 0)
va2     a2_s    0   pwl(0 0 17n 0 17.1n {vdd} 37n {vdd} 37.1n 0 57n 0 57.1n {vdd} 77n {vdd} 77.1n 0 97n 0 97.1n {vdd})
va3     a3_s    0   pwl(0 0 37n 0 37.1n {vdd} 77n {vdd} 77.1n 0)
vsleep  sleep_s 0   pwl(0 0 100n 0 100.1n {vdd})

xbclk   clk_s   0 0 vbench vbench clk_b sky130_fd_sc_hd__clkbuf_4
vclkpin clk_b   clk 0
xba0    a0_s    0 0 vbench vbench a0    sky130_fd_sc_hd__buf_2
xba1    a1_s    0 0 vbench vbench a1    sky130_fd_sc_hd__buf_2
xba2    a2_s    0 0 vbench vbench a2    sky130_fd_sc_hd__buf_2
xba3    a3_s    0 0 vbench vbench a3    sky130_fd_sc_hd__buf_2
xbsleep sleep_s 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2

* Enables follow DEC_DONE, standing in for the timer's launch delay, so they
* are low while the address moves. Each ends in an inverter of the timer's own
* output sizes (3.36/1.26 for RWL_EN, 8/4 for WWL_EN), so the enable edge
* into the decoder is the one it will see in the macro.
xbr     dec_done 0 0 vbench vbench rwl_enb sky130_fd_sc_hd__inv_1
xbw     dec_done 0 0 vbench vbench wwl_enb sky130_fd_sc_hd__inv_1
xrp     rwl_en rwl_enb vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.88
xrn     rwl_en rwl_enb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
xwp     wwl_en wwl_enb vdd vdd sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwn     wwl_en wwl_enb vss vss sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
crwlen  rwl_en  0 6f
cwwlen  wwl_en  0 6f
cdone   dec_done 0 10f

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------
xdut clk a3 a2 a1 a0 rwl_en wwl_en sleep
+    rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+    wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+    rwlr dec_done clki vdd vss decoder

* CLKI also clocks the timer's three registers and its write clock gate (NAND
* input and local inverter, about two registers' load): a local inverter and a
* slave tail each, and the line across the macro. The 16 data registers hang
* on the gated WCLK.
xckp    ckb_x clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=5
xckn    ckb_x clki vss vss sky130_fd_pr__nfet_01v8 W=2.10 L=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 m=5
cckb    ckb_x vss 1f
cclki   clki  vss 15f

* ----------------------------------------------------------------------------
* Wordline loads
* ----------------------------------------------------------------------------
* A read wordline sees 16 read-access gates (0.79/0.30) and 20 fF of wire,
* a write wordline 32 write-access gates (0.6/0.15) and 15 fF. RWLR reaches
* the eight replica read stacks alone, and the decoder adds the rest of a row.
.subckt rwl_load wl vss
xg  vss wl vss vss sky130_fd_pr__nfet_01v8 W=0.79 L=0.30 nf=1 ad=0.23 as=0.23 pd=2.16 ps=2.16 m=16
cw  wl  vss 20f
.ends
.subckt rwlr_load wl vss
xg  vss wl vss vss sky130_fd_pr__nfet_01v8 W=0.79 L=0.30 nf=1 ad=0.23 as=0.23 pd=2.16 ps=2.16 m=8
cw  wl  vss 4f
.ends
.subckt wwl_load wl vss
xg  vss wl vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=32
cw  wl  vss 15f
.ends

xlr0  rwl0  vss rwl_load
xlr1  rwl1  vss rwl_load
xlr2  rwl2  vss rwl_load
xlr3  rwl3  vss rwl_load
xlr4  rwl4  vss rwl_load
xlr5  rwl5  vss rwl_load
xlr6  rwl6  vss rwl_load
xlr7  rwl7  vss rwl_load
xlr8  rwl8  vss rwl_load
xlr9  rwl9  vss rwl_load
xlr10 rwl10 vss rwl_load
xlr11 rwl11 vss rwl_load
xlr12 rwl12 vss rwl_load
xlr13 rwl13 vss rwl_load
xlr14 rwl14 vss rwl_load
xlr15 rwl15 vss rwl_load
xlrr  rwlr  vss rwlr_load

xlw0  wwl0  vss wwl_load
xlw1  wwl1  vss wwl_load
xlw2  wwl2  vss wwl_load
xlw3  wwl3  vss wwl_load
xlw4  wwl4  vss wwl_load
xlw5  wwl5  vss wwl_load
xlw6  wwl6  vss wwl_load
xlw7  wwl7  vss wwl_load
xlw8  wwl8  vss wwl_load
xlw9  wwl9  vss wwl_load
xlw10 wwl10 vss wwl_load
xlw11 wwl11 vss wwl_load
xlw12 wwl12 vss wwl_load
xlw13 wwl13 vss wwl_load
xlw14 wwl14 vss wwl_load
xlw15 wwl15 vss wwl_load

* ----------------------------------------------------------------------------
* Register states
* ----------------------------------------------------------------------------
.ic v(xdut.xaddr0.m)={vdd} v(xdut.xaddr0.mb)=0 v(xdut.aq0)={vdd} v(xdut.aqb0)=0
.ic v(xdut.xaddr1.m)={vdd} v(xdut.xaddr1.mb)=0 v(xdut.aq1)={vdd} v(xdut.aqb1)=0
.ic v(xdut.xaddr2.m)={vdd} v(xdut.xaddr2.mb)=0 v(xdut.aq2)={vdd} v(xdut.aqb2)=0
.ic v(xdut.xaddr3.m)={vdd} v(xdut.xaddr3.mb)=0 v(xdut.aq3)={vdd} v(xdut.aqb3)=0
.ic v(xdut.xdummy.m)={vdd} v(xdut.xdummy.mb)=0 v(xdut.dq)=0 v(xdut.dqb)={vdd}

.tran 50p 125n

.control
set num_threads=1
run
let vh   = 0.5*v(pv)[0]
let fail = 0

* CLK pin capacitance from the charge drawn over the first rising edge
meas tran qpin integ i(vclkpin) from=4.5n to=7.5n
let clk_pin_cap_ff = 1e15*qpin/v(pv)[0]

* per-cycle timing
let tclk   = vector(6)
let tdone  = vector(6)
let tfall  = vector(6)
let trwl   = vector(5)
let trwlr  = vector(5)
let settle = vector(5)
let selected = vector(5)
let selected[0] = 0
let selected[1] = 5
let selected[2] = 10
let selected[3] = 15
let selected[4] = 0
let k = 0
while k < 6
  let edge = k + 1
  let tclk[k] = -1
  meas tran tx when v(clk)=$&vh rise=$&edge
  let tclk[k] = tx
  let tx = -1
  meas tran tx when v(dec_done)=$&vh rise=$&edge
  let tdone[k] = tx
  let tx = -1
  meas tran tx when v(dec_done)=$&vh fall=$&edge
  let tfall[k] = tx
  if tdone[k] < tclk[k]
    let fail = fail + 1
  end
  let k = k + 1
end

* selected wordlines, rows 0, 5, 10, 15, 0
let tx = -1
meas tran tx when v(rwl0)=$&vh rise=1
let trwl[0] = tx
let tx = -1
meas tran tx when v(rwl5)=$&vh rise=1
let trwl[1] = tx
let tx = -1
meas tran tx when v(rwl10)=$&vh rise=1
let trwl[2] = tx
let tx = -1
meas tran tx when v(rwl15)=$&vh rise=1
let trwl[3] = tx
let tx = -1
meas tran tx when v(rwl0)=$&vh rise=2
let trwl[4] = tx
let ten = vector(5)
let k = 0
while k < 5
  let edge = k + 1
  let tx = -1
  meas tran tx when v(rwl_en)=$&vh rise=$&edge
  let ten[k] = tx
  let tx = -1
  meas tran tx when v(rwlr)=$&vh rise=$&edge
  let trwlr[k] = tx
  if trwl[k] < tclk[k]
    let fail = fail + 1
  end
  if trwlr[k] < tclk[k]
    let fail = fail + 1
  end
  let k = k + 1
end

* last predecoder line crossing in each cycle
* A line counts as moving while it sits on the other side of half supply
* from where it ends the window. Taking the last such sample, instead of a
* crossing measure, also covers lines that do not move at all.
let k = 0
while k < 5
  let t0 = tclk[k]
  let t1 = tclk[k] + 8n
  let window = (time gt t0) * (time lt t1)
  let last = t0
  let line = 0
  while line < 4
    meas tran vend find v(xdut.pa$&line) at=$&t1
    let side  = vend gt vh
    let wrong = abs((v(xdut.pa$&line) gt vh) - side)
    let tx = vecmax(time * wrong * window)
    if tx > last
      let last = tx
    end
    meas tran vend find v(xdut.pb$&line) at=$&t1
    let side  = vend gt vh
    let wrong = abs((v(xdut.pb$&line) gt vh) - side)
    let tx = vecmax(time * wrong * window)
    if tx > last
      let last = tx
    end
    let line = line + 1
  end
  let settle[k] = tdone[k] - last
  let k = k + 1
end

* unselected wordlines, cycle by cycle
let glitch = 0
let k = 0
while k < 5
  let t0 = tclk[k]
  let t1 = tclk[k+1]
  let row = 0
  while row < 16
    if row ne selected[k]
      meas tran gx max v(rwl$&row) from=$&t0 to=$&t1
      if gx > glitch
        let glitch = gx
      end
      meas tran gx max v(wwl$&row) from=$&t0 to=$&t1
      if gx > glitch
        let glitch = gx
      end
    end
    let row = row + 1
  end
  let k = k + 1
end

* sleep cycle, enables high
let t0 = tclk[5]
let ta = tdone[5] + 2.5n
let tb = tclk[5] + 9n
meas tran en_rwl min v(rwl_en) from=$&ta to=$&tb
let sleepmax = 0
let row = 0
while row < 16
  meas tran gx max v(rwl$&row) from=$&t0 to=125n
  if gx > sleepmax
    let sleepmax = gx
  end
  meas tran gx max v(wwl$&row) from=$&t0 to=125n
  if gx > sleepmax
    let sleepmax = gx
  end
  let row = row + 1
end
meas tran gx max v(rwlr) from=$&t0 to=125n
if gx > sleepmax
  let sleepmax = gx
end
if en_rwl < 0.9*v(pv)[0]
  let fail = fail + 1
end

* figures
let dd   = vector(5)
let rw   = vector(5)
let rr   = vector(5)
let er   = vector(5)
let skew = vector(5)
let enr  = vector(5)
let low  = vector(5)
let k = 0
while k < 5
  let dd[k]   = tdone[k] - tclk[k]
  let rw[k]   = trwl[k] - tclk[k]
  let rr[k]   = trwlr[k] - tclk[k]
  let er[k]   = trwl[k] - ten[k]
  let skew[k] = abs(trwl[k] - trwlr[k])
  let enr[k]  = trwlr[k] - ten[k]
  let low[k]  = tclk[k+1] - tfall[k]
  let k = k + 1
end
let clk_to_dec_done_ns = 1e9*vecmax(dd)
let clk_to_rwl_ns      = 1e9*vecmax(rw)
let clk_to_rwlr_ns     = 1e9*vecmax(rr)
let en_to_rwl_ns       = 1e9*vecmax(er)
let rwl_en_to_rwlr_ns  = 1e9*vecmax(enr)
let rwl_minus_rwlr_ns  = 1e9*vecmax(skew)
let select_settle_margin_ns = 1e9*vecmin(settle)
let dec_done_low_margin_ns  = 1e9*vecmin(low)
let wl_glitch_mv       = 1000*glitch
let wl_sleep_max_mv    = 1000*sleepmax
let enable_in_sleep_v  = en_rwl
let measure_failures   = fail
echo "clk_pin_cap_ff = $&clk_pin_cap_ff"
echo "clk_to_dec_done_ns = $&clk_to_dec_done_ns"
echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
echo "clk_to_rwlr_ns = $&clk_to_rwlr_ns"
echo "en_to_rwl_ns = $&en_to_rwl_ns"
echo "rwl_en_to_rwlr_ns = $&rwl_en_to_rwlr_ns"
echo "rwl_minus_rwlr_ns = $&rwl_minus_rwlr_ns"
echo "select_settle_margin_ns = $&select_settle_margin_ns"
echo "dec_done_low_margin_ns = $&dec_done_low_margin_ns"
echo "wl_glitch_mv = $&wl_glitch_mv"
echo "wl_sleep_max_mv = $&wl_sleep_max_mv"
echo "enable_in_sleep_v = $&enable_in_sleep_v"
echo "measure_failures = $&measure_failures"
.endc

.end
