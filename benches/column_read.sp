* ============================================================================
* column_read.sp : one column read through the macro's decoder and timer
* ============================================================================

* Row 0 is read. Its cell holds 1 and the 15 cells below it in the column hold
* 0. The row-line and wire loads are those of the array and top netlists, and
* the replica columns are those of the array with its replica rows in the
* interior (k = 8 by default). The other 15 columns appear as their sense stages on
* PREB and SAE, 15 real cells on RWL0, and capacitors on the quiet row lines
* and on the write drivers' pins (about 1.4 fF of WCLK, 3 fF of WEN and 2.5 fF
* of SLEEP each).

.include ../trim/codes.sp

.param stacks = 8

* ----------------------------------------------------------------------------
* Supplies and drive
* ----------------------------------------------------------------------------
vvdd     vdd     0  {vdd}
vbench   vbench  0  {vdd}
vlow     low     0  0

* One read at 2 ns; the next clock edge would be at 22 ns.
vstim_clk  stim_clk  0  pulse(0 {vdd} 2n 100p 100p 10n 20n)
xbuf_clk   stim_clk  0 0 vbench vbench clk    sky130_fd_sc_hd__buf_2
xbuf_ce    vbench    0 0 vbench vbench ce     sky130_fd_sc_hd__buf_2
xbuf_we    low       0 0 vbench vbench we     sky130_fd_sc_hd__buf_2
xbuf_sleep low       0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_2
xbuf_ready vbench    0 0 vbench vbench ready  sky130_fd_sc_hd__buf_2
xbuf_a0    low       0 0 vbench vbench a0     sky130_fd_sc_hd__buf_2
xbuf_a1    low       0 0 vbench vbench a1     sky130_fd_sc_hd__buf_2
xbuf_a2    low       0 0 vbench vbench a2     sky130_fd_sc_hd__buf_2
xbuf_a3    low       0 0 vbench vbench a3     sky130_fd_sc_hd__buf_2
vstim_t0   stim_t0   0  {vdd*trim_bit0}
vstim_t1   stim_t1   0  {vdd*trim_bit1}
vstim_t2   stim_t2   0  {vdd*trim_bit2}
xbuf_t0    stim_t0   0 0 vbench vbench trim0  sky130_fd_sc_hd__buf_2
xbuf_t1    stim_t1   0 0 vbench vbench trim1  sky130_fd_sc_hd__buf_2
xbuf_t2    stim_t2   0 0 vbench vbench trim2  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Decoder and timer, wired as in the macro
* ----------------------------------------------------------------------------
xdecoder clk a3 a2 a1 a0 rwl_en wwl_en sleep
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwlr dec_done clki vdd 0 decoder
xtimer   clki ce we trim2 trim1 trim0 sleep ready dec_done rwl_en wwl_en wen
+ preb sae wclk rblr vdd 0 timer

cwire_clk       clk       0  15f
cwire_preb      preb      0  12f
cwire_sae       sae       0  12f
cwire_wen       wen       0  12f
cwire_sleep     sleep     0  15f
cwire_rwl_en    rwl_en    0  6f
cwire_wwl_en    wwl_en    0  6f
cwire_dec_done  dec_done  0  4f
cwire_ready     ready     0  6f

* the other 15 write drivers
cdrv_clk        wclk      0  21f
cwire_wclk      wclk      0  15f
cdrv_wen        wen       0  45f
cdrv_sleep      sleep     0  38f

* ----------------------------------------------------------------------------
* Row lines: wire, and the gates of the other 15 columns
* ----------------------------------------------------------------------------
* RWL0 carries 15 real cells; a quiet line carries 15 gate loads as 35 fF.
crwl0    rwl0    0  20f
xrow0    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow1    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow2    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow3    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow4    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow5    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow6    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow7    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow8    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow9    low rwl0 vdd vdd vdd vdd 0 bitcell
xrow10   low rwl0 vdd vdd vdd vdd 0 bitcell
xrow11   low rwl0 vdd vdd vdd vdd 0 bitcell
xrow12   low rwl0 vdd vdd vdd vdd 0 bitcell
xrow13   low rwl0 vdd vdd vdd vdd 0 bitcell
xrow14   low rwl0 vdd vdd vdd vdd 0 bitcell
crwl1    rwl1    0  55f
crwl2    rwl2    0  55f
crwl3    rwl3    0  55f
crwl4    rwl4    0  55f
crwl5    rwl5    0  55f
crwl6    rwl6    0  55f
crwl7    rwl7    0  55f
crwl8    rwl8    0  55f
crwl9    rwl9    0  55f
crwl10   rwl10   0  55f
crwl11   rwl11   0  55f
crwl12   rwl12   0  55f
crwl13   rwl13   0  55f
crwl14   rwl14   0  55f
crwl15   rwl15   0  55f
cwwl0    wwl0    0  50f
cwwl1    wwl1    0  50f
cwwl2    wwl2    0  50f
cwwl3    wwl3    0  50f
cwwl4    wwl4    0  50f
cwwl5    wwl5    0  50f
cwwl6    wwl6    0  50f
cwwl7    wwl7    0  50f
cwwl8    wwl8    0  50f
cwwl9    wwl9    0  50f
cwwl10   wwl10   0  50f
cwwl11   wwl11   0  50f
cwwl12   wwl12   0  50f
cwwl13   wwl13   0  50f
cwwl14   wwl14   0  50f
cwwl15   wwl15   0  50f

* ----------------------------------------------------------------------------
* Data column: row 0 holds 1, rows 1 to 15 hold 0
* ----------------------------------------------------------------------------
xwrite   wclk low wen sleep wbl wblb vdd 0 write_driver
xcell0   wwl0   rwl0   wbl wblb rbl vdd 0 bitcell
xcell1   wwl1   rwl1   wbl wblb rbl vdd 0 bitcell
xcell2   wwl2   rwl2   wbl wblb rbl vdd 0 bitcell
xcell3   wwl3   rwl3   wbl wblb rbl vdd 0 bitcell
xcell4   wwl4   rwl4   wbl wblb rbl vdd 0 bitcell
xcell5   wwl5   rwl5   wbl wblb rbl vdd 0 bitcell
xcell6   wwl6   rwl6   wbl wblb rbl vdd 0 bitcell
xcell7   wwl7   rwl7   wbl wblb rbl vdd 0 bitcell
xcell8   wwl8   rwl8   wbl wblb rbl vdd 0 bitcell
xcell9   wwl9   rwl9   wbl wblb rbl vdd 0 bitcell
xcell10  wwl10  rwl10  wbl wblb rbl vdd 0 bitcell
xcell11  wwl11  rwl11  wbl wblb rbl vdd 0 bitcell
xcell12  wwl12  rwl12  wbl wblb rbl vdd 0 bitcell
xcell13  wwl13  rwl13  wbl wblb rbl vdd 0 bitcell
xcell14  wwl14  rwl14  wbl wblb rbl vdd 0 bitcell
xcell15  wwl15  rwl15  wbl wblb rbl vdd 0 bitcell
crbl     rbl     0  10f

xsense   rbl preb sae q vdd 0 rbl_sense
xload_q  q 0 0 vbench vbench qload sky130_fd_sc_hd__inv_1
cwire_q  q       0  20f

* the other 15 sense stages, reading 0
xcol0    vdd preb sae qx0 vdd 0 rbl_sense
xcol1    vdd preb sae qx1 vdd 0 rbl_sense
xcol2    vdd preb sae qx2 vdd 0 rbl_sense
xcol3    vdd preb sae qx3 vdd 0 rbl_sense
xcol4    vdd preb sae qx4 vdd 0 rbl_sense
xcol5    vdd preb sae qx5 vdd 0 rbl_sense
xcol6    vdd preb sae qx6 vdd 0 rbl_sense
xcol7    vdd preb sae qx7 vdd 0 rbl_sense
xcol8    vdd preb sae qx8 vdd 0 rbl_sense
xcol9    vdd preb sae qx9 vdd 0 rbl_sense
xcol10   vdd preb sae qx10 vdd 0 rbl_sense
xcol11   vdd preb sae qx11 vdd 0 rbl_sense
xcol12   vdd preb sae qx12 vdd 0 rbl_sense
xcol13   vdd preb sae qx13 vdd 0 rbl_sense
xcol14   vdd preb sae qx14 vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Replica columns as in the array
* ----------------------------------------------------------------------------
* RBLR carries the four replica columns, 16 data rows and the two dummy rows
* (72 cells, every one holding 1). RWLR reaches the first k of them (rows 7
* and 8 of the four columns in the array, k = 8); the bench's resistors move
* the rest of the 16 candidates onto a grounded wordline, so that k can be
* swept from 4 to 16 with the load of RWLR following it.
rrep0     rwlr   rwr0   {0 < stacks ? 1 : 1e12}
roff0     rwr0   0      {0 < stacks ? 1e12 : 1}
rrep1     rwlr   rwr1   {1 < stacks ? 1 : 1e12}
roff1     rwr1   0      {1 < stacks ? 1e12 : 1}
rrep2     rwlr   rwr2   {2 < stacks ? 1 : 1e12}
roff2     rwr2   0      {2 < stacks ? 1e12 : 1}
rrep3     rwlr   rwr3   {3 < stacks ? 1 : 1e12}
roff3     rwr3   0      {3 < stacks ? 1e12 : 1}
rrep4     rwlr   rwr4   {4 < stacks ? 1 : 1e12}
roff4     rwr4   0      {4 < stacks ? 1e12 : 1}
rrep5     rwlr   rwr5   {5 < stacks ? 1 : 1e12}
roff5     rwr5   0      {5 < stacks ? 1e12 : 1}
rrep6     rwlr   rwr6   {6 < stacks ? 1 : 1e12}
roff6     rwr6   0      {6 < stacks ? 1e12 : 1}
rrep7     rwlr   rwr7   {7 < stacks ? 1 : 1e12}
roff7     rwr7   0      {7 < stacks ? 1e12 : 1}
rrep8     rwlr   rwr8   {8 < stacks ? 1 : 1e12}
roff8     rwr8   0      {8 < stacks ? 1e12 : 1}
rrep9     rwlr   rwr9   {9 < stacks ? 1 : 1e12}
roff9     rwr9   0      {9 < stacks ? 1e12 : 1}
rrep10    rwlr   rwr10  {10 < stacks ? 1 : 1e12}
roff10    rwr10  0      {10 < stacks ? 1e12 : 1}
rrep11    rwlr   rwr11  {11 < stacks ? 1 : 1e12}
roff11    rwr11  0      {11 < stacks ? 1e12 : 1}
rrep12    rwlr   rwr12  {12 < stacks ? 1 : 1e12}
roff12    rwr12  0      {12 < stacks ? 1e12 : 1}
rrep13    rwlr   rwr13  {13 < stacks ? 1 : 1e12}
roff13    rwr13  0      {13 < stacks ? 1e12 : 1}
rrep14    rwlr   rwr14  {14 < stacks ? 1 : 1e12}
roff14    rwr14  0      {14 < stacks ? 1e12 : 1}
rrep15    rwlr   rwr15  {15 < stacks ? 1 : 1e12}
roff15    rwr15  0      {15 < stacks ? 1e12 : 1}
xrep0     vdd rwr0   vdd 0 rblr vdd 0 bitcell
xrep1     vdd rwr1   vdd 0 rblr vdd 0 bitcell
xrep2     vdd rwr2   vdd 0 rblr vdd 0 bitcell
xrep3     vdd rwr3   vdd 0 rblr vdd 0 bitcell
xrep4     vdd rwr4   vdd 0 rblr vdd 0 bitcell
xrep5     vdd rwr5   vdd 0 rblr vdd 0 bitcell
xrep6     vdd rwr6   vdd 0 rblr vdd 0 bitcell
xrep7     vdd rwr7   vdd 0 rblr vdd 0 bitcell
xrep8     vdd rwr8   vdd 0 rblr vdd 0 bitcell
xrep9     vdd rwr9   vdd 0 rblr vdd 0 bitcell
xrep10    vdd rwr10  vdd 0 rblr vdd 0 bitcell
xrep11    vdd rwr11  vdd 0 rblr vdd 0 bitcell
xrep12    vdd rwr12  vdd 0 rblr vdd 0 bitcell
xrep13    vdd rwr13  vdd 0 rblr vdd 0 bitcell
xrep14    vdd rwr14  vdd 0 rblr vdd 0 bitcell
xrep15    vdd rwr15  vdd 0 rblr vdd 0 bitcell
xrbl0     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl1     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl2     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl3     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl4     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl5     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl6     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl7     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl8     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl9     vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl10    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl11    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl12    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl13    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl14    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl15    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl16    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl17    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl18    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl19    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl20    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl21    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl22    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl23    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl24    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl25    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl26    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl27    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl28    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl29    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl30    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl31    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl32    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl33    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl34    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl35    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl36    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl37    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl38    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl39    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl40    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl41    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl42    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl43    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl44    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl45    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl46    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl47    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl48    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl49    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl50    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl51    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl52    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl53    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl54    vdd 0    vdd 0 rblr vdd 0 bitcell
xrbl55    vdd 0    vdd 0 rblr vdd 0 bitcell
crwlr    rwlr    0  20f
crblr    rblr    0  40f

* ----------------------------------------------------------------------------
* Trip of the sense stage, on a slow ramp
* ----------------------------------------------------------------------------
* A copy with PREB and SAE high, so its load is on throughout; 55 mV/ns is slow
* against its output edge. Under mismatch the copy draws its own sample.
vtrip    rbl_t   0  pwl(0 {vdd} 2n {vdd} 22n 0)
xtrip    rbl_t vdd vdd q_t vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Read stack as one device of twice the length, for the headroom at the switch
* ----------------------------------------------------------------------------
vstack   rbl_s   0  {0.73*vdd}
xstack   rbl_s   vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.79 l=0.60 ad=0.23 as=0.23 pd=2.16 ps=2.16
bphit    phit    0  v=8.617333e-5*(temper+273.15)
rphit    phit    0  1meg

* ----------------------------------------------------------------------------
* Initial state: cells written, Q holding 0
* ----------------------------------------------------------------------------
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(q)=0 v(xsense.qn)={vdd}

.include common/column_state.inc
* bitlines precharged, PREB and SAE at rest
.ic v(rbl)={vdd} v(rblr)={vdd} v(preb)=0 v(sae)=0

.tran 100p 22n uic

.control
set num_threads=1
save clk sae preb rbl rblr rwl0 rwlr q rbl_t xtrip.so vdd xsense.so xtimer.det xtimer.xreplica.so xtimer.open phit
save @m.xstack.msky130_fd_pr__nfet_01v8[vdsat]
run
let vh = 0.5*v(vdd)[0]

* crossings from 1 ns on, past the settling of the nodes that uic leaves unset
meas tran t_trip_ramp when v(xtrip.so)=vh rise=1 td=1n
meas tran trip_v find v(rbl_t) at=t_trip_ramp
meas tran sae_max max v(sae) from=2n to=22n
let launched = sae_max gt vh
echo "launched = $&launched"

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
meas tran t_clk    when v(clk)=vh rise=1 td=1n
meas tran t_rwl    when v(rwl0)=vh rise=1 td=1n
meas tran t_rwlr   when v(rwlr)=vh rise=1 td=1n
meas tran t_trip   when v(rbl)=trip_v fall=1 td=1n
meas tran t_so     when v(xsense.so)=vh rise=1 td=1n
meas tran t_rtrip  when v(rblr)=trip_v fall=1 td=1n
meas tran t_rso    when v(xtimer.xreplica.so)=vh rise=1 td=1n
meas tran t_det    when v(xtimer.det)=vh rise=1 td=1n
meas tran t_sae    when v(sae)=vh rise=1 td=1n
meas tran t_close  when v(sae)=vh fall=1 td=1n
meas tran t_q      when v(q)=vh rise=1 td=1n

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
meas tran v_close  find v(rbl) at=t_close
meas tran v_switch find v(rbl) at=t_so
meas tran q_close  find v(q) at=t_close
meas tran q_end    find v(q) at=21.9n

* slack as SAE opens the latch; the read is decided as SAE falls, so the low
* margin, the close slack and Q are taken there
let slack_ns         = 1e9*(t_sae - t_trip)
let close_slack_ns   = 1e9*(t_close - t_so)
let low_margin_mv    = 1000*(trip_v - v_close)
let q_swing_at_close = q_close/v(vdd)[0]
let read_ok          = q_end gt vh
let rbl_at_switch_mv = 1000*v_switch
* the stack's operating point from the last step, as uic leaves it unset at 0
let stack_vdsat      = @m.xstack.msky130_fd_pr__nfet_01v8[vdsat]
let last             = length(stack_vdsat) - 1
let headroom_switch_phit = (v_switch - stack_vdsat[last])/v(phit)[last]
let t_rbl_trip_ns    = 1e9*(t_trip - t_rwl)
let t_rblr_trip_ns   = 1e9*(t_rtrip - t_rwlr)
let replica_lead_ns  = 1e9*(t_so - t_rso)
let so_to_sae_ns     = 1e9*(t_sae - t_rso)
let det_to_sae_ns    = 1e9*(t_sae - t_det)
let sae_width_ns     = 1e9*(t_close - t_sae)
let t_sae_q_ns       = 1e9*(t_q - t_sae)
let t_clk_q_ns       = 1e9*(t_q - t_clk)
echo "trip_v = $&trip_v"
echo "slack_ns = $&slack_ns"
echo "close_slack_ns = $&close_slack_ns"
echo "low_margin_mv = $&low_margin_mv"
echo "q_swing_at_close = $&q_swing_at_close"
echo "read_ok = $&read_ok"
echo "rbl_at_switch_mv = $&rbl_at_switch_mv"
echo "headroom_switch_phit = $&headroom_switch_phit"
echo "t_rbl_trip_ns = $&t_rbl_trip_ns"
echo "t_rblr_trip_ns = $&t_rblr_trip_ns"
echo "replica_lead_ns = $&replica_lead_ns"
echo "so_to_sae_ns = $&so_to_sae_ns"
echo "det_to_sae_ns = $&det_to_sae_ns"
echo "sae_width_ns = $&sae_width_ns"
echo "t_sae_q_ns = $&t_sae_q_ns"
echo "t_clk_q_ns = $&t_clk_q_ns"
.endc

.end
