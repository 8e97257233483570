* ============================================================================
* column_state.inc : registers and latches of the column decks at time zero
* ============================================================================

* Used by column_read and trim_table: address 0, no operation registered,
* launch latch clear, replica detector idle, write clock gate closed, data 0.
* With every latch set, a run skips the operating point (uic), whose gmin
* stepping through the unset latches took most of a sample's time.
.ic v(xdecoder.xaddr0.m)=0 v(xdecoder.xaddr0.mb)={vdd} v(xdecoder.xaddr0.s)=0 v(xdecoder.xaddr0.sb)={vdd}
.ic v(xdecoder.xaddr1.m)=0 v(xdecoder.xaddr1.mb)={vdd} v(xdecoder.xaddr1.s)=0 v(xdecoder.xaddr1.sb)={vdd}
.ic v(xdecoder.xaddr2.m)=0 v(xdecoder.xaddr2.mb)={vdd} v(xdecoder.xaddr2.s)=0 v(xdecoder.xaddr2.sb)={vdd}
.ic v(xdecoder.xaddr3.m)=0 v(xdecoder.xaddr3.mb)={vdd} v(xdecoder.xaddr3.s)=0 v(xdecoder.xaddr3.sb)={vdd}
.ic v(xdecoder.xdff_rise.s)=0 v(xdecoder.xdff_rise.sb)={vdd} v(xdecoder.xdff_fall.s)={vdd} v(xdecoder.xdff_fall.sb)=0
.ic v(xtimer.xce.m)=0 v(xtimer.xce.mb)={vdd} v(xtimer.xce.s)=0 v(xtimer.xce.sb)={vdd}
.ic v(xtimer.xwe.m)=0 v(xtimer.xwe.mb)={vdd} v(xtimer.xwe.s)=0 v(xtimer.xwe.sb)={vdd}
.ic v(xtimer.xsleep.m)=0 v(xtimer.xsleep.mb)={vdd} v(xtimer.xsleep.s)=0 v(xtimer.xsleep.sb)={vdd}
.ic v(xtimer.armed)=0 v(xtimer.armb)={vdd} v(xtimer.xreplica.qn)={vdd} v(xtimer.xdone.qn)=0
.ic v(xtimer.xwclk.m)=0 v(xtimer.xwclk.mb)={vdd}
.ic v(xwrite.xdata.m)=0 v(xwrite.xdata.mb)={vdd} v(xwrite.xdata.s)=0 v(xwrite.xdata.sb)={vdd}
