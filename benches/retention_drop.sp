* ============================================================================
* retention_drop.sp : VRET header drop into the array in sleep
* ============================================================================

vvdd   vdd    0 {vdd}
* ----------------------------------------------------------------------------
* retention stack: VRET header into the array in sleep
* ----------------------------------------------------------------------------
vvret  vret   0 {vret}
vvddm  vddm   0 {vdd}
xhead  vdd ready sleepi vdda vdd vddm vret 0 header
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
op
let retention_drop_phit = (v(vret) - v(vdda))/v(phit)
let retention_drop_mv = 1000*(v(vret) - v(vdda))
let i_vret_na = -1e9*i(vvret)
echo "i_vret_na = $&i_vret_na"
echo "retention_drop_phit = $&retention_drop_phit"
echo "retention_drop_mv = $&retention_drop_mv"
.endc

.end
