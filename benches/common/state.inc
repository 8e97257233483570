* ============================================================================
* state.inc : periphery registers and latches set at time zero
* ============================================================================

* Benches start without an operating point, so both sides of every register
* and latch are set.

* timer: no operation registered, launch latch clear, replica detector and
* its latch idle, write clock gate closed
.ic v(xmacro.xtimer.xce.m)=0 v(xmacro.xtimer.xce.mb)={vdd} v(xmacro.xtimer.xce.sb)={vdd} v(xmacro.xtimer.xce.rb)={vdd} v(xmacro.xtimer.ce_q)=0 v(xmacro.xtimer.ce_qb)={vdd}
.ic v(xmacro.xtimer.xwe.m)=0 v(xmacro.xtimer.xwe.mb)={vdd} v(xmacro.xtimer.xwe.sb)={vdd} v(xmacro.xtimer.xwe.rb)={vdd} v(xmacro.xtimer.we_q)=0 v(xmacro.xtimer.we_qb)={vdd}
.ic v(xmacro.xtimer.xsleep.m)=0 v(xmacro.xtimer.xsleep.mb)={vdd} v(xmacro.xtimer.xsleep.sb)={vdd} v(xmacro.xtimer.xsleep.rb)={vdd} v(xmacro.xtimer.sleep_q)=0 v(xmacro.xtimer.sleep_qb)={vdd}
.ic v(xmacro.xtimer.armed)=0 v(xmacro.xtimer.armb)={vdd} v(xmacro.xtimer.xreplica.qn)={vdd} v(xmacro.xtimer.xdone.qn)=0
.ic v(xmacro.xtimer.xwclk.m)=0 v(xmacro.xtimer.xwclk.mb)={vdd}

* decoder: address 0, dummy row path at rest
.ic v(xmacro.xdecoder.xaddr0.m)=0 v(xmacro.xdecoder.xaddr0.mb)={vdd} v(xmacro.xdecoder.xaddr0.sb)={vdd} v(xmacro.xdecoder.xaddr0.rb)={vdd} v(xmacro.xdecoder.aq0)=0 v(xmacro.xdecoder.aqb0)={vdd}
.ic v(xmacro.xdecoder.xaddr1.m)=0 v(xmacro.xdecoder.xaddr1.mb)={vdd} v(xmacro.xdecoder.xaddr1.sb)={vdd} v(xmacro.xdecoder.xaddr1.rb)={vdd} v(xmacro.xdecoder.aq1)=0 v(xmacro.xdecoder.aqb1)={vdd}
.ic v(xmacro.xdecoder.xaddr2.m)=0 v(xmacro.xdecoder.xaddr2.mb)={vdd} v(xmacro.xdecoder.xaddr2.sb)={vdd} v(xmacro.xdecoder.xaddr2.rb)={vdd} v(xmacro.xdecoder.aq2)=0 v(xmacro.xdecoder.aqb2)={vdd}
.ic v(xmacro.xdecoder.xaddr3.m)=0 v(xmacro.xdecoder.xaddr3.mb)={vdd} v(xmacro.xdecoder.xaddr3.sb)={vdd} v(xmacro.xdecoder.xaddr3.rb)={vdd} v(xmacro.xdecoder.aq3)=0 v(xmacro.xdecoder.aqb3)={vdd}
.ic v(xmacro.xdecoder.xdummy.m)={vdd} v(xmacro.xdecoder.xdummy.mb)=0 v(xmacro.xdecoder.xdummy.sb)={vdd} v(xmacro.xdecoder.xdummy.rb)={vdd} v(xmacro.xdecoder.dq)=0 v(xmacro.xdecoder.dqb)={vdd}

* write drivers: data 0
.ic v(xmacro.xwrite0.xdata.m)=0 v(xmacro.xwrite0.xdata.mb)={vdd} v(xmacro.xwrite0.xdata.sb)={vdd} v(xmacro.xwrite0.xdata.rb)={vdd} v(xmacro.xwrite0.dq)=0 v(xmacro.xwrite0.dqb)={vdd}
.ic v(xmacro.xwrite1.xdata.m)=0 v(xmacro.xwrite1.xdata.mb)={vdd} v(xmacro.xwrite1.xdata.sb)={vdd} v(xmacro.xwrite1.xdata.rb)={vdd} v(xmacro.xwrite1.dq)=0 v(xmacro.xwrite1.dqb)={vdd}
.ic v(xmacro.xwrite2.xdata.m)=0 v(xmacro.xwrite2.xdata.mb)={vdd} v(xmacro.xwrite2.xdata.sb)={vdd} v(xmacro.xwrite2.xdata.rb)={vdd} v(xmacro.xwrite2.dq)=0 v(xmacro.xwrite2.dqb)={vdd}
.ic v(xmacro.xwrite3.xdata.m)=0 v(xmacro.xwrite3.xdata.mb)={vdd} v(xmacro.xwrite3.xdata.sb)={vdd} v(xmacro.xwrite3.xdata.rb)={vdd} v(xmacro.xwrite3.dq)=0 v(xmacro.xwrite3.dqb)={vdd}
.ic v(xmacro.xwrite4.xdata.m)=0 v(xmacro.xwrite4.xdata.mb)={vdd} v(xmacro.xwrite4.xdata.sb)={vdd} v(xmacro.xwrite4.xdata.rb)={vdd} v(xmacro.xwrite4.dq)=0 v(xmacro.xwrite4.dqb)={vdd}
.ic v(xmacro.xwrite5.xdata.m)=0 v(xmacro.xwrite5.xdata.mb)={vdd} v(xmacro.xwrite5.xdata.sb)={vdd} v(xmacro.xwrite5.xdata.rb)={vdd} v(xmacro.xwrite5.dq)=0 v(xmacro.xwrite5.dqb)={vdd}
.ic v(xmacro.xwrite6.xdata.m)=0 v(xmacro.xwrite6.xdata.mb)={vdd} v(xmacro.xwrite6.xdata.sb)={vdd} v(xmacro.xwrite6.xdata.rb)={vdd} v(xmacro.xwrite6.dq)=0 v(xmacro.xwrite6.dqb)={vdd}
.ic v(xmacro.xwrite7.xdata.m)=0 v(xmacro.xwrite7.xdata.mb)={vdd} v(xmacro.xwrite7.xdata.sb)={vdd} v(xmacro.xwrite7.xdata.rb)={vdd} v(xmacro.xwrite7.dq)=0 v(xmacro.xwrite7.dqb)={vdd}
.ic v(xmacro.xwrite8.xdata.m)=0 v(xmacro.xwrite8.xdata.mb)={vdd} v(xmacro.xwrite8.xdata.sb)={vdd} v(xmacro.xwrite8.xdata.rb)={vdd} v(xmacro.xwrite8.dq)=0 v(xmacro.xwrite8.dqb)={vdd}
.ic v(xmacro.xwrite9.xdata.m)=0 v(xmacro.xwrite9.xdata.mb)={vdd} v(xmacro.xwrite9.xdata.sb)={vdd} v(xmacro.xwrite9.xdata.rb)={vdd} v(xmacro.xwrite9.dq)=0 v(xmacro.xwrite9.dqb)={vdd}
.ic v(xmacro.xwrite10.xdata.m)=0 v(xmacro.xwrite10.xdata.mb)={vdd} v(xmacro.xwrite10.xdata.sb)={vdd} v(xmacro.xwrite10.xdata.rb)={vdd} v(xmacro.xwrite10.dq)=0 v(xmacro.xwrite10.dqb)={vdd}
.ic v(xmacro.xwrite11.xdata.m)=0 v(xmacro.xwrite11.xdata.mb)={vdd} v(xmacro.xwrite11.xdata.sb)={vdd} v(xmacro.xwrite11.xdata.rb)={vdd} v(xmacro.xwrite11.dq)=0 v(xmacro.xwrite11.dqb)={vdd}
.ic v(xmacro.xwrite12.xdata.m)=0 v(xmacro.xwrite12.xdata.mb)={vdd} v(xmacro.xwrite12.xdata.sb)={vdd} v(xmacro.xwrite12.xdata.rb)={vdd} v(xmacro.xwrite12.dq)=0 v(xmacro.xwrite12.dqb)={vdd}
.ic v(xmacro.xwrite13.xdata.m)=0 v(xmacro.xwrite13.xdata.mb)={vdd} v(xmacro.xwrite13.xdata.sb)={vdd} v(xmacro.xwrite13.xdata.rb)={vdd} v(xmacro.xwrite13.dq)=0 v(xmacro.xwrite13.dqb)={vdd}
.ic v(xmacro.xwrite14.xdata.m)=0 v(xmacro.xwrite14.xdata.mb)={vdd} v(xmacro.xwrite14.xdata.sb)={vdd} v(xmacro.xwrite14.xdata.rb)={vdd} v(xmacro.xwrite14.dq)=0 v(xmacro.xwrite14.dqb)={vdd}
.ic v(xmacro.xwrite15.xdata.m)=0 v(xmacro.xwrite15.xdata.mb)={vdd} v(xmacro.xwrite15.xdata.sb)={vdd} v(xmacro.xwrite15.xdata.rb)={vdd} v(xmacro.xwrite15.dq)=0 v(xmacro.xwrite15.dqb)={vdd}
