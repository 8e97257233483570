* ============================================================================
* sae_chain.sp : spread of the replica stage to SAE delay
* ============================================================================

* The timer's SAE section copied 16 times, each copy its own instances, so each
* draws its own mismatch sample: the replica stage (PREB and SAE tied high), the
* NAND and driver that make SAE, and the SAE latch and NOR that load SAE and
* end the pulse inside the timer. SAE of each copy drives a capacitor equal to
* the 16 sense stages and wire of the macro, the charge that the path deck
* measured on nominal devices. One source ramps every replica input from VDD
* at the slope that RBLR has at the trip in the path deck, so the stages are
* measured alone on a common input.
.option seed={{seed}}
.include {{header}}
.param MC_MM_SWITCH=1
.include {{netlist}}

vvdd      vdd   0  {vdd}
vramp     rmp   0  pwl(0 {vdd} 0.5n {vdd} {{t_ramp_end}} 0)

xrep0    rmp vdd vdd det0 vdd 0 rbl_sense
xnand0   det0 open0 saeb0 vdd 0 timer_nand2f
xdrv0    saeb0 sae0 vdd 0 timer_drv
xdone0   det0 sae0 open0 vdd 0 timer_latch
xrdone0  sae0 open0 rdone0 vdd 0 timer_nor2
csae0    sae0 0 {{c_sae_load}}

xrep1    rmp vdd vdd det1 vdd 0 rbl_sense
xnand1   det1 open1 saeb1 vdd 0 timer_nand2f
xdrv1    saeb1 sae1 vdd 0 timer_drv
xdone1   det1 sae1 open1 vdd 0 timer_latch
xrdone1  sae1 open1 rdone1 vdd 0 timer_nor2
csae1    sae1 0 {{c_sae_load}}

xrep2    rmp vdd vdd det2 vdd 0 rbl_sense
xnand2   det2 open2 saeb2 vdd 0 timer_nand2f
xdrv2    saeb2 sae2 vdd 0 timer_drv
xdone2   det2 sae2 open2 vdd 0 timer_latch
xrdone2  sae2 open2 rdone2 vdd 0 timer_nor2
csae2    sae2 0 {{c_sae_load}}

xrep3    rmp vdd vdd det3 vdd 0 rbl_sense
xnand3   det3 open3 saeb3 vdd 0 timer_nand2f
xdrv3    saeb3 sae3 vdd 0 timer_drv
xdone3   det3 sae3 open3 vdd 0 timer_latch
xrdone3  sae3 open3 rdone3 vdd 0 timer_nor2
csae3    sae3 0 {{c_sae_load}}

xrep4    rmp vdd vdd det4 vdd 0 rbl_sense
xnand4   det4 open4 saeb4 vdd 0 timer_nand2f
xdrv4    saeb4 sae4 vdd 0 timer_drv
xdone4   det4 sae4 open4 vdd 0 timer_latch
xrdone4  sae4 open4 rdone4 vdd 0 timer_nor2
csae4    sae4 0 {{c_sae_load}}

xrep5    rmp vdd vdd det5 vdd 0 rbl_sense
xnand5   det5 open5 saeb5 vdd 0 timer_nand2f
xdrv5    saeb5 sae5 vdd 0 timer_drv
xdone5   det5 sae5 open5 vdd 0 timer_latch
xrdone5  sae5 open5 rdone5 vdd 0 timer_nor2
csae5    sae5 0 {{c_sae_load}}

xrep6    rmp vdd vdd det6 vdd 0 rbl_sense
xnand6   det6 open6 saeb6 vdd 0 timer_nand2f
xdrv6    saeb6 sae6 vdd 0 timer_drv
xdone6   det6 sae6 open6 vdd 0 timer_latch
xrdone6  sae6 open6 rdone6 vdd 0 timer_nor2
csae6    sae6 0 {{c_sae_load}}

xrep7    rmp vdd vdd det7 vdd 0 rbl_sense
xnand7   det7 open7 saeb7 vdd 0 timer_nand2f
xdrv7    saeb7 sae7 vdd 0 timer_drv
xdone7   det7 sae7 open7 vdd 0 timer_latch
xrdone7  sae7 open7 rdone7 vdd 0 timer_nor2
csae7    sae7 0 {{c_sae_load}}

xrep8    rmp vdd vdd det8 vdd 0 rbl_sense
xnand8   det8 open8 saeb8 vdd 0 timer_nand2f
xdrv8    saeb8 sae8 vdd 0 timer_drv
xdone8   det8 sae8 open8 vdd 0 timer_latch
xrdone8  sae8 open8 rdone8 vdd 0 timer_nor2
csae8    sae8 0 {{c_sae_load}}

xrep9    rmp vdd vdd det9 vdd 0 rbl_sense
xnand9   det9 open9 saeb9 vdd 0 timer_nand2f
xdrv9    saeb9 sae9 vdd 0 timer_drv
xdone9   det9 sae9 open9 vdd 0 timer_latch
xrdone9  sae9 open9 rdone9 vdd 0 timer_nor2
csae9    sae9 0 {{c_sae_load}}

xrep10   rmp vdd vdd det10 vdd 0 rbl_sense
xnand10  det10 open10 saeb10 vdd 0 timer_nand2f
xdrv10   saeb10 sae10 vdd 0 timer_drv
xdone10  det10 sae10 open10 vdd 0 timer_latch
xrdone10 sae10 open10 rdone10 vdd 0 timer_nor2
csae10   sae10 0 {{c_sae_load}}

xrep11   rmp vdd vdd det11 vdd 0 rbl_sense
xnand11  det11 open11 saeb11 vdd 0 timer_nand2f
xdrv11   saeb11 sae11 vdd 0 timer_drv
xdone11  det11 sae11 open11 vdd 0 timer_latch
xrdone11 sae11 open11 rdone11 vdd 0 timer_nor2
csae11   sae11 0 {{c_sae_load}}

xrep12   rmp vdd vdd det12 vdd 0 rbl_sense
xnand12  det12 open12 saeb12 vdd 0 timer_nand2f
xdrv12   saeb12 sae12 vdd 0 timer_drv
xdone12  det12 sae12 open12 vdd 0 timer_latch
xrdone12 sae12 open12 rdone12 vdd 0 timer_nor2
csae12   sae12 0 {{c_sae_load}}

xrep13   rmp vdd vdd det13 vdd 0 rbl_sense
xnand13  det13 open13 saeb13 vdd 0 timer_nand2f
xdrv13   saeb13 sae13 vdd 0 timer_drv
xdone13  det13 sae13 open13 vdd 0 timer_latch
xrdone13 sae13 open13 rdone13 vdd 0 timer_nor2
csae13   sae13 0 {{c_sae_load}}

xrep14   rmp vdd vdd det14 vdd 0 rbl_sense
xnand14  det14 open14 saeb14 vdd 0 timer_nand2f
xdrv14   saeb14 sae14 vdd 0 timer_drv
xdone14  det14 sae14 open14 vdd 0 timer_latch
xrdone14 sae14 open14 rdone14 vdd 0 timer_nor2
csae14   sae14 0 {{c_sae_load}}

xrep15   rmp vdd vdd det15 vdd 0 rbl_sense
xnand15  det15 open15 saeb15 vdd 0 timer_nand2f
xdrv15   saeb15 sae15 vdd 0 timer_drv
xdone15  det15 sae15 open15 vdd 0 timer_latch
xrdone15 sae15 open15 rdone15 vdd 0 timer_nor2
csae15   sae15 0 {{c_sae_load}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rmp) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12) v(sae13) v(sae14) v(sae15)
tran 10p {{t_stop}}
wrdata {{out}}/sae_chain.txt v(rmp) v(sae0) v(sae1) v(sae2) v(sae3) v(sae4) v(sae5) v(sae6) v(sae7) v(sae8) v(sae9) v(sae10) v(sae11) v(sae12) v(sae13) v(sae14) v(sae15)
echo "sae_chain = done"
.endc

.end
