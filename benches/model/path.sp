* ============================================================================
* path.sp : read path at code 0 through the macro's decoder and timer
* ============================================================================

* The column read of the column_read bench at trim code 0, with the row and
* bitline wires of the extracted array lumped to ground and the cells as their
* transistors alone, so no wire is counted twice. Row 0 is read. Besides the
* timed column (A) the deck holds:
*   column B, a second column reading 1 on RWL0 whose stage has PREB and SAE
*     held high by the supply, so its latch is open when SO rises (a late cell)
*   stage F, reading a 0 with Q left at 1 from an earlier read
*   stage R, whose RBL is held at ground, so it has crossed the trip long before
*     SAE rises
* RWL0 carries 16 read gates (A, B and 14 row cells). SAE and PREB each drive
* 16 stages (A and 15 others, F and R among them). SAE reaches its stages
* through an ammeter, whose charge over the rising edge gives the runner the
* SAE load for the seeded copies of the replica path.

.include {{header}}
.include {{netlist}}
.include {{cell_devices}}

* ----------------------------------------------------------------------------
* Supplies and drive
* ----------------------------------------------------------------------------
vvdd     vdd     0  {vdd}
vbench   vbench  0  {vdd}
vlow     low     0  0

* One read at 2 ns, and no second clock within the run, so that a slow corner
* or a slow wordline is still measured to its end.
vstim_clk  stim_clk  0  pulse(0 {vdd} 2n 100p 100p 10n 60n)
xbuf_clk   stim_clk  0 0 vbench vbench clk    sky130_fd_sc_hd__buf_2
xbuf_ce    vbench    0 0 vbench vbench ce     sky130_fd_sc_hd__buf_2
xbuf_we    low       0 0 vbench vbench we     sky130_fd_sc_hd__buf_2
xbuf_sleep low       0 0 vbench vbench sleep  sky130_fd_sc_hd__buf_2
xbuf_ready vbench    0 0 vbench vbench ready  sky130_fd_sc_hd__buf_2
xbuf_a0    low       0 0 vbench vbench a0     sky130_fd_sc_hd__buf_2
xbuf_a1    low       0 0 vbench vbench a1     sky130_fd_sc_hd__buf_2
xbuf_a2    low       0 0 vbench vbench a2     sky130_fd_sc_hd__buf_2
xbuf_a3    low       0 0 vbench vbench a3     sky130_fd_sc_hd__buf_2
xbuf_t0    low       0 0 vbench vbench trim0  sky130_fd_sc_hd__buf_2
xbuf_t1    low       0 0 vbench vbench trim1  sky130_fd_sc_hd__buf_2
xbuf_t2    low       0 0 vbench vbench trim2  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Decoder and timer, wired as in the macro
* ----------------------------------------------------------------------------
xdecoder clk a3 a2 a1 a0 rwl_en wwl_en sleep
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwlr dec_done clki vdd 0 decoder
xtimer   clki ce we trim2 trim1 trim0 sleep ready dec_done rwl_en wwl_en wen
+ preb sae wclk rblr vdd 0 timer

vsae_meter  sae  sae_l  0

cwire_clk       clk       0  15f
cwire_preb      preb      0  12f
cwire_sae       sae_l     0  12f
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
* Row lines
* ----------------------------------------------------------------------------
* RWL0 and RWLR carry their extracted wire; a quiet RWL carries the same wire
* and 16 gate loads as 35 fF.
crwl0    rwl0    0  {{c_rwl_wire}}
crwlr    rwlr    0  {{c_rwlr_wire}}
xrow0    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow1    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow2    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow3    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow4    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow5    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow6    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow7    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow8    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow9    low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow10   low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow11   low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow12   low rwl0 vdd vdd vdd vdd 0 bitcell_devices
xrow13   low rwl0 vdd vdd vdd vdd 0 bitcell_devices
crwl1    rwl1    0  {{c_rwl_quiet}}
crwl2    rwl2    0  {{c_rwl_quiet}}
crwl3    rwl3    0  {{c_rwl_quiet}}
crwl4    rwl4    0  {{c_rwl_quiet}}
crwl5    rwl5    0  {{c_rwl_quiet}}
crwl6    rwl6    0  {{c_rwl_quiet}}
crwl7    rwl7    0  {{c_rwl_quiet}}
crwl8    rwl8    0  {{c_rwl_quiet}}
crwl9    rwl9    0  {{c_rwl_quiet}}
crwl10   rwl10   0  {{c_rwl_quiet}}
crwl11   rwl11   0  {{c_rwl_quiet}}
crwl12   rwl12   0  {{c_rwl_quiet}}
crwl13   rwl13   0  {{c_rwl_quiet}}
crwl14   rwl14   0  {{c_rwl_quiet}}
crwl15   rwl15   0  {{c_rwl_quiet}}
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
* Column A: row 0 holds 1, rows 1 to 15 hold 0
* ----------------------------------------------------------------------------
xwrite   wclk low wen sleep wbl wblb vdd 0 write_driver
xcell0    wwl0    rwl0    wbl wblb rbl vdd 0 bitcell_devices
xcell1    wwl1    rwl1    wbl wblb rbl vdd 0 bitcell_devices
xcell2    wwl2    rwl2    wbl wblb rbl vdd 0 bitcell_devices
xcell3    wwl3    rwl3    wbl wblb rbl vdd 0 bitcell_devices
xcell4    wwl4    rwl4    wbl wblb rbl vdd 0 bitcell_devices
xcell5    wwl5    rwl5    wbl wblb rbl vdd 0 bitcell_devices
xcell6    wwl6    rwl6    wbl wblb rbl vdd 0 bitcell_devices
xcell7    wwl7    rwl7    wbl wblb rbl vdd 0 bitcell_devices
xcell8    wwl8    rwl8    wbl wblb rbl vdd 0 bitcell_devices
xcell9    wwl9    rwl9    wbl wblb rbl vdd 0 bitcell_devices
xcell10   wwl10   rwl10   wbl wblb rbl vdd 0 bitcell_devices
xcell11   wwl11   rwl11   wbl wblb rbl vdd 0 bitcell_devices
xcell12   wwl12   rwl12   wbl wblb rbl vdd 0 bitcell_devices
xcell13   wwl13   rwl13   wbl wblb rbl vdd 0 bitcell_devices
xcell14   wwl14   rwl14   wbl wblb rbl vdd 0 bitcell_devices
xcell15   wwl15   rwl15   wbl wblb rbl vdd 0 bitcell_devices
crbl     rbl     0  {{c_rbl_wire}}

xsense   rbl preb sae_l q vdd 0 rbl_sense
xload_q  q 0 0 vbench vbench qload sky130_fd_sc_hd__inv_1
cwire_q  q       0  20f

* ----------------------------------------------------------------------------
* Column B: the same read with the stage's latch open throughout
* ----------------------------------------------------------------------------
xlate0   low rwl0  vdd vdd rbl_b vdd 0 bitcell_devices
xlate1    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate2    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate3    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate4    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate5    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate6    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate7    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate8    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate9    low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate10   low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate11   low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate12   low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate13   low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate14   low low   vdd vdd rbl_b vdd 0 bitcell_devices
xlate15   low low   vdd vdd rbl_b vdd 0 bitcell_devices
crbl_b   rbl_b   0  {{c_rbl_wire}}

xslate   rbl_b vdd vdd q_b vdd 0 rbl_sense
xload_qb q_b 0 0 vbench vbench qload_b sky130_fd_sc_hd__inv_1
cwire_qb q_b     0  20f

* ----------------------------------------------------------------------------
* The other 15 sense stages
* ----------------------------------------------------------------------------
xcolf    vdd preb sae_l q_fall vdd 0 rbl_sense
xload_qf q_fall 0 0 vbench vbench qload_f sky130_fd_sc_hd__inv_1
cwire_qf q_fall  0  20f
xcolr    low preb sae_l q_rise vdd 0 rbl_sense
xload_qr q_rise 0 0 vbench vbench qload_r sky130_fd_sc_hd__inv_1
cwire_qr q_rise  0  20f
xcol0    vdd preb sae_l qx0   vdd 0 rbl_sense
xcol1    vdd preb sae_l qx1   vdd 0 rbl_sense
xcol2    vdd preb sae_l qx2   vdd 0 rbl_sense
xcol3    vdd preb sae_l qx3   vdd 0 rbl_sense
xcol4    vdd preb sae_l qx4   vdd 0 rbl_sense
xcol5    vdd preb sae_l qx5   vdd 0 rbl_sense
xcol6    vdd preb sae_l qx6   vdd 0 rbl_sense
xcol7    vdd preb sae_l qx7   vdd 0 rbl_sense
xcol8    vdd preb sae_l qx8   vdd 0 rbl_sense
xcol9    vdd preb sae_l qx9   vdd 0 rbl_sense
xcol10   vdd preb sae_l qx10  vdd 0 rbl_sense
xcol11   vdd preb sae_l qx11  vdd 0 rbl_sense
xcol12   vdd preb sae_l qx12  vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Replica columns as in the array
* ----------------------------------------------------------------------------
* RBLR carries 72 cells holding 1: the 8 stacks of rows 7 and 8 on RWLR, the
* other 56 replica cells and the 8 dummy-row cells.
xrep0    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep1    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep2    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep3    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep4    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep5    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep6    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrep7    vdd rwlr vdd 0 rblr vdd 0 bitcell_devices
xrbl0    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl1    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl2    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl3    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl4    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl5    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl6    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl7    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl8    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl9    vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl10   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl11   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl12   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl13   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl14   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl15   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl16   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl17   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl18   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl19   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl20   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl21   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl22   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl23   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl24   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl25   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl26   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl27   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl28   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl29   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl30   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl31   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl32   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl33   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl34   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl35   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl36   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl37   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl38   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl39   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl40   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl41   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl42   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl43   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl44   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl45   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl46   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl47   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl48   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl49   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl50   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl51   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl52   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl53   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl54   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl55   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl56   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl57   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl58   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl59   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl60   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl61   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl62   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
xrbl63   vdd 0    vdd 0 rblr vdd 0 bitcell_devices
crblr    rblr    0  {{c_rblr_wire}}

* ----------------------------------------------------------------------------
* Initial state: cells written, latches set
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
.ic v(xlate0.q)={vdd} v(xlate0.qb)=0
.ic v(xlate1.q)=0 v(xlate1.qb)={vdd}
.ic v(xlate2.q)=0 v(xlate2.qb)={vdd}
.ic v(xlate3.q)=0 v(xlate3.qb)={vdd}
.ic v(xlate4.q)=0 v(xlate4.qb)={vdd}
.ic v(xlate5.q)=0 v(xlate5.qb)={vdd}
.ic v(xlate6.q)=0 v(xlate6.qb)={vdd}
.ic v(xlate7.q)=0 v(xlate7.qb)={vdd}
.ic v(xlate8.q)=0 v(xlate8.qb)={vdd}
.ic v(xlate9.q)=0 v(xlate9.qb)={vdd}
.ic v(xlate10.q)=0 v(xlate10.qb)={vdd}
.ic v(xlate11.q)=0 v(xlate11.qb)={vdd}
.ic v(xlate12.q)=0 v(xlate12.qb)={vdd}
.ic v(xlate13.q)=0 v(xlate13.qb)={vdd}
.ic v(xlate14.q)=0 v(xlate14.qb)={vdd}
.ic v(xlate15.q)=0 v(xlate15.qb)={vdd}
.ic v(q)=0 v(xsense.qn)={vdd} v(q_b)=0 v(xslate.qn)={vdd}
.ic v(q_fall)={vdd} v(xcolf.qn)=0 v(q_rise)=0 v(xcolr.qn)={vdd}

.include {{state}}
* bitlines precharged, PREB and SAE at rest
.ic v(rbl)={vdd} v(rbl_b)={vdd} v(rblr)={vdd} v(preb)=0 v(sae)=0 v(sae_l)=0

.tran 20p {{t_stop}} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rwl0) v(rwlr) v(rbl) v(rblr) v(preb) v(sae) v(xsense.so) v(q)
save v(rbl_b) v(xslate.so) v(q_b) v(q_fall) v(q_rise) v(xtimer.xreplica.so) v(xtimer.det)
save i(vsae_meter)
run
wrdata {{out}}/path.txt v(clk) v(rwl0) v(rwlr) v(rbl) v(rblr) v(preb) v(sae) v(xsense.so) v(q) v(rbl_b) v(xslate.so) v(q_b) v(q_fall) v(q_rise) v(xtimer.xreplica.so) v(xtimer.det) i(vsae_meter)
echo "path = done"
.endc

.end
