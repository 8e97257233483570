* ============================================================================
* charge.sp : device charge on RBL and RBLR over a falling ramp
* ============================================================================

* One source ramps every bitline from VDD to 0 in 2 ns, about the slope of a
* read. The DC sweep ahead of the ramp gives each group's static current
* (keeper, leakage), which the runner takes out of the ramp current, so only
* the charge of the devices is left. The trim is measured alone at every code
* on bitlines of its own, with its TRIM inputs held by the supplies, because
* RBLR at code n differs from RBLR at code 0 by the trim's own charge alone.

.include {{header}}
.include {{netlist}}
.include {{cell_devices}}

vvdd      vdd   0  {vdd}
vramp     rmp   0  dc {vdd} pwl(0 {vdd} 0.5n {vdd} 2.5n 0)

vi_col    rmp   bl_col   0
vi_rep    rmp   bl_rep   0
vi_trim0  rmp   bl_trim0 0
vi_trim1  rmp   bl_trim1 0
vi_trim2  rmp   bl_trim2 0
vi_trim3  rmp   bl_trim3 0
vi_trim4  rmp   bl_trim4 0
vi_trim5  rmp   bl_trim5 0
vi_trim6  rmp   bl_trim6 0
vi_trim7  rmp   bl_trim7 0

* ----------------------------------------------------------------------------
* Data column: 16 cells off, row 0 holding 1, and the stage in the read
* ----------------------------------------------------------------------------
xcol0     vdd 0 vdd 0   bl_col vdd 0 bitcell_devices
xcol1     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol2     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol3     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol4     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol5     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol6     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol7     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol8     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol9     vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol10    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol11    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol12    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol13    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol14    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xcol15    vdd 0 0   vdd bl_col vdd 0 bitcell_devices
xscol     bl_col vdd 0 q_col vdd 0 rbl_sense

* ----------------------------------------------------------------------------
* Replica bitline: 64 replica and 8 dummy-row cells off, the stage, code 0
* ----------------------------------------------------------------------------
xrep0     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep1     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep2     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep3     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep4     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep5     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep6     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep7     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep8     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep9     vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep10    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep11    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep12    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep13    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep14    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep15    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep16    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep17    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep18    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep19    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep20    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep21    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep22    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep23    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep24    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep25    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep26    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep27    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep28    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep29    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep30    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep31    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep32    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep33    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep34    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep35    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep36    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep37    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep38    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep39    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep40    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep41    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep42    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep43    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep44    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep45    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep46    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep47    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep48    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep49    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep50    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep51    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep52    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep53    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep54    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep55    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep56    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep57    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep58    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep59    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep60    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep61    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep62    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep63    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep64    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep65    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep66    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep67    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep68    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep69    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep70    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xrep71    vdd 0 vdd 0   bl_rep vdd 0 bitcell_devices
xsrep     bl_rep vdd vdd det vdd 0 rbl_sense
xtrep     bl_rep 0 0 0 vdd 0 timer_trim

* ----------------------------------------------------------------------------
* Trim alone at codes 0 to 7, TRIM[2:0]
* ----------------------------------------------------------------------------
xtrim0    bl_trim0 0 0 0 vdd 0 timer_trim
xtrim1    bl_trim1 0 0 vdd vdd 0 timer_trim
xtrim2    bl_trim2 0 vdd 0 vdd 0 timer_trim
xtrim3    bl_trim3 0 vdd vdd vdd 0 timer_trim
xtrim4    bl_trim4 vdd 0 0 vdd 0 timer_trim
xtrim5    bl_trim5 vdd 0 vdd vdd 0 timer_trim
xtrim6    bl_trim6 vdd vdd 0 vdd 0 timer_trim
xtrim7    bl_trim7 vdd vdd vdd vdd 0 timer_trim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vi_col) i(vi_rep) i(vi_trim0) i(vi_trim1) i(vi_trim2) i(vi_trim3) i(vi_trim4) i(vi_trim5) i(vi_trim6) i(vi_trim7)
dc vramp 0 {{vdd_stop}} 0.01
wrdata {{out}}/charge_dc.txt i(vi_col) i(vi_rep) i(vi_trim0) i(vi_trim1) i(vi_trim2) i(vi_trim3) i(vi_trim4) i(vi_trim5) i(vi_trim6) i(vi_trim7)
save v(rmp) i(vi_col) i(vi_rep) i(vi_trim0) i(vi_trim1) i(vi_trim2) i(vi_trim3) i(vi_trim4) i(vi_trim5) i(vi_trim6) i(vi_trim7)
tran 5p 2.7n
wrdata {{out}}/charge_ramp.txt v(rmp) i(vi_col) i(vi_rep) i(vi_trim0) i(vi_trim1) i(vi_trim2) i(vi_trim3) i(vi_trim4) i(vi_trim5) i(vi_trim6) i(vi_trim7)
echo "charge = done"
.endc

.end
