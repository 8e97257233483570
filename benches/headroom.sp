* ============================================================================
* headroom.sp : VDS minus VDSAT of the stacks, header drops
* ============================================================================

.include ../spice/array.spice

* ----------------------------------------------------------------------------
* trip point of the skewed inverter
* ----------------------------------------------------------------------------
vvdd   vdd    0 {vdd}
vtrip  rbl_t  0 {vdd}
xtrip  rbl_t  vdd vdd q_t vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* read stack held at the trip point, cell holding 1
* ----------------------------------------------------------------------------
vrbl   rbl_s  0 {vdd}
xread  vdd vdd vdd 0 rbl_s vdd 0 bitcell

* ----------------------------------------------------------------------------
* retention stack: VRET header into the array in sleep
* ----------------------------------------------------------------------------
vvret  vret   0 {vret}
vvddm  vddm   0 {vdd}
xhead  vdd ready vdda vdd vddm vret 0 header
xarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdda 0 array

* thermal voltage at the run's temperature
bphit  phit   0 v=8.617333e-5*(temper+273.15)
rphit  phit   0 1meg

.control
set num_threads=1
dc vtrip 0 1.4 0.002
let half = 0.5*v(vdd)[0]
meas dc trip when v(xtrip.rbln)=half cross=1
set tripval = $&trip
alter vrbl dc = $tripval
op
let pt      = v(phit)
let vds_acc = v(rbl_s) - v(xread.rdn)
let vds_drv = v(xread.rdn)
let sat_acc = @m.xread.xmra.msky130_fd_pr__nfet_01v8[vdsat]
let sat_drv = @m.xread.xmrd.msky130_fd_pr__nfet_01v8[vdsat]
let access_margin_phit = (vds_acc - sat_acc)/pt
let driver_margin_phit = (vds_drv - sat_drv)/pt
let min_margin_phit = min(access_margin_phit, driver_margin_phit)
let min_margin_mv = min(vds_acc - sat_acc, vds_drv - sat_drv)*1000
let retention_drop_phit = (v(vret) - v(vdda))/pt
let trip_v = $tripval
echo "trip_v = $&trip_v"
echo "access_margin_phit = $&access_margin_phit"
echo "driver_margin_phit = $&driver_margin_phit"
echo "min_margin_phit = $&min_margin_phit"
echo "min_margin_mv = $&min_margin_mv"
echo "retention_drop_phit = $&retention_drop_phit"
.endc

.end
