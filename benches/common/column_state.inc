* ============================================================================
* column_state.inc : registers and latches of the column decks at time zero
* ============================================================================

* Used by column_read and trim_table: address 0, no operation registered,
* launch latch clear, replica detector idle, write clock gate closed, data 0.
* With every latch set, a run skips the operating point (uic), whose gmin
* stepping through the unset latches took most of a sample's time.
.ic v(xdecoder.xaddr0.m)=0 v(xdecoder.xaddr0.mb)={vdd} v(xdecoder.xaddr0.sb)={vdd} v(xdecoder.xaddr0.rb)={vdd} v(xdecoder.aq0)=0 v(xdecoder.aqb0)={vdd}
.ic v(xdecoder.xaddr1.m)=0 v(xdecoder.xaddr1.mb)={vdd} v(xdecoder.xaddr1.sb)={vdd} v(xdecoder.xaddr1.rb)={vdd} v(xdecoder.aq1)=0 v(xdecoder.aqb1)={vdd}
.ic v(xdecoder.xaddr2.m)=0 v(xdecoder.xaddr2.mb)={vdd} v(xdecoder.xaddr2.sb)={vdd} v(xdecoder.xaddr2.rb)={vdd} v(xdecoder.aq2)=0 v(xdecoder.aqb2)={vdd}
.ic v(xdecoder.xaddr3.m)=0 v(xdecoder.xaddr3.mb)={vdd} v(xdecoder.xaddr3.sb)={vdd} v(xdecoder.xaddr3.rb)={vdd} v(xdecoder.aq3)=0 v(xdecoder.aqb3)={vdd}
.ic v(xdecoder.xdummy.m)={vdd} v(xdecoder.xdummy.mb)=0 v(xdecoder.xdummy.sb)={vdd} v(xdecoder.xdummy.rb)={vdd} v(xdecoder.dq)=0 v(xdecoder.dqb)={vdd}
.ic v(xtimer.xce.m)=0 v(xtimer.xce.mb)={vdd} v(xtimer.xce.sb)={vdd} v(xtimer.xce.rb)={vdd} v(xtimer.ce_q)=0 v(xtimer.ce_qb)={vdd}
.ic v(xtimer.xwe.m)=0 v(xtimer.xwe.mb)={vdd} v(xtimer.xwe.sb)={vdd} v(xtimer.xwe.rb)={vdd} v(xtimer.we_q)=0 v(xtimer.we_qb)={vdd}
.ic v(xtimer.xsleep.m)=0 v(xtimer.xsleep.mb)={vdd} v(xtimer.xsleep.sb)={vdd} v(xtimer.xsleep.rb)={vdd} v(xtimer.sleep_q)=0 v(xtimer.sleep_qb)={vdd}
.ic v(xtimer.armed)=0 v(xtimer.armb)={vdd} v(xtimer.xreplica.qn)={vdd} v(xtimer.xdone.qn)=0
.ic v(xtimer.xwclk.m)=0 v(xtimer.xwclk.mb)={vdd}
.ic v(xwrite.xdata.m)=0 v(xwrite.xdata.mb)={vdd} v(xwrite.xdata.sb)={vdd} v(xwrite.xdata.rb)={vdd} v(xwrite.dq)=0 v(xwrite.dqb)={vdd}
