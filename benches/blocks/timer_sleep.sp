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
* latch and waits, and SLEEP rising must clear it. pin_skew_ns is the offset
* at the pins for a source offset of 0.
*   k       0     1     2     3     4     5     6     7
*   offset -3.0  -2.5  -2.25 -2.0  -1.75 -1.5  -1.0   0.0
vclk    clk_s   0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vsleep  sleep_s 0   pwl(0 {vdd}
+    2.00n {vdd}   2.10n 0  13.0n 0  13.1n {vdd}
+   22.50n {vdd}  22.60n 0  33.0n 0  33.1n {vdd}
+   42.75n {vdd}  42.85n 0  53.0n 0  53.1n {vdd}
+   63.00n {vdd}  63.10n 0  73.0n 0  73.1n {vdd}
+   83.25n {vdd}  83.35n 0  93.0n 0  93.1n {vdd}
+  103.50n {vdd} 103.60n 0 113.0n 0 113.1n {vdd}
+  124.00n {vdd} 124.10n 0 133.0n 0 133.1n {vdd}
+  145.00n {vdd} 145.10n 0 153.0n 0 153.1n {vdd})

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
xckp    ckb_x wclk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16
xckn    ckb_x wclk 0   0   sky130_fd_pr__nfet_01v8 W=2.10 L=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 m=16
cckb    ckb_x 0 1f
cclki   clki  0 15f
cwclk   wclk  0 15f

xdut clki ce 0 0 0 0 sleep ready dec rwl_en wwl_en wen preb sae wclk rblr vdd 0 timer
crblr   rblr 0 100f

* ----------------------------------------------------------------------------
* Register and latch states
* ----------------------------------------------------------------------------
.ic v(xdut.xce.m)=0 v(xdut.xce.mb)={vdd} v(xdut.xce.sb)={vdd} v(xdut.xce.rb)={vdd} v(xdut.ce_q)=0 v(xdut.ce_qb)={vdd}
.ic v(xdut.xwe.m)=0 v(xdut.xwe.mb)={vdd} v(xdut.xwe.sb)={vdd} v(xdut.xwe.rb)={vdd} v(xdut.we_q)=0 v(xdut.we_qb)={vdd}
.ic v(xdut.xsleep.m)={vdd} v(xdut.xsleep.mb)=0 v(xdut.xsleep.sb)={vdd} v(xdut.xsleep.rb)={vdd} v(xdut.sleep_q)={vdd} v(xdut.sleep_qb)=0
.ic v(xdut.armed)=0 v(xdut.armb)={vdd}
.ic v(xdut.xwclk.m)=0 v(xdut.xwclk.mb)={vdd}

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

let taken_at_m300 = taken[0]
let taken_at_m250 = taken[1]
let taken_at_m225 = taken[2]
let taken_at_m200 = taken[3]
let taken_at_m175 = taken[4]
let taken_at_m150 = taken[5]
let taken_at_m100 = taken[6]
let taken_at_p000 = taken[7]
let pin_skew_ns = offset[7]
let unclean_latch = unclean
let uncleared_by_sleep = uncleared
let rwl_en_max_v = rwl_max
echo "taken_at_m300 = $&taken_at_m300"
echo "taken_at_m250 = $&taken_at_m250"
echo "taken_at_m225 = $&taken_at_m225"
echo "taken_at_m200 = $&taken_at_m200"
echo "taken_at_m175 = $&taken_at_m175"
echo "taken_at_m150 = $&taken_at_m150"
echo "taken_at_m100 = $&taken_at_m100"
echo "taken_at_p000 = $&taken_at_p000"
echo "pin_skew_ns = $&pin_skew_ns"
echo "unclean_latch = $&unclean_latch"
echo "uncleared_by_sleep = $&uncleared_by_sleep"
echo "rwl_en_max_v = $&rwl_en_max_v"
.endc

.end
