* ============================================================================
* state.inc : periphery flops set at time zero
* ============================================================================

* timer: no operation pending
.ic v(xmacro.xtimer.go)=0    v(xmacro.xtimer.xgo.s1)={vdd}
.ic v(xmacro.xtimer.ce_q)=0  v(xmacro.xtimer.xce.s1)={vdd}
.ic v(xmacro.xtimer.sleep_q)=0 v(xmacro.xtimer.xsleep.s1)={vdd}
.ic v(xmacro.xtimer.we_q)=0  v(xmacro.xtimer.xwe.s1)={vdd}

* decoder: address 0
.ic v(xmacro.xdecoder.aq0)=0 v(xmacro.xdecoder.aqb0)={vdd}
.ic v(xmacro.xdecoder.aq1)=0 v(xmacro.xdecoder.aqb1)={vdd}
.ic v(xmacro.xdecoder.aq2)=0 v(xmacro.xdecoder.aqb2)={vdd}
.ic v(xmacro.xdecoder.aq3)=0 v(xmacro.xdecoder.aqb3)={vdd}

* write drivers: data 0
.ic v(xmacro.xwrite0.dq)=0 v(xmacro.xwrite0.dqb)={vdd}
.ic v(xmacro.xwrite1.dq)=0 v(xmacro.xwrite1.dqb)={vdd}
.ic v(xmacro.xwrite2.dq)=0 v(xmacro.xwrite2.dqb)={vdd}
.ic v(xmacro.xwrite3.dq)=0 v(xmacro.xwrite3.dqb)={vdd}
.ic v(xmacro.xwrite4.dq)=0 v(xmacro.xwrite4.dqb)={vdd}
.ic v(xmacro.xwrite5.dq)=0 v(xmacro.xwrite5.dqb)={vdd}
.ic v(xmacro.xwrite6.dq)=0 v(xmacro.xwrite6.dqb)={vdd}
.ic v(xmacro.xwrite7.dq)=0 v(xmacro.xwrite7.dqb)={vdd}
.ic v(xmacro.xwrite8.dq)=0 v(xmacro.xwrite8.dqb)={vdd}
.ic v(xmacro.xwrite9.dq)=0 v(xmacro.xwrite9.dqb)={vdd}
.ic v(xmacro.xwrite10.dq)=0 v(xmacro.xwrite10.dqb)={vdd}
.ic v(xmacro.xwrite11.dq)=0 v(xmacro.xwrite11.dqb)={vdd}
.ic v(xmacro.xwrite12.dq)=0 v(xmacro.xwrite12.dqb)={vdd}
.ic v(xmacro.xwrite13.dq)=0 v(xmacro.xwrite13.dqb)={vdd}
.ic v(xmacro.xwrite14.dq)=0 v(xmacro.xwrite14.dqb)={vdd}
.ic v(xmacro.xwrite15.dq)=0 v(xmacro.xwrite15.dqb)={vdd}
