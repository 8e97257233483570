* ============================================================================
* rbl_sense.sp : one read column sensing a 1 and a 0
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vpar     pv     0  {vdd}
vdd      vdd    0  {vdd}
vdda     vdda   0  {vdd}
vbuf     vbuf   0  {vdd}
vss      vss    0  0
vrwloff  rwloff 0  0

* ----------------------------------------------------------------------------
* Control drivers
* ----------------------------------------------------------------------------
* Precharge off and RWL up at 2 ns, SAE pulse 6.5 to 9.5 ns, RWL down and
* precharge on at 10 ns. SAE sits 4.5 ns after RWL, the bitline time plus the
* replica margin of the access budget. Each line ends in an inverter of core
* devices because the kit buffers' pull-ups are too weak at ss. The buffers
* shorten a high pulse by about 1.3 ns at ss, so SAE is 3 ns wide at the source.
vrwlin   rwlin  0  pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vprein   prein  0  pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vsaein   saein  0  pwl(0 {vdd} 6.5n {vdd} 6.6n 0 9.5n 0 9.6n {vdd})
xbrwl    rwlin  vss vss vbuf vbuf rwld  sky130_fd_sc_hd__buf_2
xbpre    prein  vss vss vbuf vbuf pred  sky130_fd_sc_hd__buf_2
xbsae    saein  vss vss vbuf vbuf saed  sky130_fd_sc_hd__buf_2
xprwl    rwl    rwld vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrwl    rwl    rwld vss vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppre    preb   pred vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpre    preb   pred vss vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SAE driver sized for 17 sense stages; a 4/2 inverter leaves Q 0.3 ns later at ss
xpsae    sae    saed vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsae    sae    saed vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Other 15 columns: 20 fF of wire plus their read-access, precharge and SAE gates
crwl     rwl    0  55f
cpreb    preb   0  110f
csae     sae    0  70f

* ----------------------------------------------------------------------------
* Column A reads 1, column B reads 0
* ----------------------------------------------------------------------------
* Row 0 is selected. The 15 unselected cells of column B hold 1, so their
* lower read devices are on and RBLB leaks through the upper ones.
xa0   vss rwl    vss vss rbla vdda vss  bitcell
xa1   vss rwloff vss vss rbla vdda vss  bitcell
xa2   vss rwloff vss vss rbla vdda vss  bitcell
xa3   vss rwloff vss vss rbla vdda vss  bitcell
xa4   vss rwloff vss vss rbla vdda vss  bitcell
xa5   vss rwloff vss vss rbla vdda vss  bitcell
xa6   vss rwloff vss vss rbla vdda vss  bitcell
xa7   vss rwloff vss vss rbla vdda vss  bitcell
xa8   vss rwloff vss vss rbla vdda vss  bitcell
xa9   vss rwloff vss vss rbla vdda vss  bitcell
xa10  vss rwloff vss vss rbla vdda vss  bitcell
xa11  vss rwloff vss vss rbla vdda vss  bitcell
xa12  vss rwloff vss vss rbla vdda vss  bitcell
xa13  vss rwloff vss vss rbla vdda vss  bitcell
xa14  vss rwloff vss vss rbla vdda vss  bitcell
xa15  vss rwloff vss vss rbla vdda vss  bitcell

xb0   vss rwl    vss vss rblb vdda vss  bitcell
xb1   vss rwloff vss vss rblb vdda vss  bitcell
xb2   vss rwloff vss vss rblb vdda vss  bitcell
xb3   vss rwloff vss vss rblb vdda vss  bitcell
xb4   vss rwloff vss vss rblb vdda vss  bitcell
xb5   vss rwloff vss vss rblb vdda vss  bitcell
xb6   vss rwloff vss vss rblb vdda vss  bitcell
xb7   vss rwloff vss vss rblb vdda vss  bitcell
xb8   vss rwloff vss vss rblb vdda vss  bitcell
xb9   vss rwloff vss vss rblb vdda vss  bitcell
xb10  vss rwloff vss vss rblb vdda vss  bitcell
xb11  vss rwloff vss vss rblb vdda vss  bitcell
xb12  vss rwloff vss vss rblb vdda vss  bitcell
xb13  vss rwloff vss vss rblb vdda vss  bitcell
xb14  vss rwloff vss vss rblb vdda vss  bitcell
xb15  vss rwloff vss vss rblb vdda vss  bitcell

* RBL wire, 16 rows at a 3.0 um pitch plus the run to the sense stage
crbla    rbla   0  12f
crblb    rblb   0  12f

xsa      rbla   preb sae qa vdd vss  rbl_sense
xsb      rblb   preb sae qb vdd vss  rbl_sense

* Q loads: a kit inverter and 20 fF of wire
xla      qa     vss vss vbuf vbuf qan  sky130_fd_sc_hd__inv_1
xlb      qb     vss vss vbuf vbuf qbn  sky130_fd_sc_hd__inv_1
cqa      qa     0  20f
cqb      qb     0  20f

* ----------------------------------------------------------------------------
* Trip of the sense stage, PREB high so its load is on
* ----------------------------------------------------------------------------
vtrip    rblt   0  {vdd}
xst      rblt   vdd vdd qt vdd vss  rbl_sense

* ----------------------------------------------------------------------------
* Initial state: columns precharged, latches holding the opposite value
* ----------------------------------------------------------------------------
.ic v(rbla)={vdd} v(rblb)={vdd} v(xsa.so)=0 v(xsb.so)=0
.ic v(xsa.qn)={vdd} v(qa)=0 v(xsb.qn)=0 v(qb)={vdd}
.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xa1.q)=0 v(xa2.q)=0 v(xa3.q)=0 v(xa4.q)=0 v(xa5.q)=0 v(xa6.q)=0 v(xa7.q)=0
.ic v(xa8.q)=0 v(xa9.q)=0 v(xa10.q)=0 v(xa11.q)=0 v(xa12.q)=0 v(xa13.q)=0 v(xa14.q)=0 v(xa15.q)=0
.ic v(xa1.qb)={vdd} v(xa2.qb)={vdd} v(xa3.qb)={vdd} v(xa4.qb)={vdd} v(xa5.qb)={vdd} v(xa6.qb)={vdd} v(xa7.qb)={vdd} v(xa8.qb)={vdd} v(xa9.qb)={vdd} v(xa10.qb)={vdd} v(xa11.qb)={vdd} v(xa12.qb)={vdd} v(xa13.qb)={vdd} v(xa14.qb)={vdd} v(xa15.qb)={vdd}
.ic v(xb0.q)=0 v(xb0.qb)={vdd} v(xb1.q)={vdd} v(xb2.q)={vdd} v(xb3.q)={vdd} v(xb4.q)={vdd} v(xb5.q)={vdd} v(xb6.q)={vdd} v(xb7.q)={vdd}
.ic v(xb8.q)={vdd} v(xb9.q)={vdd} v(xb10.q)={vdd} v(xb11.q)={vdd} v(xb12.q)={vdd} v(xb13.q)={vdd} v(xb14.q)={vdd} v(xb15.q)={vdd}
.ic v(xb1.qb)=0 v(xb2.qb)=0 v(xb3.qb)=0 v(xb4.qb)=0 v(xb5.qb)=0 v(xb6.qb)=0 v(xb7.qb)=0 v(xb8.qb)=0 v(xb9.qb)=0 v(xb10.qb)=0 v(xb11.qb)=0 v(xb12.qb)=0 v(xb13.qb)=0 v(xb14.qb)=0 v(xb15.qb)=0

.tran 50p 22n

.control
set num_threads=1
save rwl preb sae rbla rblb qa qb xsa.so xsb.so pv rblt xst.so
run
let vdd   = v(pv)[0]
let vh    = 0.5*vdd
let vrec  = vdd - 0.02
set vtop  = $&vdd
set vhalf = $&vh

* Trip point
dc vtrip $vtop 0 -2m
meas dc trip when v(xst.so)=$vhalf rise=1
setplot tran1
let trip = dc1.trip

* Edges
meas tran t_rwl   when v(rwl)=$&vh rise=1
meas tran t_sae   when v(sae)=$&vh rise=1
meas tran t_saeo  when v(sae)=$&vh fall=1
meas tran t_pre   when v(preb)=$&vh fall=1
meas tran t_tripa when v(rbla)=$&trip fall=1
meas tran t_qa    when v(qa)=$&vh rise=1
meas tran t_qb    when v(qb)=$&vh fall=1
meas tran t_reca  when v(rbla)=$&vrec rise=1

* Levels
meas tran rbla_sae find v(rbla) at=$&t_sae
meas tran rblb_min min v(rblb) from=$&t_rwl to=$&t_saeo
meas tran qa_end   find v(qa) at=21.9n
meas tran qb_end   find v(qb) at=21.9n

* Each figure needs its edges in order and the right data held at the end.
let ok = 1
if (trip < 0.1*vdd) | (trip > 0.9*vdd)
  let ok = 0
end
if (t_tripa < t_rwl) | (t_tripa > t_sae) | (t_qa < t_sae) | (t_qb < t_sae)
  let ok = 0
end
if (t_reca < t_pre) | (qa_end < 0.9*vdd) | (qb_end > 0.1*vdd)
  let ok = 0
end
if ok = 1
  let trip_v          = trip
  let t_rbl_trip_ns   = 1e9*(t_tripa - t_rwl)
  let t_q_rise_ns     = 1e9*(t_qa - t_sae)
  let t_q_fall_ns     = 1e9*(t_qb - t_sae)
  let margin_high_mv  = 1000*(rblb_min - trip)
  let margin_low_mv   = 1000*(trip - rbla_sae)
  let t_precharge_ns  = 1e9*(t_reca - t_pre)
  echo "trip_v = $&trip_v"
  echo "t_rbl_trip_ns = $&t_rbl_trip_ns"
  echo "t_q_rise_ns = $&t_q_rise_ns"
  echo "t_q_fall_ns = $&t_q_fall_ns"
  echo "margin_high_mv = $&margin_high_mv"
  echo "margin_low_mv = $&margin_low_mv"
  echo "t_precharge_ns = $&t_precharge_ns"
else
  echo "rbl_sense: read failed or an edge is missing"
end
.endc
.end
