* ============================================================================
* state.inc : periphery registers and latches set at time zero
* ============================================================================

* Benches start without an operating point, so both sides of every register
* and latch are set.

* timer: no operation registered, launch latch clear, replica detector idle,
* write clock gate closed
.ic v(xmacro.xtimer.xce.m)=0 v(xmacro.xtimer.xce.mb)={vdd} v(xmacro.xtimer.xce.s)=0 v(xmacro.xtimer.xce.sb)={vdd}
.ic v(xmacro.xtimer.xwe.m)=0 v(xmacro.xtimer.xwe.mb)={vdd} v(xmacro.xtimer.xwe.s)=0 v(xmacro.xtimer.xwe.sb)={vdd}
.ic v(xmacro.xtimer.xsleep.m)=0 v(xmacro.xtimer.xsleep.mb)={vdd} v(xmacro.xtimer.xsleep.s)=0 v(xmacro.xtimer.xsleep.sb)={vdd}
.ic v(xmacro.xtimer.armed)=0 v(xmacro.xtimer.armb)={vdd} v(xmacro.xtimer.xreplica.qn)={vdd}
.ic v(xmacro.xtimer.xwclk.m)=0 v(xmacro.xtimer.xwclk.mb)={vdd}

* decoder: address 0, dummy row path at rest
.ic v(xmacro.xdecoder.xaddr0.m)=0 v(xmacro.xdecoder.xaddr0.mb)={vdd} v(xmacro.xdecoder.xaddr0.s)=0 v(xmacro.xdecoder.xaddr0.sb)={vdd}
.ic v(xmacro.xdecoder.xaddr1.m)=0 v(xmacro.xdecoder.xaddr1.mb)={vdd} v(xmacro.xdecoder.xaddr1.s)=0 v(xmacro.xdecoder.xaddr1.sb)={vdd}
.ic v(xmacro.xdecoder.xaddr2.m)=0 v(xmacro.xdecoder.xaddr2.mb)={vdd} v(xmacro.xdecoder.xaddr2.s)=0 v(xmacro.xdecoder.xaddr2.sb)={vdd}
.ic v(xmacro.xdecoder.xaddr3.m)=0 v(xmacro.xdecoder.xaddr3.mb)={vdd} v(xmacro.xdecoder.xaddr3.s)=0 v(xmacro.xdecoder.xaddr3.sb)={vdd}
.ic v(xmacro.xdecoder.xdff_rise.s)=0 v(xmacro.xdecoder.xdff_rise.sb)={vdd}
.ic v(xmacro.xdecoder.xdff_fall.s)={vdd} v(xmacro.xdecoder.xdff_fall.sb)=0

* write drivers: data 0
.ic v(xmacro.xwrite0.xdata.m)=0 v(xmacro.xwrite0.xdata.mb)={vdd} v(xmacro.xwrite0.xdata.s)=0 v(xmacro.xwrite0.xdata.sb)={vdd}
.ic v(xmacro.xwrite1.xdata.m)=0 v(xmacro.xwrite1.xdata.mb)={vdd} v(xmacro.xwrite1.xdata.s)=0 v(xmacro.xwrite1.xdata.sb)={vdd}
.ic v(xmacro.xwrite2.xdata.m)=0 v(xmacro.xwrite2.xdata.mb)={vdd} v(xmacro.xwrite2.xdata.s)=0 v(xmacro.xwrite2.xdata.sb)={vdd}
.ic v(xmacro.xwrite3.xdata.m)=0 v(xmacro.xwrite3.xdata.mb)={vdd} v(xmacro.xwrite3.xdata.s)=0 v(xmacro.xwrite3.xdata.sb)={vdd}
.ic v(xmacro.xwrite4.xdata.m)=0 v(xmacro.xwrite4.xdata.mb)={vdd} v(xmacro.xwrite4.xdata.s)=0 v(xmacro.xwrite4.xdata.sb)={vdd}
.ic v(xmacro.xwrite5.xdata.m)=0 v(xmacro.xwrite5.xdata.mb)={vdd} v(xmacro.xwrite5.xdata.s)=0 v(xmacro.xwrite5.xdata.sb)={vdd}
.ic v(xmacro.xwrite6.xdata.m)=0 v(xmacro.xwrite6.xdata.mb)={vdd} v(xmacro.xwrite6.xdata.s)=0 v(xmacro.xwrite6.xdata.sb)={vdd}
.ic v(xmacro.xwrite7.xdata.m)=0 v(xmacro.xwrite7.xdata.mb)={vdd} v(xmacro.xwrite7.xdata.s)=0 v(xmacro.xwrite7.xdata.sb)={vdd}
.ic v(xmacro.xwrite8.xdata.m)=0 v(xmacro.xwrite8.xdata.mb)={vdd} v(xmacro.xwrite8.xdata.s)=0 v(xmacro.xwrite8.xdata.sb)={vdd}
.ic v(xmacro.xwrite9.xdata.m)=0 v(xmacro.xwrite9.xdata.mb)={vdd} v(xmacro.xwrite9.xdata.s)=0 v(xmacro.xwrite9.xdata.sb)={vdd}
.ic v(xmacro.xwrite10.xdata.m)=0 v(xmacro.xwrite10.xdata.mb)={vdd} v(xmacro.xwrite10.xdata.s)=0 v(xmacro.xwrite10.xdata.sb)={vdd}
.ic v(xmacro.xwrite11.xdata.m)=0 v(xmacro.xwrite11.xdata.mb)={vdd} v(xmacro.xwrite11.xdata.s)=0 v(xmacro.xwrite11.xdata.sb)={vdd}
.ic v(xmacro.xwrite12.xdata.m)=0 v(xmacro.xwrite12.xdata.mb)={vdd} v(xmacro.xwrite12.xdata.s)=0 v(xmacro.xwrite12.xdata.sb)={vdd}
.ic v(xmacro.xwrite13.xdata.m)=0 v(xmacro.xwrite13.xdata.mb)={vdd} v(xmacro.xwrite13.xdata.s)=0 v(xmacro.xwrite13.xdata.sb)={vdd}
.ic v(xmacro.xwrite14.xdata.m)=0 v(xmacro.xwrite14.xdata.mb)={vdd} v(xmacro.xwrite14.xdata.s)=0 v(xmacro.xwrite14.xdata.sb)={vdd}
.ic v(xmacro.xwrite15.xdata.m)=0 v(xmacro.xwrite15.xdata.mb)={vdd} v(xmacro.xwrite15.xdata.s)=0 v(xmacro.xwrite15.xdata.sb)={vdd}
