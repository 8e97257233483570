* ============================================================================
* power.sp : power-up and power-down in the stated supply order
* ============================================================================

* VDD and VDDM rise first, VRET 100 ns later; VRET falls first at power-down,
* VDD and VDDM 100 ns after it. Every node starts at 0 V.
.include ../spice/resumeram.spice

.param tramp = 20n

vvdd   vdd    0 pwl(0 0 10n 0 {10n+tramp} {vdd} 400n {vdd} {400n+tramp} 0)
vvddm  vddm   0 pwl(0 0 10n 0 {10n+tramp} {vdd} 400n {vdd} {400n+tramp} 0)
vvret  vret   0 pwl(0 0 110n 0 {110n+tramp} {vret} 300n {vret} {300n+tramp} 0)
vbench vbench 0 pwl(0 0 10n 0 {10n+tramp} {vdd} 400n {vdd} {400n+tramp} 0)

* inputs held low through kit buffers on the bench supply
xbuf_lo  vzero 0 0 vbench vbench lo  sky130_fd_sc_hd__buf_2
vzero    vzero 0 0

xmacro lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ lo lo lo lo ready vdd vddm vret 0 resumeram

.save v(vdd) v(vddm) v(vret) v(xmacro.vdda) v(ready) i(vvret) i(vvddm) i(vvdd)

.tran 1n 520n uic

.control
set num_threads=1
run

* junctions at VDDA: the VDD header's drain into its well on VDDM, and the
* VRET header's source on VRET into its well on VDDA
let bias_vdd_header  = v(xmacro.vdda) - v(vddm)
let bias_vret_header = v(vret) - v(xmacro.vdda)
meas tran fwd_vdd_header  max bias_vdd_header
meas tran fwd_vret_header max bias_vret_header
meas tran i_vret_up avg i(vvret) from=250n to=295n
meas tran vdda_up   avg v(xmacro.vdda) from=250n to=295n
let i_vret_settled_na = -1e9*i_vret_up
let fwd_vdd_header_mv = 1e3*fwd_vdd_header
let fwd_vret_header_mv = 1e3*fwd_vret_header
let fwd_max_mv = fwd_vdd_header_mv
if fwd_vret_header_mv > fwd_max_mv
  let fwd_max_mv = fwd_vret_header_mv
end
echo "i_vret_settled_na = $&i_vret_settled_na"
echo "vdda_settled = $&vdda_up"
echo "fwd_vdd_header_mv = $&fwd_vdd_header_mv"
echo "fwd_vret_header_mv = $&fwd_vret_header_mv"
echo "fwd_max_mv = $&fwd_max_mv"
.endc

.end
