* ============================================================================
* pfet_header.sp : ID-VGS sweeps of the VDD and VRET header pfets
* ============================================================================

.include corner.spice

.param wvdd  = 128
.param lvdd  = 0.18
.param wret  = 7.6
.param lret  = 0.18
.param wmin  = 10
.param lmin  = 0.15
.param vdslo = 0.05

* ---------------------------------------------------------------------------
* Gate sweep, as |VGS| from each source
* ---------------------------------------------------------------------------
vx     x      0     0
vtemp  tc     0     {tempc}
vsupd  sd     0     {vdd}
vsupr  sr     0     {vret}
bgd    gd     0     v = {vdd}  - v(x)
bgr    gr     0     v = {vret} - v(x)

* ---------------------------------------------------------------------------
* VDD header, source and well on VDDM
* ---------------------------------------------------------------------------
vhdlo  sd     ddlo  {vdslo}
vhdhi  sd     ddhi  {vdd}
xhdlo  ddlo   gd  sd  sd  sky130_fd_pr__pfet_01v8 W={wvdd} L={lvdd} nf=1
+ ad={wvdd*0.29} as={wvdd*0.29} pd={2*(wvdd+0.29)} ps={2*(wvdd+0.29)}
xhdhi  ddhi   gd  sd  sd  sky130_fd_pr__pfet_01v8 W={wvdd} L={lvdd} nf=1
+ ad={wvdd*0.29} as={wvdd*0.29} pd={2*(wvdd+0.29)} ps={2*(wvdd+0.29)}

* ---------------------------------------------------------------------------
* VRET header in sleep, source on VRET, well on VDDA (at VRET less the drop)
* ---------------------------------------------------------------------------
vhrlo  sr     drlo  {vdslo}
vhrhi  sr     drhi  {vret}
xhrlo  drlo   gr  sr  sr  sky130_fd_pr__pfet_01v8 W={wret} L={lret} nf=1
+ ad={wret*0.29} as={wret*0.29} pd={2*(wret+0.29)} ps={2*(wret+0.29)}
xhrhi  drhi   gr  sr  sr  sky130_fd_pr__pfet_01v8 W={wret} L={lret} nf=1
+ ad={wret*0.29} as={wret*0.29} pd={2*(wret+0.29)} ps={2*(wret+0.29)}

* ---------------------------------------------------------------------------
* Minimum-length pfet, for the choice of header L
* ---------------------------------------------------------------------------
vhmlo  sd     dmlo  {vdslo}
vhmhi  sd     dmhi  {vdd}
xhmlo  dmlo   gd  sd  sd  sky130_fd_pr__pfet_01v8 W={wmin} L={lmin} nf=1
+ ad={wmin*0.29} as={wmin*0.29} pd={2*(wmin+0.29)} ps={2*(wmin+0.29)}
xhmhi  dmhi   gd  sd  sd  sky130_fd_pr__pfet_01v8 W={wmin} L={lmin} nf=1
+ ad={wmin*0.29} as={wmin*0.29} pd={2*(wmin+0.29)} ps={2*(wmin+0.29)}

.dc vx 0 {vdd} 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run

* VDD header
let vgs    = v(x)
let vsb    = 0*v(x)
let vds_lo = v(sd) - v(ddlo)
let id_lo  = -i(vhdlo)
let vds_hi = v(sd) - v(ddhi)
let id_hi  = -i(vhdhi)
let temp   = v(tc)
let w_um   = 0*v(x) + 1e6*@m.xhdlo.msky130_fd_pr__pfet_01v8[w]
let l_um   = 0*v(x) + 1e6*@m.xhdlo.msky130_fd_pr__pfet_01v8[l]
wrdata header_vdd.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um

* VRET header
let vds_lo = v(sr) - v(drlo)
let id_lo  = -i(vhrlo)
let vds_hi = v(sr) - v(drhi)
let id_hi  = -i(vhrhi)
let w_um   = 0*v(x) + 1e6*@m.xhrlo.msky130_fd_pr__pfet_01v8[w]
let l_um   = 0*v(x) + 1e6*@m.xhrlo.msky130_fd_pr__pfet_01v8[l]
wrdata header_vret.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um

* minimum-length pfet
let vds_lo = v(sd) - v(dmlo)
let id_lo  = -i(vhmlo)
let vds_hi = v(sd) - v(dmhi)
let id_hi  = -i(vhmhi)
let w_um   = 0*v(x) + 1e6*@m.xhmlo.msky130_fd_pr__pfet_01v8[w]
let l_um   = 0*v(x) + 1e6*@m.xhmlo.msky130_fd_pr__pfet_01v8[l]
wrdata pfet_lmin.txt vgs vsb vds_lo id_lo vds_hi id_hi temp w_um l_um
.endc

.end
