* ============================================================================
* headroom.sp : read-stack headroom at the sense trip
* ============================================================================

* ----------------------------------------------------------------------------
* trip of the sense stage, PREB and SAE high so its load is on
* ----------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vtrip  rbl_t  0 {vdd}
xtrip  rbl_t  vdd vdd q_t vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* the two read devices as one of twice the length, at the trip
* ----------------------------------------------------------------------------
vrbl   rbl_s  0 {vdd}
xstack rbl_s  vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.79 l=0.60 ad=0.23 as=0.23 pd=2.16 ps=2.16

* thermal voltage at the run's temperature
bphit  phit   0 v=8.617333e-5*(temper+273.15)
rphit  phit   0 1meg

.control
set num_threads=1
dc vtrip 1.4 0 -0.002
let half = 0.5*v(vdd)[0]
meas dc trip when v(xtrip.so)=half rise=1
set tripval = $&trip
alter vrbl dc = $tripval
op

* RBL at the trip less the stack's VDSAT
let pt      = v(phit)
let vdsat   = @m.xstack.msky130_fd_pr__nfet_01v8[vdsat]
let min_margin_phit = (v(rbl_s) - vdsat)/pt
let min_margin_mv   = (v(rbl_s) - vdsat)*1000
let stack_vdsat_mv  = vdsat*1000
let trip_v = $tripval
echo "trip_v = $&trip_v"
echo "stack_vdsat_mv = $&stack_vdsat_mv"
echo "min_margin_phit = $&min_margin_phit"
echo "min_margin_mv = $&min_margin_mv"
.endc

.end
