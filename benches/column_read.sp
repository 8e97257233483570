* ============================================================================
* column_read.sp : one data column against the replica, for mismatch
* ============================================================================

.include ../trim/codes.sp

* ----------------------------------------------------------------------------
* supplies and timing inputs
* ----------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vbench  vbench 0 {vdd}
vclk    sclk   0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
vdec    sdec   0 pulse(0 {vdd} 8n 100p 100p 6n 20n)
xbclk   sclk   0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbdec   sdec   0 0 vbench vbench dec sky130_fd_sc_hd__buf_2
vt2     t2     0 {vdd*trim_bit2}
vt1     t1     0 {vdd*trim_bit1}
vt0     t0     0 {vdd*trim_bit0}

* DEC_DONE is a delayed CLK here; the decoder is left out to keep 40 samples short.
xtimer  clk vdd 0 t2 t1 t0 0 vdd dec rwl_en wwl_en wen preb sae rblr vdd 0 timer

* ----------------------------------------------------------------------------
* row drivers, one for the data row and one for the replica row
* ----------------------------------------------------------------------------
xdrvd1  rwl_en 0 0 vdd vdd rwlb  sky130_fd_sc_hd__inv_2
xdrvd2  rwlb   0 0 vdd vdd rwl   sky130_fd_sc_hd__inv_8
xdrvr1  rwl_en 0 0 vdd vdd rwlrb sky130_fd_sc_hd__inv_2
xdrvr2  rwlrb  0 0 vdd vdd rwlr  sky130_fd_sc_hd__inv_8
* the 15 other cells of the data row, as gate and wire load
crwl    rwl    0 60f
crwlr   rwlr   0 20f

* ----------------------------------------------------------------------------
* data column: the selected cell holds 1, fifteen hold 0
* ----------------------------------------------------------------------------
xsel    0 rwl 0 0 rbl vdd 0 bitcell
xoff0   0 0 0 0 rbl vdd 0 bitcell
xoff1   0 0 0 0 rbl vdd 0 bitcell
xoff2   0 0 0 0 rbl vdd 0 bitcell
xoff3   0 0 0 0 rbl vdd 0 bitcell
xoff4   0 0 0 0 rbl vdd 0 bitcell
xoff5   0 0 0 0 rbl vdd 0 bitcell
xoff6   0 0 0 0 rbl vdd 0 bitcell
xoff7   0 0 0 0 rbl vdd 0 bitcell
xoff8   0 0 0 0 rbl vdd 0 bitcell
xoff9   0 0 0 0 rbl vdd 0 bitcell
xoff10  0 0 0 0 rbl vdd 0 bitcell
xoff11  0 0 0 0 rbl vdd 0 bitcell
xoff12  0 0 0 0 rbl vdd 0 bitcell
xoff13  0 0 0 0 rbl vdd 0 bitcell
xoff14  0 0 0 0 rbl vdd 0 bitcell
crbl    rbl    0 10f
xsense  rbl preb sae q vdd 0 rbl_sense
cq      q      0 20f

* ----------------------------------------------------------------------------
* replica column as drawn in the array
* ----------------------------------------------------------------------------
xrep0    vdd rwlr vdd 0 rblr vdd 0 bitcell
xrep1    vdd rwlr vdd 0 rblr vdd 0 bitcell
xrep2    vdd rwlr vdd 0 rblr vdd 0 bitcell
xrep3    vdd rwlr vdd 0 rblr vdd 0 bitcell
xrep4    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep5    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep6    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep7    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep8    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep9    vdd 0    vdd 0 rblr vdd 0 bitcell
xrep10   vdd 0    vdd 0 rblr vdd 0 bitcell
xrep11   vdd 0    vdd 0 rblr vdd 0 bitcell
xrep12   vdd 0    vdd 0 rblr vdd 0 bitcell
xrep13   vdd 0    vdd 0 rblr vdd 0 bitcell
xrep14   vdd 0    vdd 0 rblr vdd 0 bitcell
xrep15   vdd 0    vdd 0 rblr vdd 0 bitcell
xrbload0   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload1   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload2   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload3   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload4   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload5   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload6   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload7   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload8   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload9   vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload10  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload11  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload12  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload13  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload14  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload15  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload16  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload17  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload18  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload19  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload20  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload21  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload22  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload23  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload24  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload25  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload26  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload27  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload28  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload29  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload30  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload31  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload32  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload33  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload34  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload35  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload36  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload37  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload38  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload39  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload40  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload41  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload42  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload43  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload44  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload45  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload46  vdd 0 vdd 0 rblr vdd 0 bitcell
xrbload47  vdd 0 vdd 0 rblr vdd 0 bitcell
xrwload0   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload1   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload2   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload3   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload4   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload5   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload6   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload7   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload8   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload9   vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload10  vdd rwlr 0 vdd vdd vdd 0 bitcell
xrwload11  vdd rwlr 0 vdd vdd vdd 0 bitcell
crblr   rblr   0 40f

.ic v(xsel.q)={vdd} v(xsel.qb)=0
.ic v(xoff0.q)=0 v(xoff0.qb)={vdd}
.ic v(xoff1.q)=0 v(xoff1.qb)={vdd}
.ic v(xoff2.q)=0 v(xoff2.qb)={vdd}
.ic v(xoff3.q)=0 v(xoff3.qb)={vdd}
.ic v(xoff4.q)=0 v(xoff4.qb)={vdd}
.ic v(xoff5.q)=0 v(xoff5.qb)={vdd}
.ic v(xoff6.q)=0 v(xoff6.qb)={vdd}
.ic v(xoff7.q)=0 v(xoff7.qb)={vdd}
.ic v(xoff8.q)=0 v(xoff8.qb)={vdd}
.ic v(xoff9.q)=0 v(xoff9.qb)={vdd}
.ic v(xoff10.q)=0 v(xoff10.qb)={vdd}
.ic v(xoff11.q)=0 v(xoff11.qb)={vdd}
.ic v(xoff12.q)=0 v(xoff12.qb)={vdd}
.ic v(xoff13.q)=0 v(xoff13.qb)={vdd}
.ic v(xoff14.q)=0 v(xoff14.qb)={vdd}
.ic v(xtimer.go)=0 v(xtimer.xgo.s1)={vdd} v(xtimer.ce_q)=0 v(xtimer.xce.s1)={vdd} v(xtimer.sleep_q)=0 v(xtimer.xsleep.s1)={vdd}
.ic v(xtimer.we_q)=0 v(xtimer.xwe.s1)={vdd} v(q)=0 v(xsense.qn)={vdd}

.tran 100p 25n

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
meas tran t_trip when v(xsense.rbln)=vh rise=1
meas tran v_trip find v(rbl) at=t_trip
meas tran t_sae  when v(sae)=vh rise=1
meas tran v_sae  find v(rbl) at=t_sae
meas tran q_end  find v(q) at=24n
let low_margin_mv = (v_trip - v_sae)*1000
let slack_ns = (t_sae - t_trip)*1e9
let read_ok = q_end gt vh
echo "low_margin_mv = $&low_margin_mv"
echo "slack_ns = $&slack_ns"
echo "read_ok = $&read_ok"
.endc

.end
