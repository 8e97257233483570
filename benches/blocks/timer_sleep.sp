* ============================================================================
* timer_sleep.sp : SLEEP falling about a CLK rise, and SLEEP clearing
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd     0   {vdd}
vbench  vbench  0   {vdd}
vpar    pv      0   {vdd}

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------
* Edges every 20 ns from 5 ns. Before edge k SLEEP falls at the offset below
* (ns, from the CLK source edge), and it rises again 8 ns after the edge. CE
* is high and READY low, so an operation taken at the edge sets the launch
* latch and waits, and SLEEP rising must clear it.
*   k       0     1     2     3     4     5     6     7
*   offset -2.0  -1.5  -1.0  -0.5   0.0  +0.5  +1.0  +1.5
vclk    clk_s   0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vsleep  sleep_s 0   pwl(0 {vdd}
+    3.0n {vdd}   3.1n 0  13.0n 0  13.1n {vdd}
+   23.5n {vdd}  23.6n 0  33.0n 0  33.1n {vdd}
+   44.0n {vdd}  44.1n 0  53.0n 0  53.1n {vdd}
+   64.5n {vdd}  64.6n 0  73.0n 0  73.1n {vdd}
+   85.0n {vdd}  85.1n 0  93.0n 0  93.1n {vdd}
+  105.5n {vdd} 105.6n 0 113.0n 0 113.1n {vdd}
+  126.0n {vdd} 126.1n 0 133.0n 0 133.1n {vdd}
+  146.5n {vdd} 146.6n 0 153.0n 0 153.1n {vdd})

xbclk   clk_s   0 0 vbench vbench clk   sky130_fd_sc_hd__clkbuf_4
xbsleep sleep_s 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2
vce     ce      0   {vdd}
vready  ready   0   0

* ----------------------------------------------------------------------------
* Decoder for CLKI and DEC_DONE, and the timer
* ----------------------------------------------------------------------------
xdec clk 0 0 0 0 rwl_en wwl_en sleep
+    rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+    wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+    rwlr dec clki vdd 0 decoder
cdec    dec    0 4f
xckp    ckb_x clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16
xckn    ckb_x clki 0   0   sky130_fd_pr__nfet_01v8 W=2.10 L=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 m=16
cckb    ckb_x 0 1f
cclki   clki  0 15f

xdut clki ce 0 0 0 0 sleep ready dec rwl_en wwl_en wen preb sae rblr vdd 0 timer
crblr   rblr 0 100f

* ----------------------------------------------------------------------------
* Register and latch states
* ----------------------------------------------------------------------------
.ic v(xdut.xce.s)=0 v(xdut.xce.sb)={vdd} v(xdut.xwe.s)=0 v(xdut.xwe.sb)={vdd}
.ic v(xdut.xsleep.s)={vdd} v(xdut.xsleep.sb)=0 v(xdut.armed)=0 v(xdut.armb)={vdd}

.save v(clk) v(sleep) v(xdut.armed) v(xdut.ce_q) v(rwl_en) v(pv)

.tran 100p 166n

.control
set num_threads=1
run
let vh  = 0.5*v(pv)[0]
let vlo = 0.1*v(pv)[0]
let vhi = 0.9*v(pv)[0]
let taken   = vector(8)
let offset  = vector(8)
let unclean = 0
let uncleared = 0
let k = 0
while k < 8
  let tedge = 5n + k*20n
  let t0 = tedge - 0.5n
  meas tran tc when v(clk)=$&vh rise=1 from=$&t0
  let ta = tc + 7.5n
  let tb = tc + 15n
  meas tran va find v(xdut.armed) at=$&ta
  meas tran vb find v(xdut.armed) at=$&tb
  let tf = tc - 3n
  meas tran ts when v(sleep)=$&vh fall=1 from=$&tf
  let offset[k] = 1e9*(ts - tc)
  let taken[k] = va gt vh
  if (va > vlo) & (va < vhi)
    let unclean = unclean + 1
  end
  if vb > vlo
    let uncleared = uncleared + 1
  end
  let k = k + 1
end
meas tran rwl_max max v(rwl_en) from=0 to=166n

let taken_at_m20 = taken[0]
let taken_at_m15 = taken[1]
let taken_at_m10 = taken[2]
let taken_at_m05 = taken[3]
let taken_at_p00 = taken[4]
let taken_at_p05 = taken[5]
let taken_at_p10 = taken[6]
let taken_at_p15 = taken[7]
let offset_first_ns = offset[0]
let offset_last_ns  = offset[7]
let unclean_latch = unclean
let uncleared_by_sleep = uncleared
let rwl_en_max_v = rwl_max
echo "taken_at_m20 = $&taken_at_m20"
echo "taken_at_m15 = $&taken_at_m15"
echo "taken_at_m10 = $&taken_at_m10"
echo "taken_at_m05 = $&taken_at_m05"
echo "taken_at_p00 = $&taken_at_p00"
echo "taken_at_p05 = $&taken_at_p05"
echo "taken_at_p10 = $&taken_at_p10"
echo "taken_at_p15 = $&taken_at_p15"
echo "offset_first_ns = $&offset_first_ns"
echo "offset_last_ns = $&offset_last_ns"
echo "unclean_latch = $&unclean_latch"
echo "uncleared_by_sleep = $&uncleared_by_sleep"
echo "rwl_en_max_v = $&rwl_en_max_v"
.endc

.end
