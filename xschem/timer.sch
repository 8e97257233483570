v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
timer.sch : control registers, launch and self-timing
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=CE}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=TRIM[2:0]}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=SLEEP}
C {devices/ipin.sym} -400 -270 0 0 {name=p6 lab=READY}
C {devices/ipin.sym} -400 -240 0 0 {name=p7 lab=DEC_DONE}
C {devices/opin.sym} -250 -210 0 0 {name=p8 lab=RWL_EN}
C {devices/opin.sym} -250 -180 0 0 {name=p9 lab=WWL_EN}
C {devices/opin.sym} -250 -150 0 0 {name=p10 lab=WEN}
C {devices/opin.sym} -250 -120 0 0 {name=p11 lab=PREB}
C {devices/opin.sym} -250 -90 0 0 {name=p12 lab=SAE}
C {devices/opin.sym} -250 -75 0 0 {name=p16 lab=WCLK}
C {devices/iopin.sym} -250 -60 0 0 {name=p13 lab=RBLR}
C {devices/iopin.sym} -250 -30 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -250 0 0 0 {name=p15 lab=VSS}
T {The launch is a reset-dominant latch set by DEC_DONE and the registered operation. The self-reset clears} -400 -660 0 0 0.2 0.2 {}
T {the latch and the CE register together, so an operation launches once. SLEEP clears both at once.} -400 -640 0 0 0.2 0.2 {}
T {READY gates the latch output, so an operation taken before READY keeps its set state and starts at READY.} -400 -620 0 0 0.2 0.2 {}
T {WCLK, the clock of the write-data registers, follows CLK only in a cycle whose WE was high before CLK rose.} -400 -600 0 0 0.2 0.2 {}
T {control registers, clocked by the buffered clock only} -60 -100 0 0 0.35 0.35 {}
T {decoder's register sizes: the control path must settle two gates before DEC_DONE at ss} -60 -80 0 0 0.2 0.2 {}
C {reg.sym} 0 20 0 0 {name=xce WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} -60 20 0 0 {name=l1 lab=CE}
C {devices/lab_pin.sym} -60 40 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -60 60 0 0 {name=l3 lab=clr}
C {devices/lab_pin.sym} 60 20 0 1 {name=l4 lab=ce_q}
C {devices/lab_pin.sym} 60 40 0 1 {name=l5 lab=ce_qb}
C {devices/lab_pin.sym} 60 60 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 60 80 0 1 {name=l7 lab=VSS}
C {reg.sym} 400 20 0 0 {name=xwe WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} 340 20 0 0 {name=l8 lab=WE}
C {devices/lab_pin.sym} 340 40 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 340 60 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 460 20 0 1 {name=l11 lab=we_q}
C {devices/lab_pin.sym} 460 40 0 1 {name=l12 lab=we_qb}
C {devices/lab_pin.sym} 460 60 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 460 80 0 1 {name=l14 lab=VSS}
C {timer_wclk.sym} 1200 20 0 0 {name=xwclk}
C {devices/lab_pin.sym} 1140 20 0 0 {name=lw1 lab=CLK}
C {devices/lab_pin.sym} 1140 40 0 0 {name=lw2 lab=WE}
C {devices/lab_pin.sym} 1260 20 0 1 {name=lw3 lab=WCLK}
C {devices/lab_pin.sym} 1260 40 0 1 {name=lw4 lab=VDD}
C {devices/lab_pin.sym} 1260 60 0 1 {name=lw5 lab=VSS}
T {clock of the write-data registers, still in reads} 1140 -20 0 0 0.2 0.2 {}
C {reg.sym} 800 20 0 0 {name=xsleep WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} 740 20 0 0 {name=l15 lab=SLEEP}
C {devices/lab_pin.sym} 740 40 0 0 {name=l16 lab=CLK}
C {devices/lab_pin.sym} 740 60 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 860 20 0 1 {name=l18 lab=sleep_q}
C {devices/lab_pin.sym} 860 40 0 1 {name=l19 lab=sleep_qb}
C {devices/lab_pin.sym} 860 60 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 860 80 0 1 {name=l21 lab=VSS}
T {clear: the self-reset, held until the operation is cleared, or SLEEP} -60 140 0 0 0.35 0.35 {}
C {timer_clear.sym} 0 260 0 0 {name=xclrb}
C {devices/lab_pin.sym} -60 260 0 0 {name=l22 lab=armed}
C {devices/lab_pin.sym} -60 280 0 0 {name=l23 lab=ce_q}
C {devices/lab_pin.sym} -60 300 0 0 {name=l24 lab=rdone}
C {devices/lab_pin.sym} -60 320 0 0 {name=l25 lab=write_done}
C {devices/lab_pin.sym} -60 340 0 0 {name=l26 lab=SLEEP}
C {devices/lab_pin.sym} 60 260 0 1 {name=l27 lab=clrb}
C {devices/lab_pin.sym} 60 280 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 60 300 0 1 {name=l29 lab=VSS}
C {inv.sym} 400 260 0 0 {name=xclr WP=0.84 WN=0.42 NF=1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 lab=clrb}
C {devices/lab_pin.sym} 460 260 0 1 {name=l31 lab=clr}
C {devices/lab_pin.sym} 460 280 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 460 300 0 1 {name=l33 lab=VSS}
T {launch latch, reset dominant} -60 380 0 0 0.35 0.35 {}
C {timer_nand4.sym} 0 500 0 0 {name=xset}
C {devices/lab_pin.sym} -60 500 0 0 {name=l34 lab=DEC_DONE}
C {devices/lab_pin.sym} -60 520 0 0 {name=l35 lab=ce_q}
C {devices/lab_pin.sym} -60 540 0 0 {name=l36 lab=sleep_qb}
C {devices/lab_pin.sym} -60 560 0 0 {name=l37 lab=clrb}
C {devices/lab_pin.sym} 60 500 0 1 {name=l38 lab=setb}
C {devices/lab_pin.sym} 60 520 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 60 540 0 1 {name=l40 lab=VSS}
T {DEC_DONE nearest the output, it comes last} -40 440 0 0 0.2 0.2 {}
C {timer_nand2f.sym} 400 500 0 0 {name=xarm}
C {devices/lab_pin.sym} 340 500 0 0 {name=l41 lab=setb}
C {devices/lab_pin.sym} 340 520 0 0 {name=l42 lab=armb}
C {devices/lab_pin.sym} 460 500 0 1 {name=l43 lab=armed}
C {devices/lab_pin.sym} 460 520 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 460 540 0 1 {name=l45 lab=VSS}
C {timer_nand2.sym} 800 500 0 0 {name=xarmb}
C {devices/lab_pin.sym} 740 500 0 0 {name=l46 lab=armed}
C {devices/lab_pin.sym} 740 520 0 0 {name=l47 lab=clrb}
C {devices/lab_pin.sym} 860 500 0 1 {name=l48 lab=armb}
C {devices/lab_pin.sym} 860 520 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 860 540 0 1 {name=l50 lab=VSS}
T {enables, held off until READY and cut at once by the clear} -60 620 0 0 0.35 0.35 {}
C {timer_nand4r.sym} 0 740 0 0 {name=xreadb}
C {devices/lab_pin.sym} -60 740 0 0 {name=l51 lab=armed}
C {devices/lab_pin.sym} -60 760 0 0 {name=l52 lab=READY}
C {devices/lab_pin.sym} -60 780 0 0 {name=l53 lab=we_qb}
C {devices/lab_pin.sym} -60 800 0 0 {name=l54 lab=clrb}
C {devices/lab_pin.sym} 60 740 0 1 {name=l55 lab=read_b}
C {devices/lab_pin.sym} 60 760 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 60 780 0 1 {name=l57 lab=VSS}
C {timer_nand4r.sym} 400 740 0 0 {name=xprebb}
C {devices/lab_pin.sym} 340 740 0 0 {name=l58 lab=armed}
C {devices/lab_pin.sym} 340 760 0 0 {name=l59 lab=READY}
C {devices/lab_pin.sym} 340 780 0 0 {name=l60 lab=we_qb}
C {devices/lab_pin.sym} 340 800 0 0 {name=l61 lab=clrb}
C {devices/lab_pin.sym} 460 740 0 1 {name=l62 lab=preb_b}
C {devices/lab_pin.sym} 460 760 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 460 780 0 1 {name=l64 lab=VSS}
C {timer_nand4.sym} 800 740 0 0 {name=xwriteb}
C {devices/lab_pin.sym} 740 740 0 0 {name=l65 lab=armed}
C {devices/lab_pin.sym} 740 760 0 0 {name=l66 lab=READY}
C {devices/lab_pin.sym} 740 780 0 0 {name=l67 lab=we_q}
C {devices/lab_pin.sym} 740 800 0 0 {name=l68 lab=clrb}
C {devices/lab_pin.sym} 860 740 0 1 {name=l69 lab=write_b}
C {devices/lab_pin.sym} 860 760 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 860 780 0 1 {name=l71 lab=VSS}
C {timer_enable.sym} 1200 740 0 0 {name=xrwlen}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l72 lab=read_b}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l73 lab=RWL_EN}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l75 lab=VSS}
C {timer_drv.sym} 0 960 0 0 {name=xpreb}
C {devices/lab_pin.sym} -60 960 0 0 {name=l76 lab=preb_b}
C {devices/lab_pin.sym} 60 960 0 1 {name=l77 lab=PREB}
C {devices/lab_pin.sym} 60 980 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l79 lab=VSS}
C {timer_drv.sym} 400 960 0 0 {name=xwen}
C {devices/lab_pin.sym} 340 960 0 0 {name=l80 lab=write_b}
C {devices/lab_pin.sym} 460 960 0 1 {name=l81 lab=WEN}
C {devices/lab_pin.sym} 460 980 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l83 lab=VSS}
C {inv.sym} 800 960 0 0 {name=xwrite WP=0.84 WN=0.42 NF=1}
C {devices/lab_pin.sym} 740 960 0 0 {name=l84 lab=write_b}
C {devices/lab_pin.sym} 860 960 0 1 {name=l85 lab=write}
C {devices/lab_pin.sym} 860 980 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l87 lab=VSS}
T {replica column sense and trim load} -60 1080 0 0 0.35 0.35 {}
C {rbl_sense.sym} 0 1200 0 0 {name=xreplica}
C {devices/lab_pin.sym} -80 1140 0 0 {name=l88 lab=RBLR}
C {devices/lab_pin.sym} -80 1180 0 0 {name=l89 lab=PREB}
C {devices/lab_pin.sym} -80 1220 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 80 1140 0 1 {name=l91 lab=det}
C {devices/lab_pin.sym} 80 1180 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 80 1220 0 1 {name=l93 lab=VSS}
C {timer_trim.sym} 400 1200 0 0 {name=xtrim}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l94 lab=RBLR}
C {devices/lab_pin.sym} 340 1220 0 0 {name=l95 lab=TRIM[2:0]}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l97 lab=VSS}
T {sense pulse, from the replica trip until a replica of the column latch is written} -60 1320 0 0 0.35 0.35 {}
C {timer_nand2f.sym} 0 1440 0 0 {name=xsaeb}
C {devices/lab_pin.sym} -60 1440 0 0 {name=l501 lab=det}
C {devices/lab_pin.sym} -60 1460 0 0 {name=l502 lab=open}
C {devices/lab_pin.sym} 60 1440 0 1 {name=l503 lab=sae_b}
C {devices/lab_pin.sym} 60 1460 0 1 {name=l504 lab=VDD}
C {devices/lab_pin.sym} 60 1480 0 1 {name=l505 lab=VSS}
T {det nearest the output, it comes last} -40 1380 0 0 0.2 0.2 {}
C {timer_drv.sym} 400 1440 0 0 {name=xsae}
C {devices/lab_pin.sym} 340 1440 0 0 {name=l506 lab=sae_b}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l507 lab=SAE}
C {devices/lab_pin.sym} 460 1460 0 1 {name=l508 lab=VDD}
C {devices/lab_pin.sym} 460 1480 0 1 {name=l509 lab=VSS}
C {timer_latch.sym} 0 1660 0 0 {name=xdone}
C {devices/lab_pin.sym} -60 1660 0 0 {name=l510 lab=det}
C {devices/lab_pin.sym} -60 1680 0 0 {name=l511 lab=SAE}
C {devices/lab_pin.sym} 60 1660 0 1 {name=l512 lab=open}
C {devices/lab_pin.sym} 60 1680 0 1 {name=l513 lab=VDD}
C {devices/lab_pin.sym} 60 1700 0 1 {name=l514 lab=VSS}
T {written by SAE as a column latch writes a 0, so the pulse ends once Q has fallen} -40 1600 0 0 0.2 0.2 {}
T {read reset, once SAE has fallen} -60 1780 0 0 0.35 0.35 {}
C {timer_nor2.sym} 0 1900 0 0 {name=xrdone}
C {devices/lab_pin.sym} -60 1900 0 0 {name=l515 lab=SAE}
C {devices/lab_pin.sym} -60 1920 0 0 {name=l516 lab=open}
C {devices/lab_pin.sym} 60 1900 0 1 {name=l517 lab=rdone}
C {devices/lab_pin.sym} 60 1920 0 1 {name=l518 lab=VDD}
C {devices/lab_pin.sym} 60 1940 0 1 {name=l519 lab=VSS}
T {waits for SAE itself, so SAE falls before RWL_EN and PREB} -40 1850 0 0 0.2 0.2 {}
T {write pulse inside WEN} -60 2020 0 0 0.35 0.35 {}
C {timer_buf.sym} 0 2140 0 0 {name=xwritea}
C {devices/lab_pin.sym} -60 2140 0 0 {name=l125 lab=write}
C {devices/lab_pin.sym} 60 2140 0 1 {name=l126 lab=write_a}
C {devices/lab_pin.sym} 60 2160 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 60 2180 0 1 {name=l128 lab=VSS}
T {drives the line input of every step} -40 2080 0 0 0.2 0.2 {}
C {timer_step.sym} 400 2140 0 0 {name=xwa1}
C {devices/lab_pin.sym} 340 2140 0 0 {name=l129 lab=write_a}
C {devices/lab_pin.sym} 340 2160 0 0 {name=l130 lab=write_a}
C {devices/lab_pin.sym} 460 2140 0 1 {name=l131 lab=wa_1}
C {devices/lab_pin.sym} 460 2160 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 460 2180 0 1 {name=l133 lab=VSS}
C {timer_step.sym} 800 2140 0 0 {name=xwa2}
C {devices/lab_pin.sym} 740 2140 0 0 {name=l134 lab=write_a}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l135 lab=wa_1}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l136 lab=wwl_on}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l138 lab=VSS}
C {timer_step.sym} 1200 2140 0 0 {name=xwb1}
C {devices/lab_pin.sym} 1140 2140 0 0 {name=l139 lab=write_a}
C {devices/lab_pin.sym} 1140 2160 0 0 {name=l140 lab=wwl_on}
C {devices/lab_pin.sym} 1260 2140 0 1 {name=l141 lab=wb_1}
C {devices/lab_pin.sym} 1260 2160 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1260 2180 0 1 {name=l143 lab=VSS}
C {timer_step.sym} 0 2360 0 0 {name=xwb2}
C {devices/lab_pin.sym} -60 2360 0 0 {name=l144 lab=write_a}
C {devices/lab_pin.sym} -60 2380 0 0 {name=l145 lab=wb_1}
C {devices/lab_pin.sym} 60 2360 0 1 {name=l146 lab=wb_2}
C {devices/lab_pin.sym} 60 2380 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 60 2400 0 1 {name=l148 lab=VSS}
C {timer_step.sym} 400 2360 0 0 {name=xwb3}
C {devices/lab_pin.sym} 340 2360 0 0 {name=l149 lab=write_a}
C {devices/lab_pin.sym} 340 2380 0 0 {name=l150 lab=wb_2}
C {devices/lab_pin.sym} 460 2360 0 1 {name=l151 lab=wb_3}
C {devices/lab_pin.sym} 460 2380 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 460 2400 0 1 {name=l153 lab=VSS}
C {timer_step.sym} 800 2360 0 0 {name=xwb4}
C {devices/lab_pin.sym} 740 2360 0 0 {name=l154 lab=write_a}
C {devices/lab_pin.sym} 740 2380 0 0 {name=l155 lab=wb_3}
C {devices/lab_pin.sym} 860 2360 0 1 {name=l156 lab=wb_4}
C {devices/lab_pin.sym} 860 2380 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l158 lab=VSS}
C {timer_step.sym} 1200 2360 0 0 {name=xwb5}
C {devices/lab_pin.sym} 1140 2360 0 0 {name=l159 lab=write_a}
C {devices/lab_pin.sym} 1140 2380 0 0 {name=l160 lab=wb_4}
C {devices/lab_pin.sym} 1260 2360 0 1 {name=l161 lab=wb_5}
C {devices/lab_pin.sym} 1260 2380 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 1260 2400 0 1 {name=l163 lab=VSS}
C {timer_step.sym} 0 2580 0 0 {name=xwb6}
C {devices/lab_pin.sym} -60 2580 0 0 {name=l164 lab=write_a}
C {devices/lab_pin.sym} -60 2600 0 0 {name=l165 lab=wb_5}
C {devices/lab_pin.sym} 60 2580 0 1 {name=l166 lab=wb_6}
C {devices/lab_pin.sym} 60 2600 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 60 2620 0 1 {name=l168 lab=VSS}
C {timer_step.sym} 400 2580 0 0 {name=xwb7}
C {devices/lab_pin.sym} 340 2580 0 0 {name=l169 lab=write_a}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l170 lab=wb_6}
C {devices/lab_pin.sym} 460 2580 0 1 {name=l171 lab=wb_7}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 460 2620 0 1 {name=l173 lab=VSS}
C {timer_step.sym} 800 2580 0 0 {name=xwb8}
C {devices/lab_pin.sym} 740 2580 0 0 {name=l174 lab=write_a}
C {devices/lab_pin.sym} 740 2600 0 0 {name=l175 lab=wb_7}
C {devices/lab_pin.sym} 860 2580 0 1 {name=l176 lab=wb_8}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 860 2620 0 1 {name=l178 lab=VSS}
C {timer_step.sym} 1200 2580 0 0 {name=xwb9}
C {devices/lab_pin.sym} 1140 2580 0 0 {name=l179 lab=write_a}
C {devices/lab_pin.sym} 1140 2600 0 0 {name=l180 lab=wb_8}
C {devices/lab_pin.sym} 1260 2580 0 1 {name=l181 lab=wb_9}
C {devices/lab_pin.sym} 1260 2600 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1260 2620 0 1 {name=l183 lab=VSS}
C {timer_step.sym} 0 2800 0 0 {name=xwb10}
C {devices/lab_pin.sym} -60 2800 0 0 {name=l184 lab=write_a}
C {devices/lab_pin.sym} -60 2820 0 0 {name=l185 lab=wb_9}
C {devices/lab_pin.sym} 60 2800 0 1 {name=l186 lab=wb_10}
C {devices/lab_pin.sym} 60 2820 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 60 2840 0 1 {name=l188 lab=VSS}
C {timer_step.sym} 400 2800 0 0 {name=xwb11}
C {devices/lab_pin.sym} 340 2800 0 0 {name=l189 lab=write_a}
C {devices/lab_pin.sym} 340 2820 0 0 {name=l190 lab=wb_10}
C {devices/lab_pin.sym} 460 2800 0 1 {name=l191 lab=wb_11}
C {devices/lab_pin.sym} 460 2820 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 460 2840 0 1 {name=l193 lab=VSS}
C {timer_step.sym} 800 2800 0 0 {name=xwb12}
C {devices/lab_pin.sym} 740 2800 0 0 {name=l194 lab=write_a}
C {devices/lab_pin.sym} 740 2820 0 0 {name=l195 lab=wb_11}
C {devices/lab_pin.sym} 860 2800 0 1 {name=l196 lab=wwl_off}
C {devices/lab_pin.sym} 860 2820 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 860 2840 0 1 {name=l198 lab=VSS}
C {timer_step.sym} 1200 2800 0 0 {name=xwc1}
C {devices/lab_pin.sym} 1140 2800 0 0 {name=l199 lab=write_a}
C {devices/lab_pin.sym} 1140 2820 0 0 {name=l200 lab=wwl_off}
C {devices/lab_pin.sym} 1260 2800 0 1 {name=l201 lab=write_done}
C {devices/lab_pin.sym} 1260 2820 0 1 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1260 2840 0 1 {name=l203 lab=VSS}
C {inv.sym} 0 3020 0 0 {name=xwwloffb WP=0.84 WN=0.42 NF=1}
C {devices/lab_pin.sym} -60 3020 0 0 {name=l204 lab=wwl_off}
C {devices/lab_pin.sym} 60 3020 0 1 {name=l205 lab=wwl_offb}
C {devices/lab_pin.sym} 60 3040 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 60 3060 0 1 {name=l207 lab=VSS}
C {timer_nand2.sym} 400 3020 0 0 {name=xwwlb}
C {devices/lab_pin.sym} 340 3020 0 0 {name=l208 lab=wwl_on}
C {devices/lab_pin.sym} 340 3040 0 0 {name=l209 lab=wwl_offb}
C {devices/lab_pin.sym} 460 3020 0 1 {name=l210 lab=wwl_b}
C {devices/lab_pin.sym} 460 3040 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 460 3060 0 1 {name=l212 lab=VSS}
C {timer_drv.sym} 800 3020 0 0 {name=xwwlen}
C {devices/lab_pin.sym} 740 3020 0 0 {name=l213 lab=wwl_b}
C {devices/lab_pin.sym} 860 3020 0 1 {name=l214 lab=WWL_EN}
C {devices/lab_pin.sym} 860 3040 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 860 3060 0 1 {name=l216 lab=VSS}
