v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder.sch : clock buffer, address registers, predecode and row drivers
============================================================} -400 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -390 0 0 {name=p2 lab=A[3:0]}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} -400 -330 0 0 {name=p4 lab=WWL_EN}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=SLEEP}
C {devices/opin.sym} -250 -270 0 0 {name=p6 lab=RWL[15:0]}
C {devices/opin.sym} -250 -240 0 0 {name=p7 lab=WWL[15:0]}
C {devices/opin.sym} -250 -210 0 0 {name=p8 lab=RWLR}
C {devices/opin.sym} -250 -180 0 0 {name=p9 lab=DEC_DONE}
C {devices/opin.sym} -250 -150 0 0 {name=p10 lab=CLKI}
C {devices/iopin.sym} -250 -120 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -250 -90 0 0 {name=p12 lab=VSS}
T {CLKI clocks every register of the macro: this block, the timer and the write clock gate.} -400 -640 0 0 0.2 0.2 {}
T {clock buffer} -60 -120 0 0 0.35 0.35 {}
C {inv.sym} 0 0 0 0 {name=xclk0 WP=3.0 WN=1.8}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=CKN}
C {devices/lab_pin.sym} 60 20 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 40 0 1 {name=l4 lab=VSS}
T {the only gate on the CLK pin} -40 -60 0 0 0.2 0.2 {}
C {inv.sym} 400 0 0 0 {name=xclk1 WP=14.0 WN=5.0 NF=4}
C {devices/lab_pin.sym} 340 0 0 0 {name=l5 lab=CKN}
C {devices/lab_pin.sym} 460 0 0 1 {name=l6 lab=CLKI}
C {devices/lab_pin.sym} 460 20 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 460 40 0 1 {name=l8 lab=VSS}
T {eight registers, the write clock gate and the line, four fingers to halve the drain} 360 -60 0 0 0.2 0.2 {}
T {address registers} -60 100 0 0 0.35 0.35 {}
C {reg.sym} 0 220 0 0 {name=xaddr0 WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} -60 220 0 0 {name=l9 lab=A[0]}
C {devices/lab_pin.sym} -60 240 0 0 {name=l10 lab=CLKI}
C {devices/lab_pin.sym} -60 260 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 60 220 0 1 {name=l12 lab=AQ0}
C {devices/lab_pin.sym} 60 240 0 1 {name=l13 lab=AQB0}
C {devices/lab_pin.sym} 60 260 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 60 280 0 1 {name=l15 lab=VSS}
T {wide slave and outputs: two predecoder inputs each} -40 160 0 0 0.2 0.2 {}
C {reg.sym} 400 220 0 0 {name=xaddr1 WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} 340 220 0 0 {name=l16 lab=A[1]}
C {devices/lab_pin.sym} 340 240 0 0 {name=l17 lab=CLKI}
C {devices/lab_pin.sym} 340 260 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 460 220 0 1 {name=l19 lab=AQ1}
C {devices/lab_pin.sym} 460 240 0 1 {name=l20 lab=AQB1}
C {devices/lab_pin.sym} 460 260 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 460 280 0 1 {name=l22 lab=VSS}
C {reg.sym} 800 220 0 0 {name=xaddr2 WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} 740 220 0 0 {name=l23 lab=A[2]}
C {devices/lab_pin.sym} 740 240 0 0 {name=l24 lab=CLKI}
C {devices/lab_pin.sym} 740 260 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l26 lab=AQ2}
C {devices/lab_pin.sym} 860 240 0 1 {name=l27 lab=AQB2}
C {devices/lab_pin.sym} 860 260 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 860 280 0 1 {name=l29 lab=VSS}
C {reg.sym} 1200 220 0 0 {name=xaddr3 WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l30 lab=A[3]}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l31 lab=CLKI}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1260 220 0 1 {name=l33 lab=AQ3}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l34 lab=AQB3}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l36 lab=VSS}
T {predecoders, PA and PB active high} -60 320 0 0 0.35 0.35 {}
C {decoder_predec.sym} 0 440 0 0 {name=xpa0}
C {devices/lab_pin.sym} -60 440 0 0 {name=l37 lab=AQB1}
C {devices/lab_pin.sym} -60 460 0 0 {name=l38 lab=AQB0}
C {devices/lab_pin.sym} 60 440 0 1 {name=l39 lab=PAB0}
C {devices/lab_pin.sym} 60 460 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 60 480 0 1 {name=l41 lab=VSS}
C {decoder_predec.sym} 400 440 0 0 {name=xpa1}
C {devices/lab_pin.sym} 340 440 0 0 {name=l42 lab=AQB1}
C {devices/lab_pin.sym} 340 460 0 0 {name=l43 lab=AQ0}
C {devices/lab_pin.sym} 460 440 0 1 {name=l44 lab=PAB1}
C {devices/lab_pin.sym} 460 460 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 460 480 0 1 {name=l46 lab=VSS}
C {decoder_predec.sym} 800 440 0 0 {name=xpa2}
C {devices/lab_pin.sym} 740 440 0 0 {name=l47 lab=AQ1}
C {devices/lab_pin.sym} 740 460 0 0 {name=l48 lab=AQB0}
C {devices/lab_pin.sym} 860 440 0 1 {name=l49 lab=PAB2}
C {devices/lab_pin.sym} 860 460 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 860 480 0 1 {name=l51 lab=VSS}
C {decoder_predec.sym} 1200 440 0 0 {name=xpa3}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l52 lab=AQ1}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l53 lab=AQ0}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l54 lab=PAB3}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l56 lab=VSS}
C {decoder_predec.sym} 0 660 0 0 {name=xpb0}
C {devices/lab_pin.sym} -60 660 0 0 {name=l57 lab=AQB3}
C {devices/lab_pin.sym} -60 680 0 0 {name=l58 lab=AQB2}
C {devices/lab_pin.sym} 60 660 0 1 {name=l59 lab=PBB0}
C {devices/lab_pin.sym} 60 680 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 60 700 0 1 {name=l61 lab=VSS}
C {decoder_predec.sym} 400 660 0 0 {name=xpb1}
C {devices/lab_pin.sym} 340 660 0 0 {name=l62 lab=AQB3}
C {devices/lab_pin.sym} 340 680 0 0 {name=l63 lab=AQ2}
C {devices/lab_pin.sym} 460 660 0 1 {name=l64 lab=PBB1}
C {devices/lab_pin.sym} 460 680 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 460 700 0 1 {name=l66 lab=VSS}
C {decoder_predec.sym} 800 660 0 0 {name=xpb2}
C {devices/lab_pin.sym} 740 660 0 0 {name=l67 lab=AQ3}
C {devices/lab_pin.sym} 740 680 0 0 {name=l68 lab=AQB2}
C {devices/lab_pin.sym} 860 660 0 1 {name=l69 lab=PBB2}
C {devices/lab_pin.sym} 860 680 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 860 700 0 1 {name=l71 lab=VSS}
C {decoder_predec.sym} 1200 660 0 0 {name=xpb3}
C {devices/lab_pin.sym} 1140 660 0 0 {name=l72 lab=AQ3}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l73 lab=AQ2}
C {devices/lab_pin.sym} 1260 660 0 1 {name=l74 lab=PBB3}
C {devices/lab_pin.sym} 1260 680 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1260 700 0 1 {name=l76 lab=VSS}
C {inv.sym} 0 880 0 0 {name=xla0 WP=4.0 WN=2.0}
C {devices/lab_pin.sym} -60 880 0 0 {name=l77 lab=PAB0}
C {devices/lab_pin.sym} 60 880 0 1 {name=l78 lab=PA0}
C {devices/lab_pin.sym} 60 900 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 60 920 0 1 {name=l80 lab=VSS}
T {eight row inputs and wire} -40 820 0 0 0.2 0.2 {}
C {inv.sym} 400 880 0 0 {name=xla1 WP=4.0 WN=2.0}
C {devices/lab_pin.sym} 340 880 0 0 {name=l81 lab=PAB1}
C {devices/lab_pin.sym} 460 880 0 1 {name=l82 lab=PA1}
C {devices/lab_pin.sym} 460 900 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 460 920 0 1 {name=l84 lab=VSS}
C {inv.sym} 800 880 0 0 {name=xla2 WP=4.0 WN=2.0}
C {devices/lab_pin.sym} 740 880 0 0 {name=l85 lab=PAB2}
C {devices/lab_pin.sym} 860 880 0 1 {name=l86 lab=PA2}
C {devices/lab_pin.sym} 860 900 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 860 920 0 1 {name=l88 lab=VSS}
C {inv.sym} 1200 880 0 0 {name=xla3 WP=4.0 WN=2.0}
C {devices/lab_pin.sym} 1140 880 0 0 {name=l89 lab=PAB3}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l90 lab=PA3}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1260 920 0 1 {name=l92 lab=VSS}
C {inv.sym} 0 1100 0 0 {name=xlb0 WP=2.0 WN=1.0}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l93 lab=PBB0}
C {devices/lab_pin.sym} 60 1100 0 1 {name=l94 lab=PB0}
C {devices/lab_pin.sym} 60 1120 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 60 1140 0 1 {name=l96 lab=VSS}
T {two enable gates} -40 1040 0 0 0.2 0.2 {}
C {inv.sym} 400 1100 0 0 {name=xlb1 WP=2.0 WN=1.0}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l97 lab=PBB1}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l98 lab=PB1}
C {devices/lab_pin.sym} 460 1120 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 460 1140 0 1 {name=l100 lab=VSS}
C {inv.sym} 800 1100 0 0 {name=xlb2 WP=2.0 WN=1.0}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l101 lab=PBB2}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l102 lab=PB2}
C {devices/lab_pin.sym} 860 1120 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l104 lab=VSS}
C {inv.sym} 1200 1100 0 0 {name=xlb3 WP=2.0 WN=1.0}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l105 lab=PBB3}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l106 lab=PB3}
C {devices/lab_pin.sym} 1260 1120 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1260 1140 0 1 {name=l108 lab=VSS}
T {enabled PB lines, all low in sleep} -60 1200 0 0 0.35 0.35 {}
C {inv.sym} 0 1320 0 0 {name=xsleep WP=1.26 WN=0.64}
C {devices/lab_pin.sym} -60 1320 0 0 {name=l109 lab=SLEEP}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l110 lab=SLEEPB}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 60 1360 0 1 {name=l112 lab=VSS}
T {nine enable gates} -40 1260 0 0 0.2 0.2 {}
C {decoder_enable.sym} 400 1320 0 0 {name=xer0}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l113 lab=SLEEPB}
C {devices/lab_pin.sym} 340 1340 0 0 {name=l114 lab=PB0}
C {devices/lab_pin.sym} 340 1360 0 0 {name=l115 lab=RWL_EN}
C {devices/lab_pin.sym} 460 1320 0 1 {name=l116 lab=PR0}
C {devices/lab_pin.sym} 460 1340 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 460 1360 0 1 {name=l118 lab=VSS}
C {decoder_enable.sym} 800 1320 0 0 {name=xer1}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l119 lab=SLEEPB}
C {devices/lab_pin.sym} 740 1340 0 0 {name=l120 lab=PB1}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l121 lab=RWL_EN}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l122 lab=PR1}
C {devices/lab_pin.sym} 860 1340 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 860 1360 0 1 {name=l124 lab=VSS}
C {decoder_enable.sym} 1200 1320 0 0 {name=xer2}
C {devices/lab_pin.sym} 1140 1320 0 0 {name=l125 lab=SLEEPB}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l126 lab=PB2}
C {devices/lab_pin.sym} 1140 1360 0 0 {name=l127 lab=RWL_EN}
C {devices/lab_pin.sym} 1260 1320 0 1 {name=l128 lab=PR2}
C {devices/lab_pin.sym} 1260 1340 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1260 1360 0 1 {name=l130 lab=VSS}
C {decoder_enable.sym} 0 1540 0 0 {name=xer3}
C {devices/lab_pin.sym} -60 1540 0 0 {name=l131 lab=SLEEPB}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l132 lab=PB3}
C {devices/lab_pin.sym} -60 1580 0 0 {name=l133 lab=RWL_EN}
C {devices/lab_pin.sym} 60 1540 0 1 {name=l134 lab=PR3}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 60 1580 0 1 {name=l136 lab=VSS}
C {decoder_enable.sym} 400 1540 0 0 {name=xew0}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l137 lab=SLEEPB}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l138 lab=PB0}
C {devices/lab_pin.sym} 340 1580 0 0 {name=l139 lab=WWL_EN}
C {devices/lab_pin.sym} 460 1540 0 1 {name=l140 lab=PW0}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 460 1580 0 1 {name=l142 lab=VSS}
C {decoder_enable.sym} 800 1540 0 0 {name=xew1}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l143 lab=SLEEPB}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l144 lab=PB1}
C {devices/lab_pin.sym} 740 1580 0 0 {name=l145 lab=WWL_EN}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l146 lab=PW1}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 860 1580 0 1 {name=l148 lab=VSS}
C {decoder_enable.sym} 1200 1540 0 0 {name=xew2}
C {devices/lab_pin.sym} 1140 1540 0 0 {name=l149 lab=SLEEPB}
C {devices/lab_pin.sym} 1140 1560 0 0 {name=l150 lab=PB2}
C {devices/lab_pin.sym} 1140 1580 0 0 {name=l151 lab=WWL_EN}
C {devices/lab_pin.sym} 1260 1540 0 1 {name=l152 lab=PW2}
C {devices/lab_pin.sym} 1260 1560 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1260 1580 0 1 {name=l154 lab=VSS}
C {decoder_enable.sym} 0 1760 0 0 {name=xew3}
C {devices/lab_pin.sym} -60 1760 0 0 {name=l155 lab=SLEEPB}
C {devices/lab_pin.sym} -60 1780 0 0 {name=l156 lab=PB3}
C {devices/lab_pin.sym} -60 1800 0 0 {name=l157 lab=WWL_EN}
C {devices/lab_pin.sym} 60 1760 0 1 {name=l158 lab=PW3}
C {devices/lab_pin.sym} 60 1780 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l160 lab=VSS}
C {decoder_enable.sym} 400 1760 0 0 {name=xerr}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l161 lab=SLEEPB}
C {devices/lab_pin.sym} 340 1780 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l163 lab=RWL_EN}
C {devices/lab_pin.sym} 460 1760 0 1 {name=l164 lab=PRR}
C {devices/lab_pin.sym} 460 1780 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 460 1800 0 1 {name=l166 lab=VSS}
T {the replica row, selected in every read} 360 1700 0 0 0.2 0.2 {}
T {read wordline drivers} -60 1860 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 1980 0 0 {name=xrwl0}
C {devices/lab_pin.sym} -60 1980 0 0 {name=l167 lab=PA0}
C {devices/lab_pin.sym} -60 2000 0 0 {name=l168 lab=PR0}
C {devices/lab_pin.sym} 60 1980 0 1 {name=l169 lab=RWL[0]}
C {devices/lab_pin.sym} 60 2000 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 60 2020 0 1 {name=l171 lab=VSS}
C {decoder_driver.sym} 400 1980 0 0 {name=xrwl1}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l172 lab=PA1}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l173 lab=PR0}
C {devices/lab_pin.sym} 460 1980 0 1 {name=l174 lab=RWL[1]}
C {devices/lab_pin.sym} 460 2000 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 460 2020 0 1 {name=l176 lab=VSS}
C {decoder_driver.sym} 800 1980 0 0 {name=xrwl2}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l177 lab=PA2}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l178 lab=PR0}
C {devices/lab_pin.sym} 860 1980 0 1 {name=l179 lab=RWL[2]}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 860 2020 0 1 {name=l181 lab=VSS}
C {decoder_driver.sym} 1200 1980 0 0 {name=xrwl3}
C {devices/lab_pin.sym} 1140 1980 0 0 {name=l182 lab=PA3}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l183 lab=PR0}
C {devices/lab_pin.sym} 1260 1980 0 1 {name=l184 lab=RWL[3]}
C {devices/lab_pin.sym} 1260 2000 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1260 2020 0 1 {name=l186 lab=VSS}
C {decoder_driver.sym} 0 2200 0 0 {name=xrwl4}
C {devices/lab_pin.sym} -60 2200 0 0 {name=l187 lab=PA0}
C {devices/lab_pin.sym} -60 2220 0 0 {name=l188 lab=PR1}
C {devices/lab_pin.sym} 60 2200 0 1 {name=l189 lab=RWL[4]}
C {devices/lab_pin.sym} 60 2220 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 60 2240 0 1 {name=l191 lab=VSS}
C {decoder_driver.sym} 400 2200 0 0 {name=xrwl5}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l192 lab=PA1}
C {devices/lab_pin.sym} 340 2220 0 0 {name=l193 lab=PR1}
C {devices/lab_pin.sym} 460 2200 0 1 {name=l194 lab=RWL[5]}
C {devices/lab_pin.sym} 460 2220 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 460 2240 0 1 {name=l196 lab=VSS}
C {decoder_driver.sym} 800 2200 0 0 {name=xrwl6}
C {devices/lab_pin.sym} 740 2200 0 0 {name=l197 lab=PA2}
C {devices/lab_pin.sym} 740 2220 0 0 {name=l198 lab=PR1}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l199 lab=RWL[6]}
C {devices/lab_pin.sym} 860 2220 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l201 lab=VSS}
C {decoder_driver.sym} 1200 2200 0 0 {name=xrwl7}
C {devices/lab_pin.sym} 1140 2200 0 0 {name=l202 lab=PA3}
C {devices/lab_pin.sym} 1140 2220 0 0 {name=l203 lab=PR1}
C {devices/lab_pin.sym} 1260 2200 0 1 {name=l204 lab=RWL[7]}
C {devices/lab_pin.sym} 1260 2220 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1260 2240 0 1 {name=l206 lab=VSS}
C {decoder_driver.sym} 0 2420 0 0 {name=xrwl8}
C {devices/lab_pin.sym} -60 2420 0 0 {name=l207 lab=PA0}
C {devices/lab_pin.sym} -60 2440 0 0 {name=l208 lab=PR2}
C {devices/lab_pin.sym} 60 2420 0 1 {name=l209 lab=RWL[8]}
C {devices/lab_pin.sym} 60 2440 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 60 2460 0 1 {name=l211 lab=VSS}
C {decoder_driver.sym} 400 2420 0 0 {name=xrwl9}
C {devices/lab_pin.sym} 340 2420 0 0 {name=l212 lab=PA1}
C {devices/lab_pin.sym} 340 2440 0 0 {name=l213 lab=PR2}
C {devices/lab_pin.sym} 460 2420 0 1 {name=l214 lab=RWL[9]}
C {devices/lab_pin.sym} 460 2440 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 460 2460 0 1 {name=l216 lab=VSS}
C {decoder_driver.sym} 800 2420 0 0 {name=xrwl10}
C {devices/lab_pin.sym} 740 2420 0 0 {name=l217 lab=PA2}
C {devices/lab_pin.sym} 740 2440 0 0 {name=l218 lab=PR2}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l219 lab=RWL[10]}
C {devices/lab_pin.sym} 860 2440 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l221 lab=VSS}
C {decoder_driver.sym} 1200 2420 0 0 {name=xrwl11}
C {devices/lab_pin.sym} 1140 2420 0 0 {name=l222 lab=PA3}
C {devices/lab_pin.sym} 1140 2440 0 0 {name=l223 lab=PR2}
C {devices/lab_pin.sym} 1260 2420 0 1 {name=l224 lab=RWL[11]}
C {devices/lab_pin.sym} 1260 2440 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1260 2460 0 1 {name=l226 lab=VSS}
C {decoder_driver.sym} 0 2640 0 0 {name=xrwl12}
C {devices/lab_pin.sym} -60 2640 0 0 {name=l227 lab=PA0}
C {devices/lab_pin.sym} -60 2660 0 0 {name=l228 lab=PR3}
C {devices/lab_pin.sym} 60 2640 0 1 {name=l229 lab=RWL[12]}
C {devices/lab_pin.sym} 60 2660 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 60 2680 0 1 {name=l231 lab=VSS}
C {decoder_driver.sym} 400 2640 0 0 {name=xrwl13}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l232 lab=PA1}
C {devices/lab_pin.sym} 340 2660 0 0 {name=l233 lab=PR3}
C {devices/lab_pin.sym} 460 2640 0 1 {name=l234 lab=RWL[13]}
C {devices/lab_pin.sym} 460 2660 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 460 2680 0 1 {name=l236 lab=VSS}
C {decoder_driver.sym} 800 2640 0 0 {name=xrwl14}
C {devices/lab_pin.sym} 740 2640 0 0 {name=l237 lab=PA2}
C {devices/lab_pin.sym} 740 2660 0 0 {name=l238 lab=PR3}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l239 lab=RWL[14]}
C {devices/lab_pin.sym} 860 2660 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l241 lab=VSS}
C {decoder_driver.sym} 1200 2640 0 0 {name=xrwl15}
C {devices/lab_pin.sym} 1140 2640 0 0 {name=l242 lab=PA3}
C {devices/lab_pin.sym} 1140 2660 0 0 {name=l243 lab=PR3}
C {devices/lab_pin.sym} 1260 2640 0 1 {name=l244 lab=RWL[15]}
C {devices/lab_pin.sym} 1260 2660 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1260 2680 0 1 {name=l246 lab=VSS}
T {replica read wordline driver and the rest of a row load} -60 2740 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 2860 0 0 {name=xrwlr}
C {devices/lab_pin.sym} -60 2860 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} -60 2880 0 0 {name=l248 lab=PRR}
C {devices/lab_pin.sym} 60 2860 0 1 {name=l249 lab=RWLR}
C {devices/lab_pin.sym} 60 2880 0 1 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 60 2900 0 1 {name=l251 lab=VSS}
T {same driver and enable path as RWL} -40 2800 0 0 0.2 0.2 {}
C {decoder_rwlr_load.sym} 400 2860 0 0 {name=xrwlrload}
C {devices/lab_pin.sym} 460 2860 0 1 {name=l252 lab=RWLR}
C {devices/lab_pin.sym} 460 2880 0 1 {name=l253 lab=VSS}
C {decoder_predec.sym} 800 2860 0 0 {name=xprrload0 WP=0.84 WN=1.5}
C {devices/lab_pin.sym} 740 2860 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 740 2880 0 0 {name=l255 lab=PRR}
C {devices/lab_pin.sym} 860 2860 0 1 {name=l256 lab=PRRL0}
C {devices/lab_pin.sym} 860 2880 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 860 2900 0 1 {name=l258 lab=VSS}
T {PRR sees four driver inputs, as a PR line does} 760 2800 0 0 0.2 0.2 {}
C {decoder_predec.sym} 1200 2860 0 0 {name=xprrload1 WP=0.84 WN=1.5}
C {devices/lab_pin.sym} 1140 2860 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1140 2880 0 0 {name=l260 lab=PRR}
C {devices/lab_pin.sym} 1260 2860 0 1 {name=l261 lab=PRRL1}
C {devices/lab_pin.sym} 1260 2880 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 1260 2900 0 1 {name=l263 lab=VSS}
C {decoder_predec.sym} 0 3080 0 0 {name=xprrload2 WP=0.84 WN=1.5}
C {devices/lab_pin.sym} -60 3080 0 0 {name=l264 lab=VSS}
C {devices/lab_pin.sym} -60 3100 0 0 {name=l265 lab=PRR}
C {devices/lab_pin.sym} 60 3080 0 1 {name=l266 lab=PRRL2}
C {devices/lab_pin.sym} 60 3100 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 60 3120 0 1 {name=l268 lab=VSS}
T {write wordline drivers} -60 3180 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 3300 0 0 {name=xwwl0}
C {devices/lab_pin.sym} -60 3300 0 0 {name=l269 lab=PA0}
C {devices/lab_pin.sym} -60 3320 0 0 {name=l270 lab=PW0}
C {devices/lab_pin.sym} 60 3300 0 1 {name=l271 lab=WWL[0]}
C {devices/lab_pin.sym} 60 3320 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 60 3340 0 1 {name=l273 lab=VSS}
C {decoder_driver.sym} 400 3300 0 0 {name=xwwl1}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l274 lab=PA1}
C {devices/lab_pin.sym} 340 3320 0 0 {name=l275 lab=PW0}
C {devices/lab_pin.sym} 460 3300 0 1 {name=l276 lab=WWL[1]}
C {devices/lab_pin.sym} 460 3320 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 460 3340 0 1 {name=l278 lab=VSS}
C {decoder_driver.sym} 800 3300 0 0 {name=xwwl2}
C {devices/lab_pin.sym} 740 3300 0 0 {name=l279 lab=PA2}
C {devices/lab_pin.sym} 740 3320 0 0 {name=l280 lab=PW0}
C {devices/lab_pin.sym} 860 3300 0 1 {name=l281 lab=WWL[2]}
C {devices/lab_pin.sym} 860 3320 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 860 3340 0 1 {name=l283 lab=VSS}
C {decoder_driver.sym} 1200 3300 0 0 {name=xwwl3}
C {devices/lab_pin.sym} 1140 3300 0 0 {name=l284 lab=PA3}
C {devices/lab_pin.sym} 1140 3320 0 0 {name=l285 lab=PW0}
C {devices/lab_pin.sym} 1260 3300 0 1 {name=l286 lab=WWL[3]}
C {devices/lab_pin.sym} 1260 3320 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 1260 3340 0 1 {name=l288 lab=VSS}
C {decoder_driver.sym} 0 3520 0 0 {name=xwwl4}
C {devices/lab_pin.sym} -60 3520 0 0 {name=l289 lab=PA0}
C {devices/lab_pin.sym} -60 3540 0 0 {name=l290 lab=PW1}
C {devices/lab_pin.sym} 60 3520 0 1 {name=l291 lab=WWL[4]}
C {devices/lab_pin.sym} 60 3540 0 1 {name=l292 lab=VDD}
C {devices/lab_pin.sym} 60 3560 0 1 {name=l293 lab=VSS}
C {decoder_driver.sym} 400 3520 0 0 {name=xwwl5}
C {devices/lab_pin.sym} 340 3520 0 0 {name=l294 lab=PA1}
C {devices/lab_pin.sym} 340 3540 0 0 {name=l295 lab=PW1}
C {devices/lab_pin.sym} 460 3520 0 1 {name=l296 lab=WWL[5]}
C {devices/lab_pin.sym} 460 3540 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 460 3560 0 1 {name=l298 lab=VSS}
C {decoder_driver.sym} 800 3520 0 0 {name=xwwl6}
C {devices/lab_pin.sym} 740 3520 0 0 {name=l299 lab=PA2}
C {devices/lab_pin.sym} 740 3540 0 0 {name=l300 lab=PW1}
C {devices/lab_pin.sym} 860 3520 0 1 {name=l301 lab=WWL[6]}
C {devices/lab_pin.sym} 860 3540 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 860 3560 0 1 {name=l303 lab=VSS}
C {decoder_driver.sym} 1200 3520 0 0 {name=xwwl7}
C {devices/lab_pin.sym} 1140 3520 0 0 {name=l304 lab=PA3}
C {devices/lab_pin.sym} 1140 3540 0 0 {name=l305 lab=PW1}
C {devices/lab_pin.sym} 1260 3520 0 1 {name=l306 lab=WWL[7]}
C {devices/lab_pin.sym} 1260 3540 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1260 3560 0 1 {name=l308 lab=VSS}
C {decoder_driver.sym} 0 3740 0 0 {name=xwwl8}
C {devices/lab_pin.sym} -60 3740 0 0 {name=l309 lab=PA0}
C {devices/lab_pin.sym} -60 3760 0 0 {name=l310 lab=PW2}
C {devices/lab_pin.sym} 60 3740 0 1 {name=l311 lab=WWL[8]}
C {devices/lab_pin.sym} 60 3760 0 1 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 60 3780 0 1 {name=l313 lab=VSS}
C {decoder_driver.sym} 400 3740 0 0 {name=xwwl9}
C {devices/lab_pin.sym} 340 3740 0 0 {name=l314 lab=PA1}
C {devices/lab_pin.sym} 340 3760 0 0 {name=l315 lab=PW2}
C {devices/lab_pin.sym} 460 3740 0 1 {name=l316 lab=WWL[9]}
C {devices/lab_pin.sym} 460 3760 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 460 3780 0 1 {name=l318 lab=VSS}
C {decoder_driver.sym} 800 3740 0 0 {name=xwwl10}
C {devices/lab_pin.sym} 740 3740 0 0 {name=l319 lab=PA2}
C {devices/lab_pin.sym} 740 3760 0 0 {name=l320 lab=PW2}
C {devices/lab_pin.sym} 860 3740 0 1 {name=l321 lab=WWL[10]}
C {devices/lab_pin.sym} 860 3760 0 1 {name=l322 lab=VDD}
C {devices/lab_pin.sym} 860 3780 0 1 {name=l323 lab=VSS}
C {decoder_driver.sym} 1200 3740 0 0 {name=xwwl11}
C {devices/lab_pin.sym} 1140 3740 0 0 {name=l324 lab=PA3}
C {devices/lab_pin.sym} 1140 3760 0 0 {name=l325 lab=PW2}
C {devices/lab_pin.sym} 1260 3740 0 1 {name=l326 lab=WWL[11]}
C {devices/lab_pin.sym} 1260 3760 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 1260 3780 0 1 {name=l328 lab=VSS}
C {decoder_driver.sym} 0 3960 0 0 {name=xwwl12}
C {devices/lab_pin.sym} -60 3960 0 0 {name=l329 lab=PA0}
C {devices/lab_pin.sym} -60 3980 0 0 {name=l330 lab=PW3}
C {devices/lab_pin.sym} 60 3960 0 1 {name=l331 lab=WWL[12]}
C {devices/lab_pin.sym} 60 3980 0 1 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 60 4000 0 1 {name=l333 lab=VSS}
C {decoder_driver.sym} 400 3960 0 0 {name=xwwl13}
C {devices/lab_pin.sym} 340 3960 0 0 {name=l334 lab=PA1}
C {devices/lab_pin.sym} 340 3980 0 0 {name=l335 lab=PW3}
C {devices/lab_pin.sym} 460 3960 0 1 {name=l336 lab=WWL[13]}
C {devices/lab_pin.sym} 460 3980 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 460 4000 0 1 {name=l338 lab=VSS}
C {decoder_driver.sym} 800 3960 0 0 {name=xwwl14}
C {devices/lab_pin.sym} 740 3960 0 0 {name=l339 lab=PA2}
C {devices/lab_pin.sym} 740 3980 0 0 {name=l340 lab=PW3}
C {devices/lab_pin.sym} 860 3960 0 1 {name=l341 lab=WWL[14]}
C {devices/lab_pin.sym} 860 3980 0 1 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 860 4000 0 1 {name=l343 lab=VSS}
C {decoder_driver.sym} 1200 3960 0 0 {name=xwwl15}
C {devices/lab_pin.sym} 1140 3960 0 0 {name=l344 lab=PA3}
C {devices/lab_pin.sym} 1140 3980 0 0 {name=l345 lab=PW3}
C {devices/lab_pin.sym} 1260 3960 0 1 {name=l346 lab=WWL[15]}
C {devices/lab_pin.sym} 1260 3980 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 1260 4000 0 1 {name=l348 lab=VSS}
T {dummy row path} -60 4060 0 0 0.35 0.35 {}
T {The dummy register captures 1 at every CLK rise, and its QB falls through the slowest edge that an address output can take. It is cleared from CLK fall until its own line has fallen, so the clear ends long before the next edge.} -400 4000 0 0 0.2 0.2 {}
C {reg.sym} 0 4180 0 0 {name=xdummy WS=1.5 WF=2.0 WP=2.0 WN=1.5}
C {devices/lab_pin.sym} -60 4180 0 0 {name=l349 lab=VDD}
C {devices/lab_pin.sym} -60 4200 0 0 {name=l350 lab=CLKI}
C {devices/lab_pin.sym} -60 4220 0 0 {name=l351 lab=DCLR}
C {devices/lab_pin.sym} 60 4180 0 1 {name=l352 lab=DQ}
C {devices/lab_pin.sym} 60 4200 0 1 {name=l353 lab=DQB}
C {devices/lab_pin.sym} 60 4220 0 1 {name=l354 lab=VDD}
C {devices/lab_pin.sym} 60 4240 0 1 {name=l355 lab=VSS}
C {decoder_predec.sym} 400 4180 0 0 {name=xdload0}
C {devices/lab_pin.sym} 340 4180 0 0 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 340 4200 0 0 {name=l357 lab=DQ}
C {devices/lab_pin.sym} 460 4180 0 1 {name=l358 lab=DL0}
C {devices/lab_pin.sym} 460 4200 0 1 {name=l359 lab=VDD}
C {devices/lab_pin.sym} 460 4220 0 1 {name=l360 lab=VSS}
T {Q and QB each see two predecoder inputs} 360 4120 0 0 0.2 0.2 {}
C {decoder_predec.sym} 800 4180 0 0 {name=xdload1}
C {devices/lab_pin.sym} 740 4180 0 0 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 740 4200 0 0 {name=l362 lab=DQ}
C {devices/lab_pin.sym} 860 4180 0 1 {name=l363 lab=DL1}
C {devices/lab_pin.sym} 860 4200 0 1 {name=l364 lab=VDD}
C {devices/lab_pin.sym} 860 4220 0 1 {name=l365 lab=VSS}
C {decoder_predec.sym} 1200 4180 0 0 {name=xdload2}
C {devices/lab_pin.sym} 1140 4180 0 0 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 1140 4200 0 0 {name=l367 lab=DQB}
C {devices/lab_pin.sym} 1260 4180 0 1 {name=l368 lab=DL2}
C {devices/lab_pin.sym} 1260 4200 0 1 {name=l369 lab=VDD}
C {devices/lab_pin.sym} 1260 4220 0 1 {name=l370 lab=VSS}
C {decoder_predec.sym} 0 4400 0 0 {name=xdpre WP=0.84 WN=0.42}
C {devices/lab_pin.sym} -60 4400 0 0 {name=l371 lab=VDD}
C {devices/lab_pin.sym} -60 4420 0 0 {name=l372 lab=DQB}
C {devices/lab_pin.sym} 60 4400 0 1 {name=l373 lab=DPAB}
C {devices/lab_pin.sym} 60 4420 0 1 {name=l374 lab=VDD}
C {devices/lab_pin.sym} 60 4440 0 1 {name=l375 lab=VSS}
T {half a predecoder} -40 4340 0 0 0.2 0.2 {}
C {decoder_predec.sym} 400 4400 0 0 {name=xdline WP=1.0 WN=2.0}
C {devices/lab_pin.sym} 340 4400 0 0 {name=l376 lab=CLKI}
C {devices/lab_pin.sym} 340 4420 0 0 {name=l377 lab=DPAB}
C {devices/lab_pin.sym} 460 4400 0 1 {name=l378 lab=DONEB}
C {devices/lab_pin.sym} 460 4420 0 1 {name=l379 lab=VDD}
C {devices/lab_pin.sym} 460 4440 0 1 {name=l380 lab=VSS}
T {half a line driver, gated by CLKI so that DEC_DONE falls two gates after CLK} 360 4340 0 0 0.2 0.2 {}
C {decoder_predec.sym} 800 4400 0 0 {name=xdload3}
C {devices/lab_pin.sym} 740 4400 0 0 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 740 4420 0 0 {name=l382 lab=DONEB}
C {devices/lab_pin.sym} 860 4400 0 1 {name=l383 lab=DL3}
C {devices/lab_pin.sym} 860 4420 0 1 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 860 4440 0 1 {name=l385 lab=VSS}
T {keeps DEC_DONE a gate behind the lines at the fast corners} 760 4340 0 0 0.2 0.2 {}
C {inv.sym} 1200 4400 0 0 {name=xdone WP=6.0 WN=2.0}
C {devices/lab_pin.sym} 1140 4400 0 0 {name=l386 lab=DONEB}
C {devices/lab_pin.sym} 1260 4400 0 1 {name=l387 lab=DEC_DONE}
C {devices/lab_pin.sym} 1260 4420 0 1 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 1260 4440 0 1 {name=l389 lab=VSS}
T {the timer input and the line} 1160 4340 0 0 0.2 0.2 {}
C {decoder_predec.sym} 0 4620 0 0 {name=xdclr WP=0.42 WN=0.42}
C {devices/lab_pin.sym} -60 4620 0 0 {name=l390 lab=CKN}
C {devices/lab_pin.sym} -60 4640 0 0 {name=l391 lab=DPAB}
C {devices/lab_pin.sym} 60 4620 0 1 {name=l392 lab=DCLRB}
C {devices/lab_pin.sym} 60 4640 0 1 {name=l393 lab=VDD}
C {devices/lab_pin.sym} 60 4660 0 1 {name=l394 lab=VSS}
C {inv.sym} 400 4620 0 0 {name=xdclr1 WP=0.84 WN=0.42}
C {devices/lab_pin.sym} 340 4620 0 0 {name=l395 lab=DCLRB}
C {devices/lab_pin.sym} 460 4620 0 1 {name=l396 lab=DCLR}
C {devices/lab_pin.sym} 460 4640 0 1 {name=l397 lab=VDD}
C {devices/lab_pin.sym} 460 4660 0 1 {name=l398 lab=VSS}
