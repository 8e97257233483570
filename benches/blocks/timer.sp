* ============================================================================
* timer.sp : launches, pulses and recovery of the self-timer
* ============================================================================

.param code  = 7
.param thigh = 10n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdd    vdd     0   {vdd}
vbench  vbench  0   {vdd}
vpar    pv      0   {vdd}

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------
* Edges at 5, 25, 45, 65, 85, 105, 145, 195 and 215 ns carry a read, a read,
* a write, a read, an idle cycle, a read deferred to READY at 122 ns, a read
* cleared by SLEEP before READY, a write and a read. The clock skips the
* edges that the timing rules forbid after a late READY. DEC_DONE falls at
* CLK fall, so thigh = 18n holds it high through the cycle.
vclk    clk_s   0   pwl(0 0 5n 0 5.1n {vdd} {5n+thigh} {vdd} {5.1n+thigh} 0
+   25n 0 25.1n {vdd} {25n+thigh} {vdd} {25.1n+thigh} 0
+   45n 0 45.1n {vdd} {45n+thigh} {vdd} {45.1n+thigh} 0
+   65n 0 65.1n {vdd} {65n+thigh} {vdd} {65.1n+thigh} 0
+   85n 0 85.1n {vdd} {85n+thigh} {vdd} {85.1n+thigh} 0
+   105n 0 105.1n {vdd} {105n+thigh} {vdd} {105.1n+thigh} 0
+   145n 0 145.1n {vdd} {145n+thigh} {vdd} {145.1n+thigh} 0
+   195n 0 195.1n {vdd} {195n+thigh} {vdd} {195.1n+thigh} 0
+   215n 0 215.1n {vdd} {215n+thigh} {vdd} {215.1n+thigh} 0
+   235n 0 235.1n {vdd} {235n+thigh} {vdd} {235.1n+thigh} 0)
vce     ce_s    0   pwl(0 {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd})
vwe     we_s    0   pwl(0 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 185n 0 185.1n {vdd} 205n {vdd} 205.1n 0)
vready  ready_s 0   pwl(0 {vdd} 95n {vdd} 95.1n 0 122n 0 122.1n {vdd} 140n {vdd} 140.1n 0 170n 0 170.1n {vdd})
vsleep  sleep_s 0   pwl(0 0 151n 0 151.1n {vdd} 160n {vdd} 160.1n 0)

xbclk   clk_s   0 0 vbench vbench clk   sky130_fd_sc_hd__clkbuf_4
xbce    ce_s    0 0 vbench vbench ce    sky130_fd_sc_hd__buf_2
xbwe    we_s    0 0 vbench vbench we    sky130_fd_sc_hd__buf_2
xbready ready_s 0 0 vbench vbench ready sky130_fd_sc_hd__buf_2
xbsleep sleep_s 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2
vt2     t2      0   {vdd*floor(code/4)}
vt1     t1      0   {vdd*(floor(code/2)-2*floor(code/4))}
vt0     t0      0   {vdd*(code-2*floor(code/2))}

* ----------------------------------------------------------------------------
* Decoder, for CLKI, DEC_DONE and RWLR, on word 0
* ----------------------------------------------------------------------------
xdec clk 0 0 0 0 rwl_en wwl_en sleep
+    rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+    wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+    rwlr dec clki vdd 0 decoder
cwl_en  rwl_en 0 6f
cww_en  wwl_en 0 6f
cdec    dec    0 4f

* 16 data registers on the gated WCLK: a local inverter and a slave tail
* each, and the line across the macro
xckp    ckb_x wclk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16
xckn    ckb_x wclk 0   0   sky130_fd_pr__nfet_01v8 W=2.10 L=0.15 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 m=16
cckb    ckb_x 0 1f
cclki   clki  0 15f
cwclk   wclk  0 15f

* ----------------------------------------------------------------------------
* Timer
* ----------------------------------------------------------------------------
xdut clki ce we t2 t1 t0 sleep ready dec rwl_en wwl_en wen preb sae wclk rblr vdd 0 timer

* ----------------------------------------------------------------------------
* Replica columns: eight conducting cells on RWLR and 64 idle loads
* ----------------------------------------------------------------------------
xon1    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon2    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon3    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon4    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon5    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon6    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon7    vdd rwlr vdd 0 rblr vdd 0 bitcell
xon8    vdd rwlr vdd 0 rblr vdd 0 bitcell
xoff    rblr 0 0 0 sky130_fd_pr__nfet_01v8 W=0.79 L=0.30 nf=1 ad=0.23 as=0.23 pd=2.16 ps=2.16 m=64

* ----------------------------------------------------------------------------
* Loads of 16 columns on PREB, SAE and WEN
* ----------------------------------------------------------------------------
* precharge pfets on PREB, sense-enable gates on SAE
xpre    vdd  preb vdd vdd sky130_fd_pr__pfet_01v8 W=4.0  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xsaep   vdd  sae  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16
xsaen   0    sae  0   0   sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 m=16
cpreb   preb 0 12f
csae    sae  0 12f
xwenp   wen_x wen vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 m=16
xwenn   wen_x wen 0   0   sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10 m=16
cwenx   wen_x 0 1f
cwen    wen  0 12f

* ----------------------------------------------------------------------------
* Register and latch states
* ----------------------------------------------------------------------------
.ic v(xdut.xce.m)=0 v(xdut.xce.mb)={vdd} v(xdut.xce.sb)={vdd} v(xdut.xce.rb)={vdd} v(xdut.ce_q)=0 v(xdut.ce_qb)={vdd}
.ic v(xdut.xwe.m)=0 v(xdut.xwe.mb)={vdd} v(xdut.xwe.sb)={vdd} v(xdut.xwe.rb)={vdd} v(xdut.we_q)=0 v(xdut.we_qb)={vdd}
.ic v(xdut.xsleep.m)=0 v(xdut.xsleep.mb)={vdd} v(xdut.xsleep.sb)={vdd} v(xdut.xsleep.rb)={vdd} v(xdut.sleep_q)=0 v(xdut.sleep_qb)={vdd}
.ic v(xdut.armed)=0 v(xdut.armb)={vdd}
.ic v(xdut.xwclk.m)=0 v(xdut.xwclk.mb)={vdd}
.ic v(rblr)={vdd} v(xdut.xdone.qn)=0

.save v(clk) v(clki) v(dec) v(ready) v(sleep) v(rwl_en) v(wwl_en) v(wen) v(preb) v(sae) v(rwlr) v(rblr)
.save v(xdut.ce_q) v(xdut.armed) v(xdut.clrb) v(xdut.det) v(xdut.open) v(xdut.rdone)
.save v(xdut.wwl_on) v(xdut.wwl_off) v(xdut.write_done) v(pv)

.tran 200p 240n

.control
set num_threads=1
run
let vh   = 0.5*v(pv)[0]
let vlo  = 0.1*v(pv)[0]
let vtop = v(pv)[0] - 0.02

* ----------------------------------------------------------------------------
* operations: edge, expected RWL_EN and WWL_EN pulses
* ----------------------------------------------------------------------------
let edge = vector(10)
let edge[0] = 5n
let edge[1] = 25n
let edge[2] = 45n
let edge[3] = 65n
let edge[4] = 85n
let edge[5] = 105n
let edge[6] = 145n
let edge[7] = 195n
let edge[8] = 215n
let edge[9] = 235n
let wantr = vector(9)
let wantw = vector(9)
let wantr[0] = 1
let wantr[1] = 1
let wantr[2] = 0
let wantr[3] = 1
let wantr[4] = 0
let wantr[5] = 1
let wantr[6] = 0
let wantr[7] = 0
let wantr[8] = 1
let wantw = 0*wantw
let wantw[2] = 1
let wantw[7] = 1

* edge times at the CLK pin
let tclk = vector(10)
let k = 0
while k < 10
  let t0 = edge[k] - 0.5n
  meas tran tx when v(clk)=$&vh rise=1 from=$&t0
  let tclk[k] = tx
  let k = k + 1
end

* ----------------------------------------------------------------------------
* pulses per operation
* ----------------------------------------------------------------------------
let n    = length(time)
let tt   = time[1,n-1]
let ar   = v(rwl_en) gt vh
let aw   = v(wwl_en) gt vh
let riser = ar[1,n-1] * (1 - ar[0,n-2])
let risew = aw[1,n-1] * (1 - aw[0,n-2])
let errors = 0
let rmin = 9
let rmax = 0
let wmin = 9
let wmax = 0
let k = 0
while k < 9
  let win = (tt ge tclk[k]) * (tt lt tclk[k+1])
  let cr = mean(riser*win)*(n-1)
  let cw = mean(risew*win)*(n-1)
  let errors = errors + abs(cr - wantr[k]) + abs(cw - wantw[k])
  if wantr[k] > 0
    if cr < rmin
      let rmin = cr
    end
    if cr > rmax
      let rmax = cr
    end
  end
  if wantw[k] > 0
    if cw < wmin
      let wmin = cw
    end
    if cw > wmax
      let wmax = cw
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* read path, first read
* ----------------------------------------------------------------------------
let t0 = tclk[0]
meas tran tdec1  when v(dec)=$&vh rise=1 from=$&t0
meas tran tctl1  when v(xdut.ce_q)=$&vh rise=1 from=$&t0
meas tran tren1  when v(rwl_en)=$&vh rise=1 from=$&t0
meas tran trwlr1 when v(rwlr)=$&vh rise=1 from=$&t0
meas tran tsae1  when v(sae)=$&vh rise=1 from=$&t0
meas tran tsaef1 when v(sae)=$&vh fall=1 from=$&t0
meas tran trenf1 when v(rwl_en)=$&vh fall=1 from=$&t0
meas tran tpref1 when v(preb)=$&vh fall=1 from=$&t0

* worst read over the four normal reads
let dr = vector(4)
let rr = vector(4)
let ceq = vector(4)
let ordr = vector(4)
let ordr[0] = 0
let ordr[1] = 1
let ordr[2] = 3
let ordr[3] = 8
let k = 0
while k < 4
  let j = ordr[k]
  let ta = tclk[j]
  meas tran tda when v(dec)=$&vh rise=1 from=$&ta
  meas tran tea when v(rwl_en)=$&vh rise=1 from=$&ta
  meas tran tra when v(rwlr)=$&vh rise=1 from=$&ta
  meas tran cea find v(xdut.ce_q) at=$&tda
  let dr[k] = tea - tda
  let rr[k] = tra - tea
  let ceq[k] = cea
  let k = k + 1
end

* ----------------------------------------------------------------------------
* write path, first write
* ----------------------------------------------------------------------------
let t0 = tclk[2]
meas tran twen   when v(wen)=$&vh rise=1 from=$&t0
meas tran twwl   when v(wwl_en)=$&vh rise=1 from=$&t0
meas tran twwlf  when v(wwl_en)=$&vh fall=1 from=$&t0
meas tran twenf  when v(wen)=$&vh fall=1 from=$&t0

* ----------------------------------------------------------------------------
* deferred read: one launch, after READY
* ----------------------------------------------------------------------------
let t0 = tclk[5]
meas tran trdy   when v(ready)=$&vh rise=1 from=$&t0
meas tran tdefer when v(rwl_en)=$&vh rise=1 from=$&t0
meas tran tdecf  when v(dec)=$&vh fall=1 from=$&t0

* read cleared by SLEEP: armed must fall with SLEEP and stay low
let t0 = tclk[6]
let t1 = tclk[7]
meas tran tslp   when v(sleep)=$&vh rise=1 from=$&t0
meas tran tarmf  when v(xdut.armed)=$&vh fall=1 from=$&t0
meas tran rwl_cleared max v(rwl_en) from=$&t0 to=$&t1

* ----------------------------------------------------------------------------
* recovery: last moment a self-timed node is away from rest
* ----------------------------------------------------------------------------
let slack = vector(9)
let rslack = vector(9)
let away = (v(sae) gt vlo) + (v(rwl_en) gt vlo) + (v(wwl_en) gt vlo) + (v(wen) gt vlo)
let away = away + (v(preb) gt vlo) + (v(xdut.det) gt vlo) + (v(xdut.open) lt vh)
let away = away + (v(xdut.rdone) gt vlo) + (v(xdut.wwl_on) gt vlo) + (v(xdut.wwl_off) gt vlo)
let away = away + (v(xdut.write_done) gt vlo) + (v(xdut.clrb) lt vh) + (v(xdut.armed) gt vlo)
let busy = away gt 0
let low  = v(rblr) lt vtop
let k = 0
while k < 9
  let win = (time ge tclk[k]) * (time lt tclk[k+1])
  let last = vecmax(time * busy * win)
  if last < tclk[k]
    let last = tclk[k]
  end
  let slack[k] = tclk[k+1] - last
  let last = vecmax(time * low * win)
  if last < tclk[k]
    let last = tclk[k]
  end
  let rslack[k] = tclk[k+1] - last
  let k = k + 1
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let clk_to_dec_done_ns      = 1e9*(tdec1 - tclk[0])
let clk_to_control_ns       = 1e9*(tctl1 - tclk[0])
let dec_done_to_rwl_en_ns   = 1e9*vecmax(dr)
let rwl_en_to_rwlr_ns       = 1e9*vecmax(rr)
let ce_q_at_dec_done_v      = vecmin(ceq)
let clk_to_sae_ns           = 1e9*(tsae1 - tclk[0])
let sae_width_ns            = 1e9*(tsaef1 - tsae1)
let sae_to_rwl_en_fall_ns   = 1e9*(trenf1 - tsaef1)
let sae_to_precharge_ns     = 1e9*(tpref1 - tsaef1)
let wen_to_wwl_ns           = 1e9*(twwl - twen)
let wwl_width_ns            = 1e9*(twwlf - twwl)
let wwl_to_wen_fall_ns      = 1e9*(twenf - twwlf)
let deferred_after_ready_ns = 1e9*(tdefer - trdy)
let deferred_after_dec_fall_ns = 1e9*(trdy - tdecf)
let sleep_clear_ns          = 1e9*(tarmf - tslp)
let rwl_en_in_cleared_v     = rwl_cleared
let rwl_en_pulses_min       = rmin
let rwl_en_pulses_max       = rmax
let wwl_en_pulses_min       = wmin
let wwl_en_pulses_max       = wmax
let launch_errors           = floor(errors + 0.5)
let reset_slack_ns          = 1e9*vecmin(slack)
let read_slack_ns           = 1e9*vecmin(slack + 1*(wantr lt 0.5))
let write_slack_ns          = 1e9*vecmin(slack + 1*(wantw lt 0.5))
let rblr_slack_ns           = 1e9*vecmin(rslack)
echo "clk_to_dec_done_ns = $&clk_to_dec_done_ns"
echo "clk_to_control_ns = $&clk_to_control_ns"
echo "dec_done_to_rwl_en_ns = $&dec_done_to_rwl_en_ns"
echo "rwl_en_to_rwlr_ns = $&rwl_en_to_rwlr_ns"
echo "ce_q_at_dec_done_v = $&ce_q_at_dec_done_v"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "sae_width_ns = $&sae_width_ns"
echo "sae_to_rwl_en_fall_ns = $&sae_to_rwl_en_fall_ns"
echo "sae_to_precharge_ns = $&sae_to_precharge_ns"
echo "wen_to_wwl_ns = $&wen_to_wwl_ns"
echo "wwl_width_ns = $&wwl_width_ns"
echo "wwl_to_wen_fall_ns = $&wwl_to_wen_fall_ns"
echo "deferred_after_ready_ns = $&deferred_after_ready_ns"
echo "deferred_after_dec_fall_ns = $&deferred_after_dec_fall_ns"
echo "sleep_clear_ns = $&sleep_clear_ns"
echo "rwl_en_in_cleared_v = $&rwl_en_in_cleared_v"
echo "rwl_en_pulses_min = $&rwl_en_pulses_min"
echo "rwl_en_pulses_max = $&rwl_en_pulses_max"
echo "wwl_en_pulses_min = $&wwl_en_pulses_min"
echo "wwl_en_pulses_max = $&wwl_en_pulses_max"
echo "launch_errors = $&launch_errors"
echo "reset_slack_ns = $&reset_slack_ns"
echo "read_slack_ns = $&read_slack_ns"
echo "write_slack_ns = $&write_slack_ns"
echo "rblr_slack_ns = $&rblr_slack_ns"
.endc

.end
