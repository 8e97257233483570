v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer.sch : self-timer, replica sensing and trim} -400 -700 0 0 0.4 0.4 {}
T {Every enable comes from flops clocked by CLK and DEC_DONE, so SLEEP falling in a clock-high phase starts nothing.} -400 -650 0 0 0.2 0.2 {}
T {SAE is a pulse. The reset path from det_d1 is two gates longer than the SAE path, so wordlines and precharge are released after SAE has fallen.} -400 -630 0 0 0.2 0.2 {}
T {control registers, each on its pin, so a slow CLK edge still finds settled data} 0 -480 0 0 0.3 0.3 {}
C {timer_dffr.sym} 0 -400 0 0 {name=xce}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l1 lab=CE}
C {devices/lab_pin.sym} -60 -380 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -60 -360 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l4 lab=ce_q}
C {devices/lab_pin.sym} 60 -380 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l6 lab=VSS}
C {timer_dffr.sym} 0 -100 0 0 {name=xsleep}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l7 lab=SLEEP}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l8 lab=CLK}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l10 lab=sleep_q}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l12 lab=VSS}
C {timer_inv.sym} 300 -100 0 0 {name=xsleepb}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l13 lab=sleep_q}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l14 lab=sleep_qb}
C {devices/lab_pin.sym} 360 -80 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l16 lab=VSS}
C {timer_nand2.sym} 300 -400 0 0 {name=xvalidb}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l17 lab=ce_q}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l18 lab=sleep_qb}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l19 lab=valid_b}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 360 -360 0 1 {name=l21 lab=VSS}
C {timer_inv.sym} 450 -400 0 0 {name=xvalid}
C {devices/lab_pin.sym} 390 -400 0 0 {name=l22 lab=valid_b}
C {devices/lab_pin.sym} 510 -400 0 1 {name=l23 lab=valid}
C {devices/lab_pin.sym} 510 -380 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 510 -360 0 1 {name=l25 lab=VSS}
C {timer_dffr.sym} 600 -250 0 0 {name=xwe}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l26 lab=WE}
C {devices/lab_pin.sym} 540 -230 0 0 {name=l27 lab=CLK}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l29 lab=we_q}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l31 lab=VSS}
C {timer_inv.sym} 800 -250 0 0 {name=xweb}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l32 lab=we_q}
C {devices/lab_pin.sym} 860 -250 0 1 {name=l33 lab=we_qb}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 860 -210 0 1 {name=l35 lab=VSS}
T {launch from DEC_DONE, held until READY} 1000 -480 0 0 0.3 0.3 {}
C {timer_dffr.sym} 1000 -400 0 0 {name=xgo}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l36 lab=valid}
C {devices/lab_pin.sym} 940 -380 0 0 {name=l37 lab=DEC_DONE}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l38 lab=done}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=l39 lab=go}
C {devices/lab_pin.sym} 1060 -380 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1060 -360 0 1 {name=l41 lab=VSS}
C {timer_nand3.sym} 1300 -400 0 0 {name=xreadb}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l42 lab=go}
C {devices/lab_pin.sym} 1240 -380 0 0 {name=l43 lab=READY}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l44 lab=we_qb}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l45 lab=read_b}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1360 -360 0 1 {name=l47 lab=VSS}
C {timer_inv.sym} 1500 -400 0 0 {name=xread}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l48 lab=read_b}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l49 lab=read}
C {devices/lab_pin.sym} 1560 -380 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1560 -360 0 1 {name=l51 lab=VSS}
C {timer_nand3.sym} 1300 -150 0 0 {name=xwriteb}
C {devices/lab_pin.sym} 1240 -150 0 0 {name=l52 lab=go}
C {devices/lab_pin.sym} 1240 -130 0 0 {name=l53 lab=READY}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l54 lab=we_q}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l55 lab=write_b}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1360 -110 0 1 {name=l57 lab=VSS}
C {timer_inv.sym} 1500 -150 0 0 {name=xwrite}
C {devices/lab_pin.sym} 1440 -150 0 0 {name=l58 lab=write_b}
C {devices/lab_pin.sym} 1560 -150 0 1 {name=l59 lab=write}
C {devices/lab_pin.sym} 1560 -130 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1560 -110 0 1 {name=l61 lab=VSS}
T {enable drivers} 1800 -480 0 0 0.3 0.3 {}
C {timer_drv.sym} 1800 -400 0 0 {name=xrwlen}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l62 lab=read_b}
C {devices/lab_pin.sym} 1860 -400 0 1 {name=l63 lab=RWL_EN}
C {devices/lab_pin.sym} 1860 -380 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1860 -360 0 1 {name=l65 lab=VSS}
C {timer_drv.sym} 1800 -250 0 0 {name=xpreb}
C {devices/lab_pin.sym} 1740 -250 0 0 {name=l66 lab=read_b}
C {devices/lab_pin.sym} 1860 -250 0 1 {name=l67 lab=PREB}
C {devices/lab_pin.sym} 1860 -230 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1860 -210 0 1 {name=l69 lab=VSS}
C {timer_drv.sym} 1800 -100 0 0 {name=xwen}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l70 lab=write_b}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l71 lab=WEN}
C {devices/lab_pin.sym} 1860 -80 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1860 -60 0 1 {name=l73 lab=VSS}
T {replica column sensing, a data column copy} 0 120 0 0 0.3 0.3 {}
C {rbl_sense.sym} 0 200 0 0 {name=xreplica}
C {devices/lab_pin.sym} -80 140 0 0 {name=l74 lab=RBLR}
C {devices/lab_pin.sym} -80 180 0 0 {name=l75 lab=PREB}
C {devices/lab_pin.sym} -80 220 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 80 140 0 1 {name=l77 lab=det}
C {devices/lab_pin.sym} 80 180 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 80 220 0 1 {name=l79 lab=VSS}
T {trim load on RBLR} 400 120 0 0 0.3 0.3 {}
C {timer_trim.sym} 400 200 0 0 {name=xtrim}
C {devices/lab_pin.sym} 340 200 0 0 {name=l80 lab=RBLR}
C {devices/lab_pin.sym} 340 220 0 0 {name=l81 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 460 200 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 460 220 0 1 {name=l83 lab=VSS}
T {sense pulse and read reset} 0 520 0 0 0.3 0.3 {}
C {timer_dly.sym} 0 800 0 0 {name=xdetd[4:0]}
C {devices/lab_pin.sym} -60 800 0 0 {name=l120 lab=det,det_1,det_2,det_3,det_4}
C {devices/lab_pin.sym} 60 800 0 1 {name=l121 lab=det_1,det_2,det_3,det_4,det_x}
C {devices/lab_pin.sym} 60 820 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 60 840 0 1 {name=l123 lab=VSS}
C {timer_nand2.sym} 400 600 0 0 {name=xsaeb}
C {devices/lab_pin.sym} 340 600 0 0 {name=l124 lab=det}
C {devices/lab_pin.sym} 340 620 0 0 {name=l125 lab=det_x}
C {devices/lab_pin.sym} 460 600 0 1 {name=l126 lab=sae_b}
C {devices/lab_pin.sym} 460 620 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 460 640 0 1 {name=l128 lab=VSS}
C {timer_drv.sym} 600 600 0 0 {name=xsae}
C {devices/lab_pin.sym} 540 600 0 0 {name=l129 lab=sae_b}
C {devices/lab_pin.sym} 660 600 0 1 {name=l130 lab=SAE}
C {devices/lab_pin.sym} 660 620 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 660 640 0 1 {name=l132 lab=VSS}
C {timer_inv.sym} 800 600 0 0 {name=xdetd1}
C {devices/lab_pin.sym} 740 600 0 0 {name=l133 lab=det_x}
C {devices/lab_pin.sym} 860 600 0 1 {name=l134 lab=det_d1}
C {devices/lab_pin.sym} 860 620 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 860 640 0 1 {name=l136 lab=VSS}
C {timer_nand2.sym} 1000 600 0 0 {name=xdoneread}
C {devices/lab_pin.sym} 940 600 0 0 {name=l137 lab=det_d1}
C {devices/lab_pin.sym} 940 620 0 0 {name=l138 lab=read}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l139 lab=done_rb}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l141 lab=VSS}
T {self-timed write pulse} 0 820 0 0 0.3 0.3 {}
C {timer_dly.sym} 0 900 0 0 {name=xwd1[1:0]}
C {devices/lab_pin.sym} -60 900 0 0 {name=l142 lab=write,wd_1}
C {devices/lab_pin.sym} 60 900 0 1 {name=l143 lab=wd_1,wd_t1}
C {devices/lab_pin.sym} 60 920 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 60 940 0 1 {name=l145 lab=VSS}
C {timer_dly.sym} 200 900 0 0 {name=xwd2[3:0]}
C {devices/lab_pin.sym} 140 900 0 0 {name=l146 lab=wd_t1,wd_2,wd_3,wd_4}
C {devices/lab_pin.sym} 260 900 0 1 {name=l147 lab=wd_2,wd_3,wd_4,wd_t2}
C {devices/lab_pin.sym} 260 920 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 260 940 0 1 {name=l149 lab=VSS}
C {timer_dly.sym} 400 900 0 0 {name=xwd3[1:0]}
C {devices/lab_pin.sym} 340 900 0 0 {name=l150 lab=wd_t2,wd_5}
C {devices/lab_pin.sym} 460 900 0 1 {name=l151 lab=wd_5,wd_t3}
C {devices/lab_pin.sym} 460 920 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 460 940 0 1 {name=l153 lab=VSS}
C {timer_inv.sym} 600 900 0 0 {name=xwdb}
C {devices/lab_pin.sym} 540 900 0 0 {name=l154 lab=wd_t1}
C {devices/lab_pin.sym} 660 900 0 1 {name=l155 lab=wd_t1b}
C {devices/lab_pin.sym} 660 920 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 660 940 0 1 {name=l157 lab=VSS}
C {timer_nor2.sym} 800 900 0 0 {name=xwwl}
C {devices/lab_pin.sym} 740 900 0 0 {name=l158 lab=wd_t1b}
C {devices/lab_pin.sym} 740 920 0 0 {name=l159 lab=wd_t2}
C {devices/lab_pin.sym} 860 900 0 1 {name=l160 lab=wwl_i}
C {devices/lab_pin.sym} 860 920 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 860 940 0 1 {name=l162 lab=VSS}
C {timer_buf.sym} 1000 900 0 0 {name=xwwlbuf}
C {devices/lab_pin.sym} 940 900 0 0 {name=l163 lab=wwl_i}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l164 lab=WWL_EN}
C {devices/lab_pin.sym} 1060 920 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l166 lab=VSS}
T {self-reset, a pulse that ends once go has cleared} 1300 820 0 0 0.3 0.3 {}
C {timer_nand2.sym} 1300 900 0 0 {name=xdonewrite}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l167 lab=wd_t3}
C {devices/lab_pin.sym} 1240 920 0 0 {name=l168 lab=write}
C {devices/lab_pin.sym} 1360 900 0 1 {name=l169 lab=done_wb}
C {devices/lab_pin.sym} 1360 920 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 1360 940 0 1 {name=l171 lab=VSS}
C {timer_nand2.sym} 1500 900 0 0 {name=xdone}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l172 lab=done_rb}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l173 lab=done_wb}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l174 lab=done}
C {devices/lab_pin.sym} 1560 920 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1560 940 0 1 {name=l176 lab=VSS}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -600 -560 0 0 {name=p2 lab=CE}
C {devices/ipin.sym} -600 -520 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=TRIM[2:0]}
C {devices/ipin.sym} -600 -440 0 0 {name=p5 lab=SLEEP}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=READY}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=DEC_DONE}
C {devices/opin.sym} -600 -320 0 0 {name=p8 lab=RWL_EN}
C {devices/opin.sym} -600 -280 0 0 {name=p9 lab=WWL_EN}
C {devices/opin.sym} -600 -240 0 0 {name=p10 lab=WEN}
C {devices/opin.sym} -600 -200 0 0 {name=p11 lab=PREB}
C {devices/opin.sym} -600 -160 0 0 {name=p12 lab=SAE}
C {devices/iopin.sym} -600 -120 0 0 {name=p13 lab=RBLR}
C {devices/iopin.sym} -600 -80 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -600 -40 0 0 {name=p15 lab=VSS}
