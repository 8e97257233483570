* ============================================================================
* read_stack.sp : ID-VGS sweeps of the read-stack and replica nfets
* ============================================================================

.include corner.spice

.param wread = 0.84
.param lread = 0.30
.param vsbup = 0.10
.param vdslo = 0.05

* ---------------------------------------------------------------------------
* Gate sweep and bias
* ---------------------------------------------------------------------------
vg     g      0     0
vtemp  tc     0     {tempc}
vsrc   s      0     {vsbup}
egup   gu     s     g  0  1

* ---------------------------------------------------------------------------
* Lower device, VSB 0
* ---------------------------------------------------------------------------
vlolo  dlolo  0     {vdslo}
vlohi  dlohi  0     {vdd}
xlolo  dlolo  g  0  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}
xlohi  dlohi  g  0  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}

* ---------------------------------------------------------------------------
* Upper device, source raised by vsbup
* ---------------------------------------------------------------------------
vuplo  duplo  s     {vdslo}
vuphi  duphi  s     {vdd-vsbup}
xuplo  duplo  gu s  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}
xuphi  duphi  gu s  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}

* ---------------------------------------------------------------------------
* Replica stack, lower gate at VDD, upper gate swept
* ---------------------------------------------------------------------------
vgq    q      0     {vdd}
vrplo  drplo  0     {vdslo}
vrphi  drphi  0     {vdd}
xrplou drplo  g  mlo  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}
xrplod mlo    q  0    0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}
xrphiu drphi  g  mhi  0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}
xrphid mhi    q  0    0  sky130_fd_pr__nfet_01v8 W={wread} L={lread} nf=1
+ ad={wread*0.29} as={wread*0.29} pd={2*(wread+0.29)} ps={2*(wread+0.29)}

.dc vg 0 {vdd} 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* lower device
let vgs    = v(g)
let vsb    = 0*v(g)
let vds_lo = v(dlolo)
let id_lo  = -i(vlolo)
let vds_hi = v(dlohi)
let id_hi  = -i(vlohi)
let temp   = v(tc)
let w_um   = 0*v(g) + 1e6*@m.xlolo.msky130_fd_pr__nfet_01v8[w]
let l_um   = 0*v(g) + 1e6*@m.xlolo.msky130_fd_pr__nfet_01v8[l]
wrdata read_lower.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um

* upper device
let vsb    = v(s)
let vds_lo = v(duplo) - v(s)
let id_lo  = -i(vuplo)
let vds_hi = v(duphi) - v(s)
let id_hi  = -i(vuphi)
wrdata read_upper.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um

* replica stack, gate to ground
let vsb    = 0*v(g)
let vds_lo = v(drplo)
let id_lo  = -i(vrplo)
let vds_hi = v(drphi)
let id_hi  = -i(vrphi)
let l_um   = 2*l_um
wrdata replica_stack.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um
.endc

.end
