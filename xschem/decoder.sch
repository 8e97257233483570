v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder.sch : address register, predecode and row drivers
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
C {devices/iopin.sym} -250 -150 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -250 -120 0 0 {name=p11 lab=VSS}
T {clock buffer} -60 -120 0 0 0.35 0.35 {}
C {decoder_clkn.sym} 0 0 0 0 {name=xclkn}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=CKN}
C {devices/lab_pin.sym} 60 20 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 40 0 1 {name=l4 lab=VSS}
T {one small gate on the CLK pin keeps its edge sharp} -40 -60 0 0 0.2 0.2 {}
C {decoder_clkp.sym} 340 0 0 0 {name=xclkp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=CKN}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 lab=CKP}
C {devices/lab_pin.sym} 400 20 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 400 40 0 1 {name=l8 lab=VSS}
T {address register} -60 100 0 0 0.35 0.35 {}
C {decoder_dff.sym} 0 220 0 0 {name=xaddr0}
C {devices/lab_pin.sym} -60 220 0 0 {name=l9 lab=CKP}
C {devices/lab_pin.sym} -60 240 0 0 {name=l10 lab=CKN}
C {devices/lab_pin.sym} -60 260 0 0 {name=l11 lab=A[0]}
C {devices/lab_pin.sym} 60 220 0 1 {name=l12 lab=AQ0}
C {devices/lab_pin.sym} 60 240 0 1 {name=l13 lab=AQB0}
C {devices/lab_pin.sym} 60 260 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 60 280 0 1 {name=l15 lab=VSS}
C {decoder_dff.sym} 340 220 0 0 {name=xaddr1}
C {devices/lab_pin.sym} 280 220 0 0 {name=l16 lab=CKP}
C {devices/lab_pin.sym} 280 240 0 0 {name=l17 lab=CKN}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=A[1]}
C {devices/lab_pin.sym} 400 220 0 1 {name=l19 lab=AQ1}
C {devices/lab_pin.sym} 400 240 0 1 {name=l20 lab=AQB1}
C {devices/lab_pin.sym} 400 260 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 400 280 0 1 {name=l22 lab=VSS}
C {decoder_dff.sym} 680 220 0 0 {name=xaddr2}
C {devices/lab_pin.sym} 620 220 0 0 {name=l23 lab=CKP}
C {devices/lab_pin.sym} 620 240 0 0 {name=l24 lab=CKN}
C {devices/lab_pin.sym} 620 260 0 0 {name=l25 lab=A[2]}
C {devices/lab_pin.sym} 740 220 0 1 {name=l26 lab=AQ2}
C {devices/lab_pin.sym} 740 240 0 1 {name=l27 lab=AQB2}
C {devices/lab_pin.sym} 740 260 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 740 280 0 1 {name=l29 lab=VSS}
C {decoder_dff.sym} 1020 220 0 0 {name=xaddr3}
C {devices/lab_pin.sym} 960 220 0 0 {name=l30 lab=CKP}
C {devices/lab_pin.sym} 960 240 0 0 {name=l31 lab=CKN}
C {devices/lab_pin.sym} 960 260 0 0 {name=l32 lab=A[3]}
C {devices/lab_pin.sym} 1080 220 0 1 {name=l33 lab=AQ3}
C {devices/lab_pin.sym} 1080 240 0 1 {name=l34 lab=AQB3}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1080 280 0 1 {name=l36 lab=VSS}
T {predecoders, PAB and PBB active low} -60 320 0 0 0.35 0.35 {}
C {decoder_predec.sym} 0 440 0 0 {name=xpa0}
C {devices/lab_pin.sym} -60 440 0 0 {name=l37 lab=AQB1}
C {devices/lab_pin.sym} -60 460 0 0 {name=l38 lab=AQB0}
C {devices/lab_pin.sym} 60 440 0 1 {name=l39 lab=PAB0}
C {devices/lab_pin.sym} 60 460 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 60 480 0 1 {name=l41 lab=VSS}
C {decoder_predec.sym} 340 440 0 0 {name=xpa1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l42 lab=AQB1}
C {devices/lab_pin.sym} 280 460 0 0 {name=l43 lab=AQ0}
C {devices/lab_pin.sym} 400 440 0 1 {name=l44 lab=PAB1}
C {devices/lab_pin.sym} 400 460 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 400 480 0 1 {name=l46 lab=VSS}
C {decoder_predec.sym} 680 440 0 0 {name=xpa2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l47 lab=AQ1}
C {devices/lab_pin.sym} 620 460 0 0 {name=l48 lab=AQB0}
C {devices/lab_pin.sym} 740 440 0 1 {name=l49 lab=PAB2}
C {devices/lab_pin.sym} 740 460 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 740 480 0 1 {name=l51 lab=VSS}
C {decoder_predec.sym} 1020 440 0 0 {name=xpa3}
C {devices/lab_pin.sym} 960 440 0 0 {name=l52 lab=AQ1}
C {devices/lab_pin.sym} 960 460 0 0 {name=l53 lab=AQ0}
C {devices/lab_pin.sym} 1080 440 0 1 {name=l54 lab=PAB3}
C {devices/lab_pin.sym} 1080 460 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1080 480 0 1 {name=l56 lab=VSS}
C {decoder_predec.sym} 1360 440 0 0 {name=xpb0}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l57 lab=AQB3}
C {devices/lab_pin.sym} 1300 460 0 0 {name=l58 lab=AQB2}
C {devices/lab_pin.sym} 1420 440 0 1 {name=l59 lab=PBB0}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l61 lab=VSS}
C {decoder_predec.sym} 0 660 0 0 {name=xpb1}
C {devices/lab_pin.sym} -60 660 0 0 {name=l62 lab=AQB3}
C {devices/lab_pin.sym} -60 680 0 0 {name=l63 lab=AQ2}
C {devices/lab_pin.sym} 60 660 0 1 {name=l64 lab=PBB1}
C {devices/lab_pin.sym} 60 680 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 60 700 0 1 {name=l66 lab=VSS}
C {decoder_predec.sym} 340 660 0 0 {name=xpb2}
C {devices/lab_pin.sym} 280 660 0 0 {name=l67 lab=AQ3}
C {devices/lab_pin.sym} 280 680 0 0 {name=l68 lab=AQB2}
C {devices/lab_pin.sym} 400 660 0 1 {name=l69 lab=PBB2}
C {devices/lab_pin.sym} 400 680 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 400 700 0 1 {name=l71 lab=VSS}
C {decoder_predec.sym} 680 660 0 0 {name=xpb3}
C {devices/lab_pin.sym} 620 660 0 0 {name=l72 lab=AQ3}
C {devices/lab_pin.sym} 620 680 0 0 {name=l73 lab=AQ2}
C {devices/lab_pin.sym} 740 660 0 1 {name=l74 lab=PBB3}
C {devices/lab_pin.sym} 740 680 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 740 700 0 1 {name=l76 lab=VSS}
T {row selects} -60 760 0 0 0.35 0.35 {}
C {decoder_select.sym} 0 880 0 0 {name=xsel0}
C {devices/lab_pin.sym} -60 880 0 0 {name=l77 lab=PBB0}
C {devices/lab_pin.sym} -60 900 0 0 {name=l78 lab=PAB0}
C {devices/lab_pin.sym} 60 880 0 1 {name=l79 lab=SEL0}
C {devices/lab_pin.sym} 60 900 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 60 920 0 1 {name=l81 lab=VSS}
C {decoder_select.sym} 340 880 0 0 {name=xsel1}
C {devices/lab_pin.sym} 280 880 0 0 {name=l82 lab=PBB0}
C {devices/lab_pin.sym} 280 900 0 0 {name=l83 lab=PAB1}
C {devices/lab_pin.sym} 400 880 0 1 {name=l84 lab=SEL1}
C {devices/lab_pin.sym} 400 900 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 400 920 0 1 {name=l86 lab=VSS}
C {decoder_select.sym} 680 880 0 0 {name=xsel2}
C {devices/lab_pin.sym} 620 880 0 0 {name=l87 lab=PBB0}
C {devices/lab_pin.sym} 620 900 0 0 {name=l88 lab=PAB2}
C {devices/lab_pin.sym} 740 880 0 1 {name=l89 lab=SEL2}
C {devices/lab_pin.sym} 740 900 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 740 920 0 1 {name=l91 lab=VSS}
C {decoder_select.sym} 1020 880 0 0 {name=xsel3}
C {devices/lab_pin.sym} 960 880 0 0 {name=l92 lab=PBB0}
C {devices/lab_pin.sym} 960 900 0 0 {name=l93 lab=PAB3}
C {devices/lab_pin.sym} 1080 880 0 1 {name=l94 lab=SEL3}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1080 920 0 1 {name=l96 lab=VSS}
C {decoder_select.sym} 1360 880 0 0 {name=xsel4}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l97 lab=PBB1}
C {devices/lab_pin.sym} 1300 900 0 0 {name=l98 lab=PAB0}
C {devices/lab_pin.sym} 1420 880 0 1 {name=l99 lab=SEL4}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l101 lab=VSS}
C {decoder_select.sym} 0 1100 0 0 {name=xsel5}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l102 lab=PBB1}
C {devices/lab_pin.sym} -60 1120 0 0 {name=l103 lab=PAB1}
C {devices/lab_pin.sym} 60 1100 0 1 {name=l104 lab=SEL5}
C {devices/lab_pin.sym} 60 1120 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 60 1140 0 1 {name=l106 lab=VSS}
C {decoder_select.sym} 340 1100 0 0 {name=xsel6}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l107 lab=PBB1}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l108 lab=PAB2}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l109 lab=SEL6}
C {devices/lab_pin.sym} 400 1120 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 400 1140 0 1 {name=l111 lab=VSS}
C {decoder_select.sym} 680 1100 0 0 {name=xsel7}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l112 lab=PBB1}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l113 lab=PAB3}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l114 lab=SEL7}
C {devices/lab_pin.sym} 740 1120 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 740 1140 0 1 {name=l116 lab=VSS}
C {decoder_select.sym} 1020 1100 0 0 {name=xsel8}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l117 lab=PBB2}
C {devices/lab_pin.sym} 960 1120 0 0 {name=l118 lab=PAB0}
C {devices/lab_pin.sym} 1080 1100 0 1 {name=l119 lab=SEL8}
C {devices/lab_pin.sym} 1080 1120 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1080 1140 0 1 {name=l121 lab=VSS}
C {decoder_select.sym} 1360 1100 0 0 {name=xsel9}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l122 lab=PBB2}
C {devices/lab_pin.sym} 1300 1120 0 0 {name=l123 lab=PAB1}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l124 lab=SEL9}
C {devices/lab_pin.sym} 1420 1120 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1420 1140 0 1 {name=l126 lab=VSS}
C {decoder_select.sym} 0 1320 0 0 {name=xsel10}
C {devices/lab_pin.sym} -60 1320 0 0 {name=l127 lab=PBB2}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l128 lab=PAB2}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l129 lab=SEL10}
C {devices/lab_pin.sym} 60 1340 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 60 1360 0 1 {name=l131 lab=VSS}
C {decoder_select.sym} 340 1320 0 0 {name=xsel11}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l132 lab=PBB2}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l133 lab=PAB3}
C {devices/lab_pin.sym} 400 1320 0 1 {name=l134 lab=SEL11}
C {devices/lab_pin.sym} 400 1340 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 400 1360 0 1 {name=l136 lab=VSS}
C {decoder_select.sym} 680 1320 0 0 {name=xsel12}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l137 lab=PBB3}
C {devices/lab_pin.sym} 620 1340 0 0 {name=l138 lab=PAB0}
C {devices/lab_pin.sym} 740 1320 0 1 {name=l139 lab=SEL12}
C {devices/lab_pin.sym} 740 1340 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 740 1360 0 1 {name=l141 lab=VSS}
C {decoder_select.sym} 1020 1320 0 0 {name=xsel13}
C {devices/lab_pin.sym} 960 1320 0 0 {name=l142 lab=PBB3}
C {devices/lab_pin.sym} 960 1340 0 0 {name=l143 lab=PAB1}
C {devices/lab_pin.sym} 1080 1320 0 1 {name=l144 lab=SEL13}
C {devices/lab_pin.sym} 1080 1340 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1080 1360 0 1 {name=l146 lab=VSS}
C {decoder_select.sym} 1360 1320 0 0 {name=xsel14}
C {devices/lab_pin.sym} 1300 1320 0 0 {name=l147 lab=PBB3}
C {devices/lab_pin.sym} 1300 1340 0 0 {name=l148 lab=PAB2}
C {devices/lab_pin.sym} 1420 1320 0 1 {name=l149 lab=SEL14}
C {devices/lab_pin.sym} 1420 1340 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1420 1360 0 1 {name=l151 lab=VSS}
C {decoder_select.sym} 0 1540 0 0 {name=xsel15}
C {devices/lab_pin.sym} -60 1540 0 0 {name=l152 lab=PBB3}
C {devices/lab_pin.sym} -60 1560 0 0 {name=l153 lab=PAB3}
C {devices/lab_pin.sym} 60 1540 0 1 {name=l154 lab=SEL15}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 60 1580 0 1 {name=l156 lab=VSS}
T {enables, forced low in sleep} -60 1640 0 0 0.35 0.35 {}
C {decoder_inv.sym} 0 1760 0 0 {name=xsleep}
C {devices/lab_pin.sym} -60 1760 0 0 {name=l157 lab=SLEEP}
C {devices/lab_pin.sym} 60 1760 0 1 {name=l158 lab=SLEEPB}
C {devices/lab_pin.sym} 60 1780 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 60 1800 0 1 {name=l160 lab=VSS}
C {decoder_enable.sym} 340 1760 0 0 {name=xenr}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l161 lab=SLEEPB}
C {devices/lab_pin.sym} 280 1780 0 0 {name=l162 lab=RWL_EN}
C {devices/lab_pin.sym} 400 1760 0 1 {name=l163 lab=ENR}
C {devices/lab_pin.sym} 400 1780 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 400 1800 0 1 {name=l165 lab=VSS}
C {decoder_enable.sym} 680 1760 0 0 {name=xenw}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l166 lab=SLEEPB}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l167 lab=WWL_EN}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l168 lab=ENW}
C {devices/lab_pin.sym} 740 1780 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l170 lab=VSS}
T {read wordline drivers} -60 1860 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 1980 0 0 {name=xrwl0}
C {devices/lab_pin.sym} -60 1980 0 0 {name=l171 lab=SEL0}
C {devices/lab_pin.sym} -60 2000 0 0 {name=l172 lab=ENR}
C {devices/lab_pin.sym} 60 1980 0 1 {name=l173 lab=RWL[0]}
C {devices/lab_pin.sym} 60 2000 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 60 2020 0 1 {name=l175 lab=VSS}
C {decoder_driver.sym} 340 1980 0 0 {name=xrwl1}
C {devices/lab_pin.sym} 280 1980 0 0 {name=l176 lab=SEL1}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l177 lab=ENR}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l178 lab=RWL[1]}
C {devices/lab_pin.sym} 400 2000 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 400 2020 0 1 {name=l180 lab=VSS}
C {decoder_driver.sym} 680 1980 0 0 {name=xrwl2}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l181 lab=SEL2}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l182 lab=ENR}
C {devices/lab_pin.sym} 740 1980 0 1 {name=l183 lab=RWL[2]}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 740 2020 0 1 {name=l185 lab=VSS}
C {decoder_driver.sym} 1020 1980 0 0 {name=xrwl3}
C {devices/lab_pin.sym} 960 1980 0 0 {name=l186 lab=SEL3}
C {devices/lab_pin.sym} 960 2000 0 0 {name=l187 lab=ENR}
C {devices/lab_pin.sym} 1080 1980 0 1 {name=l188 lab=RWL[3]}
C {devices/lab_pin.sym} 1080 2000 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1080 2020 0 1 {name=l190 lab=VSS}
C {decoder_driver.sym} 1360 1980 0 0 {name=xrwl4}
C {devices/lab_pin.sym} 1300 1980 0 0 {name=l191 lab=SEL4}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l192 lab=ENR}
C {devices/lab_pin.sym} 1420 1980 0 1 {name=l193 lab=RWL[4]}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1420 2020 0 1 {name=l195 lab=VSS}
C {decoder_driver.sym} 0 2200 0 0 {name=xrwl5}
C {devices/lab_pin.sym} -60 2200 0 0 {name=l196 lab=SEL5}
C {devices/lab_pin.sym} -60 2220 0 0 {name=l197 lab=ENR}
C {devices/lab_pin.sym} 60 2200 0 1 {name=l198 lab=RWL[5]}
C {devices/lab_pin.sym} 60 2220 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 60 2240 0 1 {name=l200 lab=VSS}
C {decoder_driver.sym} 340 2200 0 0 {name=xrwl6}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l201 lab=SEL6}
C {devices/lab_pin.sym} 280 2220 0 0 {name=l202 lab=ENR}
C {devices/lab_pin.sym} 400 2200 0 1 {name=l203 lab=RWL[6]}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 400 2240 0 1 {name=l205 lab=VSS}
C {decoder_driver.sym} 680 2200 0 0 {name=xrwl7}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l206 lab=SEL7}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l207 lab=ENR}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l208 lab=RWL[7]}
C {devices/lab_pin.sym} 740 2220 0 1 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 740 2240 0 1 {name=l210 lab=VSS}
C {decoder_driver.sym} 1020 2200 0 0 {name=xrwl8}
C {devices/lab_pin.sym} 960 2200 0 0 {name=l211 lab=SEL8}
C {devices/lab_pin.sym} 960 2220 0 0 {name=l212 lab=ENR}
C {devices/lab_pin.sym} 1080 2200 0 1 {name=l213 lab=RWL[8]}
C {devices/lab_pin.sym} 1080 2220 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 1080 2240 0 1 {name=l215 lab=VSS}
C {decoder_driver.sym} 1360 2200 0 0 {name=xrwl9}
C {devices/lab_pin.sym} 1300 2200 0 0 {name=l216 lab=SEL9}
C {devices/lab_pin.sym} 1300 2220 0 0 {name=l217 lab=ENR}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l218 lab=RWL[9]}
C {devices/lab_pin.sym} 1420 2220 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 1420 2240 0 1 {name=l220 lab=VSS}
C {decoder_driver.sym} 0 2420 0 0 {name=xrwl10}
C {devices/lab_pin.sym} -60 2420 0 0 {name=l221 lab=SEL10}
C {devices/lab_pin.sym} -60 2440 0 0 {name=l222 lab=ENR}
C {devices/lab_pin.sym} 60 2420 0 1 {name=l223 lab=RWL[10]}
C {devices/lab_pin.sym} 60 2440 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 60 2460 0 1 {name=l225 lab=VSS}
C {decoder_driver.sym} 340 2420 0 0 {name=xrwl11}
C {devices/lab_pin.sym} 280 2420 0 0 {name=l226 lab=SEL11}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l227 lab=ENR}
C {devices/lab_pin.sym} 400 2420 0 1 {name=l228 lab=RWL[11]}
C {devices/lab_pin.sym} 400 2440 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 400 2460 0 1 {name=l230 lab=VSS}
C {decoder_driver.sym} 680 2420 0 0 {name=xrwl12}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l231 lab=SEL12}
C {devices/lab_pin.sym} 620 2440 0 0 {name=l232 lab=ENR}
C {devices/lab_pin.sym} 740 2420 0 1 {name=l233 lab=RWL[12]}
C {devices/lab_pin.sym} 740 2440 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 740 2460 0 1 {name=l235 lab=VSS}
C {decoder_driver.sym} 1020 2420 0 0 {name=xrwl13}
C {devices/lab_pin.sym} 960 2420 0 0 {name=l236 lab=SEL13}
C {devices/lab_pin.sym} 960 2440 0 0 {name=l237 lab=ENR}
C {devices/lab_pin.sym} 1080 2420 0 1 {name=l238 lab=RWL[13]}
C {devices/lab_pin.sym} 1080 2440 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1080 2460 0 1 {name=l240 lab=VSS}
C {decoder_driver.sym} 1360 2420 0 0 {name=xrwl14}
C {devices/lab_pin.sym} 1300 2420 0 0 {name=l241 lab=SEL14}
C {devices/lab_pin.sym} 1300 2440 0 0 {name=l242 lab=ENR}
C {devices/lab_pin.sym} 1420 2420 0 1 {name=l243 lab=RWL[14]}
C {devices/lab_pin.sym} 1420 2440 0 1 {name=l244 lab=VDD}
C {devices/lab_pin.sym} 1420 2460 0 1 {name=l245 lab=VSS}
C {decoder_driver.sym} 0 2640 0 0 {name=xrwl15}
C {devices/lab_pin.sym} -60 2640 0 0 {name=l246 lab=SEL15}
C {devices/lab_pin.sym} -60 2660 0 0 {name=l247 lab=ENR}
C {devices/lab_pin.sym} 60 2640 0 1 {name=l248 lab=RWL[15]}
C {devices/lab_pin.sym} 60 2660 0 1 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 60 2680 0 1 {name=l250 lab=VSS}
T {replica read wordline driver} -60 2740 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 2860 0 0 {name=xrwlr}
C {devices/lab_pin.sym} -60 2860 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} -60 2880 0 0 {name=l252 lab=ENR}
C {devices/lab_pin.sym} 60 2860 0 1 {name=l253 lab=RWLR}
C {devices/lab_pin.sym} 60 2880 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 60 2900 0 1 {name=l255 lab=VSS}
T {same driver and enable as RWL, select tied active} -40 2800 0 0 0.2 0.2 {}
T {write wordline drivers} -60 2960 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 3080 0 0 {name=xwwl0}
C {devices/lab_pin.sym} -60 3080 0 0 {name=l256 lab=SEL0}
C {devices/lab_pin.sym} -60 3100 0 0 {name=l257 lab=ENW}
C {devices/lab_pin.sym} 60 3080 0 1 {name=l258 lab=WWL[0]}
C {devices/lab_pin.sym} 60 3100 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 60 3120 0 1 {name=l260 lab=VSS}
C {decoder_driver.sym} 340 3080 0 0 {name=xwwl1}
C {devices/lab_pin.sym} 280 3080 0 0 {name=l261 lab=SEL1}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l262 lab=ENW}
C {devices/lab_pin.sym} 400 3080 0 1 {name=l263 lab=WWL[1]}
C {devices/lab_pin.sym} 400 3100 0 1 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 400 3120 0 1 {name=l265 lab=VSS}
C {decoder_driver.sym} 680 3080 0 0 {name=xwwl2}
C {devices/lab_pin.sym} 620 3080 0 0 {name=l266 lab=SEL2}
C {devices/lab_pin.sym} 620 3100 0 0 {name=l267 lab=ENW}
C {devices/lab_pin.sym} 740 3080 0 1 {name=l268 lab=WWL[2]}
C {devices/lab_pin.sym} 740 3100 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 740 3120 0 1 {name=l270 lab=VSS}
C {decoder_driver.sym} 1020 3080 0 0 {name=xwwl3}
C {devices/lab_pin.sym} 960 3080 0 0 {name=l271 lab=SEL3}
C {devices/lab_pin.sym} 960 3100 0 0 {name=l272 lab=ENW}
C {devices/lab_pin.sym} 1080 3080 0 1 {name=l273 lab=WWL[3]}
C {devices/lab_pin.sym} 1080 3100 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 1080 3120 0 1 {name=l275 lab=VSS}
C {decoder_driver.sym} 1360 3080 0 0 {name=xwwl4}
C {devices/lab_pin.sym} 1300 3080 0 0 {name=l276 lab=SEL4}
C {devices/lab_pin.sym} 1300 3100 0 0 {name=l277 lab=ENW}
C {devices/lab_pin.sym} 1420 3080 0 1 {name=l278 lab=WWL[4]}
C {devices/lab_pin.sym} 1420 3100 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1420 3120 0 1 {name=l280 lab=VSS}
C {decoder_driver.sym} 0 3300 0 0 {name=xwwl5}
C {devices/lab_pin.sym} -60 3300 0 0 {name=l281 lab=SEL5}
C {devices/lab_pin.sym} -60 3320 0 0 {name=l282 lab=ENW}
C {devices/lab_pin.sym} 60 3300 0 1 {name=l283 lab=WWL[5]}
C {devices/lab_pin.sym} 60 3320 0 1 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 60 3340 0 1 {name=l285 lab=VSS}
C {decoder_driver.sym} 340 3300 0 0 {name=xwwl6}
C {devices/lab_pin.sym} 280 3300 0 0 {name=l286 lab=SEL6}
C {devices/lab_pin.sym} 280 3320 0 0 {name=l287 lab=ENW}
C {devices/lab_pin.sym} 400 3300 0 1 {name=l288 lab=WWL[6]}
C {devices/lab_pin.sym} 400 3320 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 400 3340 0 1 {name=l290 lab=VSS}
C {decoder_driver.sym} 680 3300 0 0 {name=xwwl7}
C {devices/lab_pin.sym} 620 3300 0 0 {name=l291 lab=SEL7}
C {devices/lab_pin.sym} 620 3320 0 0 {name=l292 lab=ENW}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l293 lab=WWL[7]}
C {devices/lab_pin.sym} 740 3320 0 1 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 740 3340 0 1 {name=l295 lab=VSS}
C {decoder_driver.sym} 1020 3300 0 0 {name=xwwl8}
C {devices/lab_pin.sym} 960 3300 0 0 {name=l296 lab=SEL8}
C {devices/lab_pin.sym} 960 3320 0 0 {name=l297 lab=ENW}
C {devices/lab_pin.sym} 1080 3300 0 1 {name=l298 lab=WWL[8]}
C {devices/lab_pin.sym} 1080 3320 0 1 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1080 3340 0 1 {name=l300 lab=VSS}
C {decoder_driver.sym} 1360 3300 0 0 {name=xwwl9}
C {devices/lab_pin.sym} 1300 3300 0 0 {name=l301 lab=SEL9}
C {devices/lab_pin.sym} 1300 3320 0 0 {name=l302 lab=ENW}
C {devices/lab_pin.sym} 1420 3300 0 1 {name=l303 lab=WWL[9]}
C {devices/lab_pin.sym} 1420 3320 0 1 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1420 3340 0 1 {name=l305 lab=VSS}
C {decoder_driver.sym} 0 3520 0 0 {name=xwwl10}
C {devices/lab_pin.sym} -60 3520 0 0 {name=l306 lab=SEL10}
C {devices/lab_pin.sym} -60 3540 0 0 {name=l307 lab=ENW}
C {devices/lab_pin.sym} 60 3520 0 1 {name=l308 lab=WWL[10]}
C {devices/lab_pin.sym} 60 3540 0 1 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 60 3560 0 1 {name=l310 lab=VSS}
C {decoder_driver.sym} 340 3520 0 0 {name=xwwl11}
C {devices/lab_pin.sym} 280 3520 0 0 {name=l311 lab=SEL11}
C {devices/lab_pin.sym} 280 3540 0 0 {name=l312 lab=ENW}
C {devices/lab_pin.sym} 400 3520 0 1 {name=l313 lab=WWL[11]}
C {devices/lab_pin.sym} 400 3540 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} 400 3560 0 1 {name=l315 lab=VSS}
C {decoder_driver.sym} 680 3520 0 0 {name=xwwl12}
C {devices/lab_pin.sym} 620 3520 0 0 {name=l316 lab=SEL12}
C {devices/lab_pin.sym} 620 3540 0 0 {name=l317 lab=ENW}
C {devices/lab_pin.sym} 740 3520 0 1 {name=l318 lab=WWL[12]}
C {devices/lab_pin.sym} 740 3540 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 740 3560 0 1 {name=l320 lab=VSS}
C {decoder_driver.sym} 1020 3520 0 0 {name=xwwl13}
C {devices/lab_pin.sym} 960 3520 0 0 {name=l321 lab=SEL13}
C {devices/lab_pin.sym} 960 3540 0 0 {name=l322 lab=ENW}
C {devices/lab_pin.sym} 1080 3520 0 1 {name=l323 lab=WWL[13]}
C {devices/lab_pin.sym} 1080 3540 0 1 {name=l324 lab=VDD}
C {devices/lab_pin.sym} 1080 3560 0 1 {name=l325 lab=VSS}
C {decoder_driver.sym} 1360 3520 0 0 {name=xwwl14}
C {devices/lab_pin.sym} 1300 3520 0 0 {name=l326 lab=SEL14}
C {devices/lab_pin.sym} 1300 3540 0 0 {name=l327 lab=ENW}
C {devices/lab_pin.sym} 1420 3520 0 1 {name=l328 lab=WWL[14]}
C {devices/lab_pin.sym} 1420 3540 0 1 {name=l329 lab=VDD}
C {devices/lab_pin.sym} 1420 3560 0 1 {name=l330 lab=VSS}
C {decoder_driver.sym} 0 3740 0 0 {name=xwwl15}
C {devices/lab_pin.sym} -60 3740 0 0 {name=l331 lab=SEL15}
C {devices/lab_pin.sym} -60 3760 0 0 {name=l332 lab=ENW}
C {devices/lab_pin.sym} 60 3740 0 1 {name=l333 lab=WWL[15]}
C {devices/lab_pin.sym} 60 3760 0 1 {name=l334 lab=VDD}
C {devices/lab_pin.sym} 60 3780 0 1 {name=l335 lab=VSS}
T {dummy row path, rising and falling select copies} -60 3840 0 0 0.35 0.35 {}
C {decoder_dff_rise.sym} 0 3960 0 0 {name=xdff_rise}
C {devices/lab_pin.sym} -60 3960 0 0 {name=l336 lab=CKP}
C {devices/lab_pin.sym} -60 3980 0 0 {name=l337 lab=CKN}
C {devices/lab_pin.sym} 60 3960 0 1 {name=l338 lab=DQR}
C {devices/lab_pin.sym} 60 3980 0 1 {name=l339 lab=DQBR}
C {devices/lab_pin.sym} 60 4000 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 60 4020 0 1 {name=l341 lab=VSS}
T {Q rises at every CLK rise, as a row being selected} -40 3900 0 0 0.2 0.2 {}
C {decoder_dff_fall.sym} 340 3960 0 0 {name=xdff_fall}
C {devices/lab_pin.sym} 280 3960 0 0 {name=l342 lab=CKP}
C {devices/lab_pin.sym} 280 3980 0 0 {name=l343 lab=CKN}
C {devices/lab_pin.sym} 400 3960 0 1 {name=l344 lab=DQF}
C {devices/lab_pin.sym} 400 3980 0 1 {name=l345 lab=DQBF}
C {devices/lab_pin.sym} 400 4000 0 1 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 400 4020 0 1 {name=l347 lab=VSS}
T {Q falls at every CLK rise, as a row being released} 300 3900 0 0 0.2 0.2 {}
C {decoder_predec.sym} 680 3960 0 0 {name=xpre_rise}
C {devices/lab_pin.sym} 620 3960 0 0 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 620 3980 0 0 {name=l349 lab=DQR}
C {devices/lab_pin.sym} 740 3960 0 1 {name=l350 lab=DPABR}
C {devices/lab_pin.sym} 740 3980 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 740 4000 0 1 {name=l352 lab=VSS}
C {decoder_predec.sym} 1020 3960 0 0 {name=xpre_fall}
C {devices/lab_pin.sym} 960 3960 0 0 {name=l353 lab=VDD}
C {devices/lab_pin.sym} 960 3980 0 0 {name=l354 lab=DQF}
C {devices/lab_pin.sym} 1080 3960 0 1 {name=l355 lab=DPABF}
C {devices/lab_pin.sym} 1080 3980 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 1080 4000 0 1 {name=l357 lab=VSS}
C {decoder_select.sym} 1360 3960 0 0 {name=xsel_fall}
C {devices/lab_pin.sym} 1300 3960 0 0 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 1300 3980 0 0 {name=l359 lab=DPABF}
C {devices/lab_pin.sym} 1420 3960 0 1 {name=l360 lab=DSELF}
C {devices/lab_pin.sym} 1420 3980 0 1 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 1420 4000 0 1 {name=l362 lab=VSS}
T {falling select copy} 1320 3900 0 0 0.2 0.2 {}
C {decoder_select.sym} 0 4180 0 0 {name=xsel_rise}
C {devices/lab_pin.sym} -60 4180 0 0 {name=l363 lab=VSS}
C {devices/lab_pin.sym} -60 4200 0 0 {name=l364 lab=DPABR}
C {devices/lab_pin.sym} 60 4180 0 1 {name=l365 lab=DSEL}
C {devices/lab_pin.sym} 60 4200 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 60 4220 0 1 {name=l367 lab=VSS}
T {rising select copy} -40 4120 0 0 0.2 0.2 {}
C {decoder_inv.sym} 340 4180 0 0 {name=xdone0}
C {devices/lab_pin.sym} 280 4180 0 0 {name=l368 lab=DSEL}
C {devices/lab_pin.sym} 400 4180 0 1 {name=l369 lab=DSELB}
C {devices/lab_pin.sym} 400 4200 0 1 {name=l370 lab=VDD}
C {devices/lab_pin.sym} 400 4220 0 1 {name=l371 lab=VSS}
C {decoder_done.sym} 680 4180 0 0 {name=xdone1}
C {devices/lab_pin.sym} 620 4180 0 0 {name=l372 lab=DSELB}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l373 lab=DSELF}
C {devices/lab_pin.sym} 740 4180 0 1 {name=l374 lab=DEC_DONE}
C {devices/lab_pin.sym} 740 4200 0 1 {name=l375 lab=VDD}
C {devices/lab_pin.sym} 740 4220 0 1 {name=l376 lab=VSS}
T {DEC_DONE rises once both copies have settled} 640 4120 0 0 0.2 0.2 {}
T {dummy path loads, as on the real lines} -60 4280 0 0 0.35 0.35 {}
C {decoder_predec.sym} 0 4400 0 0 {name=xload_q0}
C {devices/lab_pin.sym} -60 4400 0 0 {name=l377 lab=VDD}
C {devices/lab_pin.sym} -60 4420 0 0 {name=l378 lab=DQR}
C {devices/lab_pin.sym} 60 4400 0 1 {name=l379 lab=DL0}
C {devices/lab_pin.sym} 60 4420 0 1 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 60 4440 0 1 {name=l381 lab=VSS}
T {Q and QB each see two predecoder inputs} -40 4340 0 0 0.2 0.2 {}
C {decoder_predec.sym} 340 4400 0 0 {name=xload_q1}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l382 lab=VDD}
C {devices/lab_pin.sym} 280 4420 0 0 {name=l383 lab=DQBR}
C {devices/lab_pin.sym} 400 4400 0 1 {name=l384 lab=DL1}
C {devices/lab_pin.sym} 400 4420 0 1 {name=l385 lab=VDD}
C {devices/lab_pin.sym} 400 4440 0 1 {name=l386 lab=VSS}
C {decoder_predec.sym} 680 4400 0 0 {name=xload_q2}
C {devices/lab_pin.sym} 620 4400 0 0 {name=l387 lab=VDD}
C {devices/lab_pin.sym} 620 4420 0 0 {name=l388 lab=DQBR}
C {devices/lab_pin.sym} 740 4400 0 1 {name=l389 lab=DL2}
C {devices/lab_pin.sym} 740 4420 0 1 {name=l390 lab=VDD}
C {devices/lab_pin.sym} 740 4440 0 1 {name=l391 lab=VSS}
C {decoder_predec.sym} 1020 4400 0 0 {name=xload_q3}
C {devices/lab_pin.sym} 960 4400 0 0 {name=l392 lab=VDD}
C {devices/lab_pin.sym} 960 4420 0 0 {name=l393 lab=DQF}
C {devices/lab_pin.sym} 1080 4400 0 1 {name=l394 lab=DL3}
C {devices/lab_pin.sym} 1080 4420 0 1 {name=l395 lab=VDD}
C {devices/lab_pin.sym} 1080 4440 0 1 {name=l396 lab=VSS}
C {decoder_predec.sym} 1360 4400 0 0 {name=xload_q4}
C {devices/lab_pin.sym} 1300 4400 0 0 {name=l397 lab=VDD}
C {devices/lab_pin.sym} 1300 4420 0 0 {name=l398 lab=DQBF}
C {devices/lab_pin.sym} 1420 4400 0 1 {name=l399 lab=DL4}
C {devices/lab_pin.sym} 1420 4420 0 1 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 1420 4440 0 1 {name=l401 lab=VSS}
C {decoder_predec.sym} 0 4620 0 0 {name=xload_q5}
C {devices/lab_pin.sym} -60 4620 0 0 {name=l402 lab=VDD}
C {devices/lab_pin.sym} -60 4640 0 0 {name=l403 lab=DQBF}
C {devices/lab_pin.sym} 60 4620 0 1 {name=l404 lab=DL5}
C {devices/lab_pin.sym} 60 4640 0 1 {name=l405 lab=VDD}
C {devices/lab_pin.sym} 60 4660 0 1 {name=l406 lab=VSS}
C {decoder_select.sym} 340 4620 0 0 {name=xload_p6}
C {devices/lab_pin.sym} 280 4620 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 280 4640 0 0 {name=l408 lab=DPABR}
C {devices/lab_pin.sym} 400 4620 0 1 {name=l409 lab=DL6}
C {devices/lab_pin.sym} 400 4640 0 1 {name=l410 lab=VDD}
C {devices/lab_pin.sym} 400 4660 0 1 {name=l411 lab=VSS}
T {a predecoder line sees four selects} 300 4560 0 0 0.2 0.2 {}
C {decoder_select.sym} 680 4620 0 0 {name=xload_p7}
C {devices/lab_pin.sym} 620 4620 0 0 {name=l412 lab=VSS}
C {devices/lab_pin.sym} 620 4640 0 0 {name=l413 lab=DPABR}
C {devices/lab_pin.sym} 740 4620 0 1 {name=l414 lab=DL7}
C {devices/lab_pin.sym} 740 4640 0 1 {name=l415 lab=VDD}
C {devices/lab_pin.sym} 740 4660 0 1 {name=l416 lab=VSS}
C {decoder_select.sym} 1020 4620 0 0 {name=xload_p8}
C {devices/lab_pin.sym} 960 4620 0 0 {name=l417 lab=VSS}
C {devices/lab_pin.sym} 960 4640 0 0 {name=l418 lab=DPABR}
C {devices/lab_pin.sym} 1080 4620 0 1 {name=l419 lab=DL8}
C {devices/lab_pin.sym} 1080 4640 0 1 {name=l420 lab=VDD}
C {devices/lab_pin.sym} 1080 4660 0 1 {name=l421 lab=VSS}
C {decoder_select.sym} 1360 4620 0 0 {name=xload_p9}
C {devices/lab_pin.sym} 1300 4620 0 0 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 1300 4640 0 0 {name=l423 lab=DPABF}
C {devices/lab_pin.sym} 1420 4620 0 1 {name=l424 lab=DL9}
C {devices/lab_pin.sym} 1420 4640 0 1 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 1420 4660 0 1 {name=l426 lab=VSS}
T {a predecoder line sees four selects} 1320 4560 0 0 0.2 0.2 {}
C {decoder_select.sym} 0 4840 0 0 {name=xload_p10}
C {devices/lab_pin.sym} -60 4840 0 0 {name=l427 lab=VSS}
C {devices/lab_pin.sym} -60 4860 0 0 {name=l428 lab=DPABF}
C {devices/lab_pin.sym} 60 4840 0 1 {name=l429 lab=DL10}
C {devices/lab_pin.sym} 60 4860 0 1 {name=l430 lab=VDD}
C {devices/lab_pin.sym} 60 4880 0 1 {name=l431 lab=VSS}
C {decoder_select.sym} 340 4840 0 0 {name=xload_p11}
C {devices/lab_pin.sym} 280 4840 0 0 {name=l432 lab=VSS}
C {devices/lab_pin.sym} 280 4860 0 0 {name=l433 lab=DPABF}
C {devices/lab_pin.sym} 400 4840 0 1 {name=l434 lab=DL11}
C {devices/lab_pin.sym} 400 4860 0 1 {name=l435 lab=VDD}
C {devices/lab_pin.sym} 400 4880 0 1 {name=l436 lab=VSS}
C {decoder_driver.sym} 680 4840 0 0 {name=xload_s12}
C {devices/lab_pin.sym} 620 4840 0 0 {name=l437 lab=DSEL}
C {devices/lab_pin.sym} 620 4860 0 0 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 740 4840 0 1 {name=l439 lab=DL12}
C {devices/lab_pin.sym} 740 4860 0 1 {name=l440 lab=VDD}
C {devices/lab_pin.sym} 740 4880 0 1 {name=l441 lab=VSS}
T {a select sees two drivers, held off} 640 4780 0 0 0.2 0.2 {}
C {decoder_driver.sym} 1020 4840 0 0 {name=xload_s13}
C {devices/lab_pin.sym} 960 4840 0 0 {name=l442 lab=DSEL}
C {devices/lab_pin.sym} 960 4860 0 0 {name=l443 lab=VSS}
C {devices/lab_pin.sym} 1080 4840 0 1 {name=l444 lab=DL13}
C {devices/lab_pin.sym} 1080 4860 0 1 {name=l445 lab=VDD}
C {devices/lab_pin.sym} 1080 4880 0 1 {name=l446 lab=VSS}
C {decoder_driver.sym} 1360 4840 0 0 {name=xload_s14}
C {devices/lab_pin.sym} 1300 4840 0 0 {name=l447 lab=DSELF}
C {devices/lab_pin.sym} 1300 4860 0 0 {name=l448 lab=VSS}
C {devices/lab_pin.sym} 1420 4840 0 1 {name=l449 lab=DL14}
C {devices/lab_pin.sym} 1420 4860 0 1 {name=l450 lab=VDD}
C {devices/lab_pin.sym} 1420 4880 0 1 {name=l451 lab=VSS}
T {a select sees two drivers, held off} 1320 4780 0 0 0.2 0.2 {}
C {decoder_driver.sym} 0 5060 0 0 {name=xload_s15}
C {devices/lab_pin.sym} -60 5060 0 0 {name=l452 lab=DSELF}
C {devices/lab_pin.sym} -60 5080 0 0 {name=l453 lab=VSS}
C {devices/lab_pin.sym} 60 5060 0 1 {name=l454 lab=DL15}
C {devices/lab_pin.sym} 60 5080 0 1 {name=l455 lab=VDD}
C {devices/lab_pin.sym} 60 5100 0 1 {name=l456 lab=VSS}
