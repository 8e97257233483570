* ============================================================================
* header.sp : sleep entry, wake, READY and retention of the header
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vvdd   vdd    0     {vdd}
vvddm  vddm   0     {vdd}
vvret  vret   0     {vret}
vvss   vss    0     0
vbuf   vbuf   0     {vdd}
vpar   pv     0     {vdd}
vrpar  rv     0     {vret}

* ---------------------------------------------------------------------------
* SLEEP through a kit buffer: rise at 5 ns, fall at 3005 ns
* ---------------------------------------------------------------------------
vsl    slin   0     pwl(0 0 5n 0 5.1n {vdd} 3005n {vdd} 3005.1n 0)
xbuf   slin   0  0  vbuf  vbuf  sleep  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Header and VDDA load: 272 cells as 2 pF and an off pfet whose leakage
* tracks corner and temperature, sized for about 300 nA at ff 70 C, 0.7 V
* ---------------------------------------------------------------------------
xdut   sleep  ready  sleepi vdda  vdd  vddm  vret  vss  header
csleepi sleepi 0    75f
cvdda  vdda   0     2p
vleak  vdda   lk    0
xleak  0      lk lk lk sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20
+ ad=58 as=58 pd=411.6 ps=411.6
cready ready  0     10f

.ic v(vdda)=1.1

.tran 2n 3060n

.control
set num_threads=1
save v(sleep) v(ready) v(vdda) v(xdut.gd) v(xdut.gr) v(pv) v(rv) i(vvddm) i(vvret) i(vvdd) i(vleak)
run

let vsup   = v(pv)[0]
let vret0  = v(rv)[0]
let vh     = 0.5*vsup
let voff   = 0.9*vsup
let failed = 0

* sleep entry: VDD header gate up, then VRET header gate down
let t_sl_rise = -1
let t_gd_off  = -1
let t_gr_on   = -1
meas tran t_sl_rise when v(sleep)=$&vh rise=1
meas tran t_gd_off  when v(xdut.gd)=$&voff rise=1
meas tran t_gr_on   when v(xdut.gr)=$&voff fall=1
if t_sl_rise < 0 | t_gd_off < 0 | t_gr_on < 0
  echo "sleep entry measure failed"
  let failed = failed + 1
end
let break_before_make_sleep_ns = 1e9*(t_gr_on - t_gd_off)

* settled sleep: VDDA, drop, supply currents
meas tran vdda_sleep      avg v(vdda)     from=2900n to=3000n
meas tran i_vddm_avg      avg i(vvddm)    from=2900n to=3000n
meas tran i_vdd_avg       avg i(vvdd)     from=2900n to=3000n
meas tran i_leak_avg      avg i(vleak)    from=2900n to=3000n
let i_array_sleep_na = 1e9*i_leak_avg
let vret_drop_mv   = 1e3*(vret0 - vdda_sleep)
let i_vddm_sleep_na = -1e9*i_vddm_avg
let i_vddm_sleep_abs_na = abs(i_vddm_sleep_na)
let i_vdd_sleep_na  = -1e9*i_vdd_avg

* wake: VRET header gate up, then VDD header gate down, READY after
let t_sl_fall = -1
let t_gr_off  = -1
let t_gd_on   = -1
let t_ready   = -1
meas tran t_sl_fall when v(sleep)=$&vh fall=1
meas tran t_gr_off  when v(xdut.gr)=$&voff rise=1
meas tran t_gd_on   when v(xdut.gd)=$&voff fall=1 td=$&t_sl_fall
meas tran t_ready   when v(ready)=$&vh rise=1 td=$&t_sl_fall
if t_sl_fall < 0 | t_gr_off < 0 | t_gd_on < 0 | t_ready < 0
  echo "wake measure failed"
  let failed = failed + 1
end
let break_before_make_wake_ns = 1e9*(t_gd_on - t_gr_off)
let t_ready_ns = 1e9*(t_ready - t_sl_fall)
meas tran vdda_at_ready find v(vdda) at=$&t_ready
let vdda_at_ready_ratio = vdda_at_ready/vsup

* margin of READY over the VDDA ramp to 0.9 VDD
let v90 = 0.9*vsup
let t_vdda90 = -1
meas tran t_vdda90 when v(vdda)=$&v90 rise=1 td=$&t_sl_fall
if t_vdda90 < 0
  echo "VDDA ramp measure failed"
  let failed = failed + 1
end
let ready_margin_ns = 1e9*(t_ready - t_vdda90)

* READY low all through sleep
meas tran ready_max_sleep max v(ready) from=50n to=3000n
meas tran vdda_active     avg v(vdda)  from=3040n to=3060n
meas tran i_vret_active   avg i(vvret) from=3040n to=3060n
let vret_active_na = -1e9*i_vret_active
let vret_active_abs_na = abs(vret_active_na)

echo "t_ready_ns = $&t_ready_ns"
echo "vdda_sleep = $&vdda_sleep"
echo "break_before_make_sleep_ns = $&break_before_make_sleep_ns"
echo "break_before_make_wake_ns = $&break_before_make_wake_ns"
echo "i_vddm_sleep_na = $&i_vddm_sleep_na"
echo "i_vddm_sleep_abs_na = $&i_vddm_sleep_abs_na"
echo "vret_drop_mv = $&vret_drop_mv"
echo "i_array_sleep_na = $&i_array_sleep_na"
echo "vdda_at_ready = $&vdda_at_ready"
echo "vdda_at_ready_ratio = $&vdda_at_ready_ratio"
echo "ready_margin_ns = $&ready_margin_ns"
echo "ready_max_sleep = $&ready_max_sleep"
echo "i_vdd_sleep_na = $&i_vdd_sleep_na"
echo "vret_active_na = $&vret_active_na"
echo "vret_active_abs_na = $&vret_active_abs_na"
echo "vdda_active = $&vdda_active"
echo "measure_failures = $&failed"
.endc

.end
