* ============================================================================
* write_driver.sp : write, idle and sleep levels of one column at fs
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vss     vss     0   0
vdda    vdda    0   {vdd}
vbench  vbench  0   {vdd}
vpar    pv      0   {vdd}

* ----------------------------------------------------------------------------
* Stimulus through kit buffers
* ----------------------------------------------------------------------------
* Write 1 at the 5 ns edge, write 0 at the 25 ns edge, idle, then sleep from
* 45 ns. WEN opens 3 ns after each edge, as after DEC_DONE, and WWL sits
* inside WEN.
vclk    clk_s   0   pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vd      d_s     0   pwl(0 {vdd} 17n {vdd} 17.1n 0)
vwen    wen_s   0   pwl(0 0 8n 0 8.1n {vdd} 14n {vdd} 14.1n 0 28n 0 28.1n {vdd} 34n {vdd} 34.1n 0)
vwwl    wwl_s   0   pwl(0 0 9n 0 9.1n {vdd} 13n {vdd} 13.1n 0 29n 0 29.1n {vdd} 33n {vdd} 33.1n 0)
vsleep  sleep_s 0   pwl(0 0 45n 0 45.1n {vdd})

xbclk   clk_s   0 0 vbench vbench clk   sky130_fd_sc_hd__buf_2
xbd     d_s     0 0 vbench vbench d     sky130_fd_sc_hd__buf_2
xbwen   wen_s   0 0 vbench vbench wen   sky130_fd_sc_hd__buf_2
xbwwl   wwl_s   0 0 vbench vbench wwl   sky130_fd_sc_hd__buf_2
xbsleep sleep_s 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Write driver and its column
* ----------------------------------------------------------------------------
xwd  clk d wen sleep wbl wblb vdd vss write_driver

* One cell is written, the other 15 load each bitline with an off access
* drain (0.6/0.15), and each line carries 15 fF of wire.
xcell wwl vss wbl wblb rbl vdda vss bitcell
crbl  rbl  0 10f
xjl   wbl  vss vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15
xjr   wblb vss vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=15
cwl   wbl  0 15f
cwr   wblb 0 15f

* ----------------------------------------------------------------------------
* Register and cell states
* ----------------------------------------------------------------------------
.ic v(xwd.dq)=0 v(xwd.dqb)={vdd} v(xwd.xdata.m)={vdd} v(xwd.xdata.mb)=0
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 50p 64n

.control
set num_threads=1
run
let vh   = 0.5*v(pv)[0]
let vlo  = 0.1*v(pv)[0]
let fail = 0

* bitline fall after WEN, WBLB in the first write and WBL in the second
let tx = -1
meas tran tx when v(wen)=$&vh rise=1
let twen1 = tx
let tx = -1
meas tran tx when v(wen)=$&vh rise=2
let twen2 = tx
let tx = -1
meas tran tx when v(wblb)=$&vlo fall=1
let tlow1 = tx
let tx = -1
meas tran tx when v(wbl)=$&vlo fall=1
let tlow2 = tx
if tlow1 < twen1
  let fail = fail + 1
end
if tlow2 < twen2
  let fail = fail + 1
end
let fall1 = tlow1 - twen1
let fall2 = tlow2 - twen2
let bitline_fall_ns = 1e9*fall1
if fall2 > fall1
  let bitline_fall_ns = 1e9*fall2
end

* high side held during each write
meas tran hi1 min v(wbl)  from=10n to=13n
meas tran hi2 min v(wblb) from=30n to=33n
let write_high_min_v = hi1
if hi2 < hi1
  let write_high_min_v = hi2
end

* cell written 1 then 0
let tx = -1
meas tran tx when v(wwl)=$&vh rise=1
let twwl1 = tx
let tx = -1
meas tran tx when v(xcell.q)=$&vh rise=1
let tq1 = tx
let tx = -1
meas tran tx when v(wwl)=$&vh rise=2
let twwl2 = tx
let tx = -1
meas tran tx when v(xcell.q)=$&vh fall=1
let tq2 = tx
if tq1 < twwl1
  let fail = fail + 1
end
if tq2 < twwl2
  let fail = fail + 1
end
let flip1 = tq1 - twwl1
let flip2 = tq2 - twwl2
let cell_flip_ns = 1e9*flip1
if flip2 > flip1
  let cell_flip_ns = 1e9*flip2
end
meas tran q1 find v(xcell.q) at=22n
meas tran q2 find v(xcell.q) at=42n
let errors = 0
if q1 < 0.9*v(pv)[0]
  let errors = errors + 1
end
if q2 > 0.1*v(pv)[0]
  let errors = errors + 1
end

* idle and sleep levels, sleep current
meas tran idl min v(wbl)  from=40n to=44n
meas tran idr min v(wblb) from=40n to=44n
let idle_min_v = idl
if idr < idl
  let idle_min_v = idr
end
meas tran sll max v(wbl)  from=52n to=64n
meas tran slr max v(wblb) from=52n to=64n
let sleep_max_mv = 1000*sll
if slr > sll
  let sleep_max_mv = 1000*slr
end
* CLK keeps running in sleep, so the current window sits between its edges.
meas tran isl avg i(vdd) from=58n to=64n
let i_sleep_na = -1e9*isl

* figures
let measure_failures = fail
echo "bitline_fall_ns = $&bitline_fall_ns"
echo "write_high_min_v = $&write_high_min_v"
echo "cell_flip_ns = $&cell_flip_ns"
echo "errors = $&errors"
echo "idle_min_v = $&idle_min_v"
echo "sleep_max_mv = $&sleep_max_mv"
echo "i_sleep_na = $&i_sleep_na"
echo "measure_failures = $&measure_failures"
.endc

.end
