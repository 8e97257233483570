v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
decoder.sch : clock buffer, address register, predecode and row drivers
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
T {CLKI clocks every register of the macro: this block, the timer and the write drivers.} -400 -640 0 0 0.2 0.2 {}
T {clock buffer} -60 -100 0 0 0.35 0.35 {}
C {decoder_clkn.sym} 0 20 0 0 {name=xclkn}
C {devices/lab_pin.sym} -60 20 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 60 20 0 1 {name=l2 lab=CKN}
C {devices/lab_pin.sym} 60 40 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 60 0 1 {name=l4 lab=VSS}
T {one small gate on the CLK pin} -40 -40 0 0 0.2 0.2 {}
C {decoder_clkp.sym} 400 20 0 0 {name=xclkp}
C {devices/lab_pin.sym} 340 20 0 0 {name=l5 lab=CKN}
C {devices/lab_pin.sym} 460 20 0 1 {name=l6 lab=CLKI}
C {devices/lab_pin.sym} 460 40 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 460 60 0 1 {name=l8 lab=VSS}
T {address register} -60 140 0 0 0.35 0.35 {}
C {decoder_dff.sym} 0 260 0 0 {name=xaddr0}
C {devices/lab_pin.sym} -60 260 0 0 {name=l9 lab=CLKI}
C {devices/lab_pin.sym} -60 280 0 0 {name=l10 lab=A[0]}
C {devices/lab_pin.sym} 60 260 0 1 {name=l11 lab=AQ0}
C {devices/lab_pin.sym} 60 280 0 1 {name=l12 lab=AQB0}
C {devices/lab_pin.sym} 60 300 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 60 320 0 1 {name=l14 lab=VSS}
C {decoder_dff.sym} 400 260 0 0 {name=xaddr1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l15 lab=CLKI}
C {devices/lab_pin.sym} 340 280 0 0 {name=l16 lab=A[1]}
C {devices/lab_pin.sym} 460 260 0 1 {name=l17 lab=AQ1}
C {devices/lab_pin.sym} 460 280 0 1 {name=l18 lab=AQB1}
C {devices/lab_pin.sym} 460 300 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 460 320 0 1 {name=l20 lab=VSS}
C {decoder_dff.sym} 800 260 0 0 {name=xaddr2}
C {devices/lab_pin.sym} 740 260 0 0 {name=l21 lab=CLKI}
C {devices/lab_pin.sym} 740 280 0 0 {name=l22 lab=A[2]}
C {devices/lab_pin.sym} 860 260 0 1 {name=l23 lab=AQ2}
C {devices/lab_pin.sym} 860 280 0 1 {name=l24 lab=AQB2}
C {devices/lab_pin.sym} 860 300 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 860 320 0 1 {name=l26 lab=VSS}
C {decoder_dff.sym} 1200 260 0 0 {name=xaddr3}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l27 lab=CLKI}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l28 lab=A[3]}
C {devices/lab_pin.sym} 1260 260 0 1 {name=l29 lab=AQ3}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l30 lab=AQB3}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l32 lab=VSS}
T {predecoders, PAB and PBB active low} -60 380 0 0 0.35 0.35 {}
C {decoder_predec.sym} 0 500 0 0 {name=xpa0}
C {devices/lab_pin.sym} -60 500 0 0 {name=l33 lab=AQB1}
C {devices/lab_pin.sym} -60 520 0 0 {name=l34 lab=AQB0}
C {devices/lab_pin.sym} 60 500 0 1 {name=l35 lab=PAB0}
C {devices/lab_pin.sym} 60 520 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 60 540 0 1 {name=l37 lab=VSS}
C {decoder_predec.sym} 400 500 0 0 {name=xpa1}
C {devices/lab_pin.sym} 340 500 0 0 {name=l38 lab=AQB1}
C {devices/lab_pin.sym} 340 520 0 0 {name=l39 lab=AQ0}
C {devices/lab_pin.sym} 460 500 0 1 {name=l40 lab=PAB1}
C {devices/lab_pin.sym} 460 520 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 460 540 0 1 {name=l42 lab=VSS}
C {decoder_predec.sym} 800 500 0 0 {name=xpa2}
C {devices/lab_pin.sym} 740 500 0 0 {name=l43 lab=AQ1}
C {devices/lab_pin.sym} 740 520 0 0 {name=l44 lab=AQB0}
C {devices/lab_pin.sym} 860 500 0 1 {name=l45 lab=PAB2}
C {devices/lab_pin.sym} 860 520 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 860 540 0 1 {name=l47 lab=VSS}
C {decoder_predec.sym} 1200 500 0 0 {name=xpa3}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l48 lab=AQ1}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l49 lab=AQ0}
C {devices/lab_pin.sym} 1260 500 0 1 {name=l50 lab=PAB3}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l52 lab=VSS}
C {decoder_predec.sym} 0 720 0 0 {name=xpb0}
C {devices/lab_pin.sym} -60 720 0 0 {name=l53 lab=AQB3}
C {devices/lab_pin.sym} -60 740 0 0 {name=l54 lab=AQB2}
C {devices/lab_pin.sym} 60 720 0 1 {name=l55 lab=PBB0}
C {devices/lab_pin.sym} 60 740 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 60 760 0 1 {name=l57 lab=VSS}
C {decoder_predec.sym} 400 720 0 0 {name=xpb1}
C {devices/lab_pin.sym} 340 720 0 0 {name=l58 lab=AQB3}
C {devices/lab_pin.sym} 340 740 0 0 {name=l59 lab=AQ2}
C {devices/lab_pin.sym} 460 720 0 1 {name=l60 lab=PBB1}
C {devices/lab_pin.sym} 460 740 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 460 760 0 1 {name=l62 lab=VSS}
C {decoder_predec.sym} 800 720 0 0 {name=xpb2}
C {devices/lab_pin.sym} 740 720 0 0 {name=l63 lab=AQ3}
C {devices/lab_pin.sym} 740 740 0 0 {name=l64 lab=AQB2}
C {devices/lab_pin.sym} 860 720 0 1 {name=l65 lab=PBB2}
C {devices/lab_pin.sym} 860 740 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 860 760 0 1 {name=l67 lab=VSS}
C {decoder_predec.sym} 1200 720 0 0 {name=xpb3}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l68 lab=AQ3}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l69 lab=AQ2}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l70 lab=PBB3}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1260 760 0 1 {name=l72 lab=VSS}
T {row selects} -60 840 0 0 0.35 0.35 {}
C {decoder_select.sym} 0 960 0 0 {name=xsel0}
C {devices/lab_pin.sym} -60 960 0 0 {name=l73 lab=PBB0}
C {devices/lab_pin.sym} -60 980 0 0 {name=l74 lab=PAB0}
C {devices/lab_pin.sym} 60 960 0 1 {name=l75 lab=SEL0}
C {devices/lab_pin.sym} 60 980 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 60 1000 0 1 {name=l77 lab=VSS}
C {decoder_select.sym} 400 960 0 0 {name=xsel1}
C {devices/lab_pin.sym} 340 960 0 0 {name=l78 lab=PBB0}
C {devices/lab_pin.sym} 340 980 0 0 {name=l79 lab=PAB1}
C {devices/lab_pin.sym} 460 960 0 1 {name=l80 lab=SEL1}
C {devices/lab_pin.sym} 460 980 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 460 1000 0 1 {name=l82 lab=VSS}
C {decoder_select.sym} 800 960 0 0 {name=xsel2}
C {devices/lab_pin.sym} 740 960 0 0 {name=l83 lab=PBB0}
C {devices/lab_pin.sym} 740 980 0 0 {name=l84 lab=PAB2}
C {devices/lab_pin.sym} 860 960 0 1 {name=l85 lab=SEL2}
C {devices/lab_pin.sym} 860 980 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l87 lab=VSS}
C {decoder_select.sym} 1200 960 0 0 {name=xsel3}
C {devices/lab_pin.sym} 1140 960 0 0 {name=l88 lab=PBB0}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l89 lab=PAB3}
C {devices/lab_pin.sym} 1260 960 0 1 {name=l90 lab=SEL3}
C {devices/lab_pin.sym} 1260 980 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l92 lab=VSS}
C {decoder_select.sym} 0 1180 0 0 {name=xsel4}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l93 lab=PBB1}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l94 lab=PAB0}
C {devices/lab_pin.sym} 60 1180 0 1 {name=l95 lab=SEL4}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 60 1220 0 1 {name=l97 lab=VSS}
C {decoder_select.sym} 400 1180 0 0 {name=xsel5}
C {devices/lab_pin.sym} 340 1180 0 0 {name=l98 lab=PBB1}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l99 lab=PAB1}
C {devices/lab_pin.sym} 460 1180 0 1 {name=l100 lab=SEL5}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 460 1220 0 1 {name=l102 lab=VSS}
C {decoder_select.sym} 800 1180 0 0 {name=xsel6}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l103 lab=PBB1}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l104 lab=PAB2}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l105 lab=SEL6}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l107 lab=VSS}
C {decoder_select.sym} 1200 1180 0 0 {name=xsel7}
C {devices/lab_pin.sym} 1140 1180 0 0 {name=l108 lab=PBB1}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l109 lab=PAB3}
C {devices/lab_pin.sym} 1260 1180 0 1 {name=l110 lab=SEL7}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1260 1220 0 1 {name=l112 lab=VSS}
C {decoder_select.sym} 0 1400 0 0 {name=xsel8}
C {devices/lab_pin.sym} -60 1400 0 0 {name=l113 lab=PBB2}
C {devices/lab_pin.sym} -60 1420 0 0 {name=l114 lab=PAB0}
C {devices/lab_pin.sym} 60 1400 0 1 {name=l115 lab=SEL8}
C {devices/lab_pin.sym} 60 1420 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 60 1440 0 1 {name=l117 lab=VSS}
C {decoder_select.sym} 400 1400 0 0 {name=xsel9}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l118 lab=PBB2}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l119 lab=PAB1}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l120 lab=SEL9}
C {devices/lab_pin.sym} 460 1420 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 460 1440 0 1 {name=l122 lab=VSS}
C {decoder_select.sym} 800 1400 0 0 {name=xsel10}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l123 lab=PBB2}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l124 lab=PAB2}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l125 lab=SEL10}
C {devices/lab_pin.sym} 860 1420 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l127 lab=VSS}
C {decoder_select.sym} 1200 1400 0 0 {name=xsel11}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l128 lab=PBB2}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=l129 lab=PAB3}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l130 lab=SEL11}
C {devices/lab_pin.sym} 1260 1420 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1260 1440 0 1 {name=l132 lab=VSS}
C {decoder_select.sym} 0 1620 0 0 {name=xsel12}
C {devices/lab_pin.sym} -60 1620 0 0 {name=l133 lab=PBB3}
C {devices/lab_pin.sym} -60 1640 0 0 {name=l134 lab=PAB0}
C {devices/lab_pin.sym} 60 1620 0 1 {name=l135 lab=SEL12}
C {devices/lab_pin.sym} 60 1640 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 60 1660 0 1 {name=l137 lab=VSS}
C {decoder_select.sym} 400 1620 0 0 {name=xsel13}
C {devices/lab_pin.sym} 340 1620 0 0 {name=l138 lab=PBB3}
C {devices/lab_pin.sym} 340 1640 0 0 {name=l139 lab=PAB1}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l140 lab=SEL13}
C {devices/lab_pin.sym} 460 1640 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 460 1660 0 1 {name=l142 lab=VSS}
C {decoder_select.sym} 800 1620 0 0 {name=xsel14}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l143 lab=PBB3}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l144 lab=PAB2}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l145 lab=SEL14}
C {devices/lab_pin.sym} 860 1640 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 860 1660 0 1 {name=l147 lab=VSS}
C {decoder_select.sym} 1200 1620 0 0 {name=xsel15}
C {devices/lab_pin.sym} 1140 1620 0 0 {name=l148 lab=PBB3}
C {devices/lab_pin.sym} 1140 1640 0 0 {name=l149 lab=PAB3}
C {devices/lab_pin.sym} 1260 1620 0 1 {name=l150 lab=SEL15}
C {devices/lab_pin.sym} 1260 1640 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1260 1660 0 1 {name=l152 lab=VSS}
T {enables, forced low in sleep} -60 1740 0 0 0.35 0.35 {}
C {decoder_inv.sym} 0 1860 0 0 {name=xsleep}
C {devices/lab_pin.sym} -60 1860 0 0 {name=l153 lab=SLEEP}
C {devices/lab_pin.sym} 60 1860 0 1 {name=l154 lab=SLEEPB}
C {devices/lab_pin.sym} 60 1880 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 60 1900 0 1 {name=l156 lab=VSS}
C {decoder_enable.sym} 400 1860 0 0 {name=xenr}
C {devices/lab_pin.sym} 340 1860 0 0 {name=l157 lab=SLEEPB}
C {devices/lab_pin.sym} 340 1880 0 0 {name=l158 lab=RWL_EN}
C {devices/lab_pin.sym} 460 1860 0 1 {name=l159 lab=ENR}
C {devices/lab_pin.sym} 460 1880 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 460 1900 0 1 {name=l161 lab=VSS}
C {decoder_enable.sym} 800 1860 0 0 {name=xenw}
C {devices/lab_pin.sym} 740 1860 0 0 {name=l162 lab=SLEEPB}
C {devices/lab_pin.sym} 740 1880 0 0 {name=l163 lab=WWL_EN}
C {devices/lab_pin.sym} 860 1860 0 1 {name=l164 lab=ENW}
C {devices/lab_pin.sym} 860 1880 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l166 lab=VSS}
T {read wordline drivers} -60 1980 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 2100 0 0 {name=xrwl0}
C {devices/lab_pin.sym} -60 2100 0 0 {name=l167 lab=SEL0}
C {devices/lab_pin.sym} -60 2120 0 0 {name=l168 lab=ENR}
C {devices/lab_pin.sym} 60 2100 0 1 {name=l169 lab=RWL[0]}
C {devices/lab_pin.sym} 60 2120 0 1 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 60 2140 0 1 {name=l171 lab=VSS}
C {decoder_driver.sym} 400 2100 0 0 {name=xrwl1}
C {devices/lab_pin.sym} 340 2100 0 0 {name=l172 lab=SEL1}
C {devices/lab_pin.sym} 340 2120 0 0 {name=l173 lab=ENR}
C {devices/lab_pin.sym} 460 2100 0 1 {name=l174 lab=RWL[1]}
C {devices/lab_pin.sym} 460 2120 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 460 2140 0 1 {name=l176 lab=VSS}
C {decoder_driver.sym} 800 2100 0 0 {name=xrwl2}
C {devices/lab_pin.sym} 740 2100 0 0 {name=l177 lab=SEL2}
C {devices/lab_pin.sym} 740 2120 0 0 {name=l178 lab=ENR}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l179 lab=RWL[2]}
C {devices/lab_pin.sym} 860 2120 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 860 2140 0 1 {name=l181 lab=VSS}
C {decoder_driver.sym} 1200 2100 0 0 {name=xrwl3}
C {devices/lab_pin.sym} 1140 2100 0 0 {name=l182 lab=SEL3}
C {devices/lab_pin.sym} 1140 2120 0 0 {name=l183 lab=ENR}
C {devices/lab_pin.sym} 1260 2100 0 1 {name=l184 lab=RWL[3]}
C {devices/lab_pin.sym} 1260 2120 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1260 2140 0 1 {name=l186 lab=VSS}
C {decoder_driver.sym} 0 2320 0 0 {name=xrwl4}
C {devices/lab_pin.sym} -60 2320 0 0 {name=l187 lab=SEL4}
C {devices/lab_pin.sym} -60 2340 0 0 {name=l188 lab=ENR}
C {devices/lab_pin.sym} 60 2320 0 1 {name=l189 lab=RWL[4]}
C {devices/lab_pin.sym} 60 2340 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 60 2360 0 1 {name=l191 lab=VSS}
C {decoder_driver.sym} 400 2320 0 0 {name=xrwl5}
C {devices/lab_pin.sym} 340 2320 0 0 {name=l192 lab=SEL5}
C {devices/lab_pin.sym} 340 2340 0 0 {name=l193 lab=ENR}
C {devices/lab_pin.sym} 460 2320 0 1 {name=l194 lab=RWL[5]}
C {devices/lab_pin.sym} 460 2340 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 460 2360 0 1 {name=l196 lab=VSS}
C {decoder_driver.sym} 800 2320 0 0 {name=xrwl6}
C {devices/lab_pin.sym} 740 2320 0 0 {name=l197 lab=SEL6}
C {devices/lab_pin.sym} 740 2340 0 0 {name=l198 lab=ENR}
C {devices/lab_pin.sym} 860 2320 0 1 {name=l199 lab=RWL[6]}
C {devices/lab_pin.sym} 860 2340 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 860 2360 0 1 {name=l201 lab=VSS}
C {decoder_driver.sym} 1200 2320 0 0 {name=xrwl7}
C {devices/lab_pin.sym} 1140 2320 0 0 {name=l202 lab=SEL7}
C {devices/lab_pin.sym} 1140 2340 0 0 {name=l203 lab=ENR}
C {devices/lab_pin.sym} 1260 2320 0 1 {name=l204 lab=RWL[7]}
C {devices/lab_pin.sym} 1260 2340 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 1260 2360 0 1 {name=l206 lab=VSS}
C {decoder_driver.sym} 0 2540 0 0 {name=xrwl8}
C {devices/lab_pin.sym} -60 2540 0 0 {name=l207 lab=SEL8}
C {devices/lab_pin.sym} -60 2560 0 0 {name=l208 lab=ENR}
C {devices/lab_pin.sym} 60 2540 0 1 {name=l209 lab=RWL[8]}
C {devices/lab_pin.sym} 60 2560 0 1 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 60 2580 0 1 {name=l211 lab=VSS}
C {decoder_driver.sym} 400 2540 0 0 {name=xrwl9}
C {devices/lab_pin.sym} 340 2540 0 0 {name=l212 lab=SEL9}
C {devices/lab_pin.sym} 340 2560 0 0 {name=l213 lab=ENR}
C {devices/lab_pin.sym} 460 2540 0 1 {name=l214 lab=RWL[9]}
C {devices/lab_pin.sym} 460 2560 0 1 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 460 2580 0 1 {name=l216 lab=VSS}
C {decoder_driver.sym} 800 2540 0 0 {name=xrwl10}
C {devices/lab_pin.sym} 740 2540 0 0 {name=l217 lab=SEL10}
C {devices/lab_pin.sym} 740 2560 0 0 {name=l218 lab=ENR}
C {devices/lab_pin.sym} 860 2540 0 1 {name=l219 lab=RWL[10]}
C {devices/lab_pin.sym} 860 2560 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 860 2580 0 1 {name=l221 lab=VSS}
C {decoder_driver.sym} 1200 2540 0 0 {name=xrwl11}
C {devices/lab_pin.sym} 1140 2540 0 0 {name=l222 lab=SEL11}
C {devices/lab_pin.sym} 1140 2560 0 0 {name=l223 lab=ENR}
C {devices/lab_pin.sym} 1260 2540 0 1 {name=l224 lab=RWL[11]}
C {devices/lab_pin.sym} 1260 2560 0 1 {name=l225 lab=VDD}
C {devices/lab_pin.sym} 1260 2580 0 1 {name=l226 lab=VSS}
C {decoder_driver.sym} 0 2760 0 0 {name=xrwl12}
C {devices/lab_pin.sym} -60 2760 0 0 {name=l227 lab=SEL12}
C {devices/lab_pin.sym} -60 2780 0 0 {name=l228 lab=ENR}
C {devices/lab_pin.sym} 60 2760 0 1 {name=l229 lab=RWL[12]}
C {devices/lab_pin.sym} 60 2780 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 60 2800 0 1 {name=l231 lab=VSS}
C {decoder_driver.sym} 400 2760 0 0 {name=xrwl13}
C {devices/lab_pin.sym} 340 2760 0 0 {name=l232 lab=SEL13}
C {devices/lab_pin.sym} 340 2780 0 0 {name=l233 lab=ENR}
C {devices/lab_pin.sym} 460 2760 0 1 {name=l234 lab=RWL[13]}
C {devices/lab_pin.sym} 460 2780 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 460 2800 0 1 {name=l236 lab=VSS}
C {decoder_driver.sym} 800 2760 0 0 {name=xrwl14}
C {devices/lab_pin.sym} 740 2760 0 0 {name=l237 lab=SEL14}
C {devices/lab_pin.sym} 740 2780 0 0 {name=l238 lab=ENR}
C {devices/lab_pin.sym} 860 2760 0 1 {name=l239 lab=RWL[14]}
C {devices/lab_pin.sym} 860 2780 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 860 2800 0 1 {name=l241 lab=VSS}
C {decoder_driver.sym} 1200 2760 0 0 {name=xrwl15}
C {devices/lab_pin.sym} 1140 2760 0 0 {name=l242 lab=SEL15}
C {devices/lab_pin.sym} 1140 2780 0 0 {name=l243 lab=ENR}
C {devices/lab_pin.sym} 1260 2760 0 1 {name=l244 lab=RWL[15]}
C {devices/lab_pin.sym} 1260 2780 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 1260 2800 0 1 {name=l246 lab=VSS}
T {replica read wordline driver and the rest of a row's load} -60 2880 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 3000 0 0 {name=xrwlr}
C {devices/lab_pin.sym} -60 3000 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} -60 3020 0 0 {name=l248 lab=ENR}
C {devices/lab_pin.sym} 60 3000 0 1 {name=l249 lab=RWLR}
C {devices/lab_pin.sym} 60 3020 0 1 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 60 3040 0 1 {name=l251 lab=VSS}
T {same driver and enable as RWL, select tied active} -40 2940 0 0 0.2 0.2 {}
C {decoder_rwlr_load.sym} 400 3000 0 0 {name=xrwlrload}
C {devices/lab_pin.sym} 340 3000 0 0 {name=l252 lab=RWLR}
C {devices/lab_pin.sym} 460 3000 0 1 {name=l253 lab=VSS}
T {write wordline drivers} -60 3120 0 0 0.35 0.35 {}
C {decoder_driver.sym} 0 3240 0 0 {name=xwwl0}
C {devices/lab_pin.sym} -60 3240 0 0 {name=l254 lab=SEL0}
C {devices/lab_pin.sym} -60 3260 0 0 {name=l255 lab=ENW}
C {devices/lab_pin.sym} 60 3240 0 1 {name=l256 lab=WWL[0]}
C {devices/lab_pin.sym} 60 3260 0 1 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 60 3280 0 1 {name=l258 lab=VSS}
C {decoder_driver.sym} 400 3240 0 0 {name=xwwl1}
C {devices/lab_pin.sym} 340 3240 0 0 {name=l259 lab=SEL1}
C {devices/lab_pin.sym} 340 3260 0 0 {name=l260 lab=ENW}
C {devices/lab_pin.sym} 460 3240 0 1 {name=l261 lab=WWL[1]}
C {devices/lab_pin.sym} 460 3260 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 460 3280 0 1 {name=l263 lab=VSS}
C {decoder_driver.sym} 800 3240 0 0 {name=xwwl2}
C {devices/lab_pin.sym} 740 3240 0 0 {name=l264 lab=SEL2}
C {devices/lab_pin.sym} 740 3260 0 0 {name=l265 lab=ENW}
C {devices/lab_pin.sym} 860 3240 0 1 {name=l266 lab=WWL[2]}
C {devices/lab_pin.sym} 860 3260 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 860 3280 0 1 {name=l268 lab=VSS}
C {decoder_driver.sym} 1200 3240 0 0 {name=xwwl3}
C {devices/lab_pin.sym} 1140 3240 0 0 {name=l269 lab=SEL3}
C {devices/lab_pin.sym} 1140 3260 0 0 {name=l270 lab=ENW}
C {devices/lab_pin.sym} 1260 3240 0 1 {name=l271 lab=WWL[3]}
C {devices/lab_pin.sym} 1260 3260 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 1260 3280 0 1 {name=l273 lab=VSS}
C {decoder_driver.sym} 0 3460 0 0 {name=xwwl4}
C {devices/lab_pin.sym} -60 3460 0 0 {name=l274 lab=SEL4}
C {devices/lab_pin.sym} -60 3480 0 0 {name=l275 lab=ENW}
C {devices/lab_pin.sym} 60 3460 0 1 {name=l276 lab=WWL[4]}
C {devices/lab_pin.sym} 60 3480 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 60 3500 0 1 {name=l278 lab=VSS}
C {decoder_driver.sym} 400 3460 0 0 {name=xwwl5}
C {devices/lab_pin.sym} 340 3460 0 0 {name=l279 lab=SEL5}
C {devices/lab_pin.sym} 340 3480 0 0 {name=l280 lab=ENW}
C {devices/lab_pin.sym} 460 3460 0 1 {name=l281 lab=WWL[5]}
C {devices/lab_pin.sym} 460 3480 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 460 3500 0 1 {name=l283 lab=VSS}
C {decoder_driver.sym} 800 3460 0 0 {name=xwwl6}
C {devices/lab_pin.sym} 740 3460 0 0 {name=l284 lab=SEL6}
C {devices/lab_pin.sym} 740 3480 0 0 {name=l285 lab=ENW}
C {devices/lab_pin.sym} 860 3460 0 1 {name=l286 lab=WWL[6]}
C {devices/lab_pin.sym} 860 3480 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 860 3500 0 1 {name=l288 lab=VSS}
C {decoder_driver.sym} 1200 3460 0 0 {name=xwwl7}
C {devices/lab_pin.sym} 1140 3460 0 0 {name=l289 lab=SEL7}
C {devices/lab_pin.sym} 1140 3480 0 0 {name=l290 lab=ENW}
C {devices/lab_pin.sym} 1260 3460 0 1 {name=l291 lab=WWL[7]}
C {devices/lab_pin.sym} 1260 3480 0 1 {name=l292 lab=VDD}
C {devices/lab_pin.sym} 1260 3500 0 1 {name=l293 lab=VSS}
C {decoder_driver.sym} 0 3680 0 0 {name=xwwl8}
C {devices/lab_pin.sym} -60 3680 0 0 {name=l294 lab=SEL8}
C {devices/lab_pin.sym} -60 3700 0 0 {name=l295 lab=ENW}
C {devices/lab_pin.sym} 60 3680 0 1 {name=l296 lab=WWL[8]}
C {devices/lab_pin.sym} 60 3700 0 1 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 60 3720 0 1 {name=l298 lab=VSS}
C {decoder_driver.sym} 400 3680 0 0 {name=xwwl9}
C {devices/lab_pin.sym} 340 3680 0 0 {name=l299 lab=SEL9}
C {devices/lab_pin.sym} 340 3700 0 0 {name=l300 lab=ENW}
C {devices/lab_pin.sym} 460 3680 0 1 {name=l301 lab=WWL[9]}
C {devices/lab_pin.sym} 460 3700 0 1 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 460 3720 0 1 {name=l303 lab=VSS}
C {decoder_driver.sym} 800 3680 0 0 {name=xwwl10}
C {devices/lab_pin.sym} 740 3680 0 0 {name=l304 lab=SEL10}
C {devices/lab_pin.sym} 740 3700 0 0 {name=l305 lab=ENW}
C {devices/lab_pin.sym} 860 3680 0 1 {name=l306 lab=WWL[10]}
C {devices/lab_pin.sym} 860 3700 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 860 3720 0 1 {name=l308 lab=VSS}
C {decoder_driver.sym} 1200 3680 0 0 {name=xwwl11}
C {devices/lab_pin.sym} 1140 3680 0 0 {name=l309 lab=SEL11}
C {devices/lab_pin.sym} 1140 3700 0 0 {name=l310 lab=ENW}
C {devices/lab_pin.sym} 1260 3680 0 1 {name=l311 lab=WWL[11]}
C {devices/lab_pin.sym} 1260 3700 0 1 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 1260 3720 0 1 {name=l313 lab=VSS}
C {decoder_driver.sym} 0 3900 0 0 {name=xwwl12}
C {devices/lab_pin.sym} -60 3900 0 0 {name=l314 lab=SEL12}
C {devices/lab_pin.sym} -60 3920 0 0 {name=l315 lab=ENW}
C {devices/lab_pin.sym} 60 3900 0 1 {name=l316 lab=WWL[12]}
C {devices/lab_pin.sym} 60 3920 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 60 3940 0 1 {name=l318 lab=VSS}
C {decoder_driver.sym} 400 3900 0 0 {name=xwwl13}
C {devices/lab_pin.sym} 340 3900 0 0 {name=l319 lab=SEL13}
C {devices/lab_pin.sym} 340 3920 0 0 {name=l320 lab=ENW}
C {devices/lab_pin.sym} 460 3900 0 1 {name=l321 lab=WWL[13]}
C {devices/lab_pin.sym} 460 3920 0 1 {name=l322 lab=VDD}
C {devices/lab_pin.sym} 460 3940 0 1 {name=l323 lab=VSS}
C {decoder_driver.sym} 800 3900 0 0 {name=xwwl14}
C {devices/lab_pin.sym} 740 3900 0 0 {name=l324 lab=SEL14}
C {devices/lab_pin.sym} 740 3920 0 0 {name=l325 lab=ENW}
C {devices/lab_pin.sym} 860 3900 0 1 {name=l326 lab=WWL[14]}
C {devices/lab_pin.sym} 860 3920 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 860 3940 0 1 {name=l328 lab=VSS}
C {decoder_driver.sym} 1200 3900 0 0 {name=xwwl15}
C {devices/lab_pin.sym} 1140 3900 0 0 {name=l329 lab=SEL15}
C {devices/lab_pin.sym} 1140 3920 0 0 {name=l330 lab=ENW}
C {devices/lab_pin.sym} 1260 3900 0 1 {name=l331 lab=WWL[15]}
C {devices/lab_pin.sym} 1260 3920 0 1 {name=l332 lab=VDD}
C {devices/lab_pin.sym} 1260 3940 0 1 {name=l333 lab=VSS}
T {dummy row path, rising and falling select copies} -60 4020 0 0 0.35 0.35 {}
C {decoder_dff_rise.sym} 0 4140 0 0 {name=xdff_rise}
C {devices/lab_pin.sym} -60 4140 0 0 {name=l334 lab=CLKI}
C {devices/lab_pin.sym} 60 4140 0 1 {name=l335 lab=DQR}
C {devices/lab_pin.sym} 60 4160 0 1 {name=l336 lab=DQBR}
C {devices/lab_pin.sym} 60 4180 0 1 {name=l337 lab=VDD}
C {devices/lab_pin.sym} 60 4200 0 1 {name=l338 lab=VSS}
T {Q rises at every CLK rise, as a row being selected} -40 4080 0 0 0.2 0.2 {}
C {decoder_dff_fall.sym} 400 4140 0 0 {name=xdff_fall}
C {devices/lab_pin.sym} 340 4140 0 0 {name=l339 lab=CLKI}
C {devices/lab_pin.sym} 460 4140 0 1 {name=l340 lab=DQF}
C {devices/lab_pin.sym} 460 4160 0 1 {name=l341 lab=DQBF}
C {devices/lab_pin.sym} 460 4180 0 1 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 460 4200 0 1 {name=l343 lab=VSS}
T {Q falls at every CLK rise, as a row being released} 360 4080 0 0 0.2 0.2 {}
C {decoder_predec.sym} 800 4140 0 0 {name=xpre_rise}
C {devices/lab_pin.sym} 740 4140 0 0 {name=l344 lab=VDD}
C {devices/lab_pin.sym} 740 4160 0 0 {name=l345 lab=DQR}
C {devices/lab_pin.sym} 860 4140 0 1 {name=l346 lab=DPABR}
C {devices/lab_pin.sym} 860 4160 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 860 4180 0 1 {name=l348 lab=VSS}
C {decoder_predec.sym} 1200 4140 0 0 {name=xpre_fall}
C {devices/lab_pin.sym} 1140 4140 0 0 {name=l349 lab=VDD}
C {devices/lab_pin.sym} 1140 4160 0 0 {name=l350 lab=DQF}
C {devices/lab_pin.sym} 1260 4140 0 1 {name=l351 lab=DPABF}
C {devices/lab_pin.sym} 1260 4160 0 1 {name=l352 lab=VDD}
C {devices/lab_pin.sym} 1260 4180 0 1 {name=l353 lab=VSS}
C {decoder_select.sym} 0 4360 0 0 {name=xsel_fall}
C {devices/lab_pin.sym} -60 4360 0 0 {name=l354 lab=VSS}
C {devices/lab_pin.sym} -60 4380 0 0 {name=l355 lab=DPABF}
C {devices/lab_pin.sym} 60 4360 0 1 {name=l356 lab=DSELF}
C {devices/lab_pin.sym} 60 4380 0 1 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 60 4400 0 1 {name=l358 lab=VSS}
T {falling select copy} -40 4300 0 0 0.2 0.2 {}
C {decoder_select.sym} 400 4360 0 0 {name=xsel_rise}
C {devices/lab_pin.sym} 340 4360 0 0 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 340 4380 0 0 {name=l360 lab=DPABR}
C {devices/lab_pin.sym} 460 4360 0 1 {name=l361 lab=DSEL}
C {devices/lab_pin.sym} 460 4380 0 1 {name=l362 lab=VDD}
C {devices/lab_pin.sym} 460 4400 0 1 {name=l363 lab=VSS}
T {rising select copy} 360 4300 0 0 0.2 0.2 {}
C {decoder_inv.sym} 800 4360 0 0 {name=xdone0}
C {devices/lab_pin.sym} 740 4360 0 0 {name=l364 lab=DSEL}
C {devices/lab_pin.sym} 860 4360 0 1 {name=l365 lab=DSELB}
C {devices/lab_pin.sym} 860 4380 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 860 4400 0 1 {name=l367 lab=VSS}
C {decoder_done.sym} 1200 4360 0 0 {name=xdone1}
C {devices/lab_pin.sym} 1140 4360 0 0 {name=l368 lab=DSELB}
C {devices/lab_pin.sym} 1140 4380 0 0 {name=l369 lab=DSELF}
C {devices/lab_pin.sym} 1260 4360 0 1 {name=l370 lab=DEC_DONE}
C {devices/lab_pin.sym} 1260 4380 0 1 {name=l371 lab=VDD}
C {devices/lab_pin.sym} 1260 4400 0 1 {name=l372 lab=VSS}
T {DEC_DONE rises once both copies have settled} 1160 4300 0 0 0.2 0.2 {}
T {dummy path loads, as on the real lines} -60 4480 0 0 0.35 0.35 {}
C {decoder_predec.sym} 0 4600 0 0 {name=xload_q0}
C {devices/lab_pin.sym} -60 4600 0 0 {name=l373 lab=VDD}
C {devices/lab_pin.sym} -60 4620 0 0 {name=l374 lab=DQR}
C {devices/lab_pin.sym} 60 4600 0 1 {name=l375 lab=DL0}
C {devices/lab_pin.sym} 60 4620 0 1 {name=l376 lab=VDD}
C {devices/lab_pin.sym} 60 4640 0 1 {name=l377 lab=VSS}
T {Q and QB each see two predecoder inputs} -40 4540 0 0 0.2 0.2 {}
C {decoder_predec.sym} 400 4600 0 0 {name=xload_q1}
C {devices/lab_pin.sym} 340 4600 0 0 {name=l378 lab=VDD}
C {devices/lab_pin.sym} 340 4620 0 0 {name=l379 lab=DQBR}
C {devices/lab_pin.sym} 460 4600 0 1 {name=l380 lab=DL1}
C {devices/lab_pin.sym} 460 4620 0 1 {name=l381 lab=VDD}
C {devices/lab_pin.sym} 460 4640 0 1 {name=l382 lab=VSS}
C {decoder_predec.sym} 800 4600 0 0 {name=xload_q2}
C {devices/lab_pin.sym} 740 4600 0 0 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 740 4620 0 0 {name=l384 lab=DQBR}
C {devices/lab_pin.sym} 860 4600 0 1 {name=l385 lab=DL2}
C {devices/lab_pin.sym} 860 4620 0 1 {name=l386 lab=VDD}
C {devices/lab_pin.sym} 860 4640 0 1 {name=l387 lab=VSS}
C {decoder_predec.sym} 1200 4600 0 0 {name=xload_q3}
C {devices/lab_pin.sym} 1140 4600 0 0 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 1140 4620 0 0 {name=l389 lab=DQF}
C {devices/lab_pin.sym} 1260 4600 0 1 {name=l390 lab=DL3}
C {devices/lab_pin.sym} 1260 4620 0 1 {name=l391 lab=VDD}
C {devices/lab_pin.sym} 1260 4640 0 1 {name=l392 lab=VSS}
C {decoder_predec.sym} 0 4820 0 0 {name=xload_q4}
C {devices/lab_pin.sym} -60 4820 0 0 {name=l393 lab=VDD}
C {devices/lab_pin.sym} -60 4840 0 0 {name=l394 lab=DQBF}
C {devices/lab_pin.sym} 60 4820 0 1 {name=l395 lab=DL4}
C {devices/lab_pin.sym} 60 4840 0 1 {name=l396 lab=VDD}
C {devices/lab_pin.sym} 60 4860 0 1 {name=l397 lab=VSS}
C {decoder_predec.sym} 400 4820 0 0 {name=xload_q5}
C {devices/lab_pin.sym} 340 4820 0 0 {name=l398 lab=VDD}
C {devices/lab_pin.sym} 340 4840 0 0 {name=l399 lab=DQBF}
C {devices/lab_pin.sym} 460 4820 0 1 {name=l400 lab=DL5}
C {devices/lab_pin.sym} 460 4840 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 460 4860 0 1 {name=l402 lab=VSS}
C {decoder_select.sym} 800 4820 0 0 {name=xload_p6}
C {devices/lab_pin.sym} 740 4820 0 0 {name=l403 lab=VSS}
C {devices/lab_pin.sym} 740 4840 0 0 {name=l404 lab=DPABR}
C {devices/lab_pin.sym} 860 4820 0 1 {name=l405 lab=DL6}
C {devices/lab_pin.sym} 860 4840 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 860 4860 0 1 {name=l407 lab=VSS}
T {a predecoder line sees four selects} 760 4760 0 0 0.2 0.2 {}
C {decoder_select.sym} 1200 4820 0 0 {name=xload_p7}
C {devices/lab_pin.sym} 1140 4820 0 0 {name=l408 lab=VSS}
C {devices/lab_pin.sym} 1140 4840 0 0 {name=l409 lab=DPABR}
C {devices/lab_pin.sym} 1260 4820 0 1 {name=l410 lab=DL7}
C {devices/lab_pin.sym} 1260 4840 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 1260 4860 0 1 {name=l412 lab=VSS}
C {decoder_select.sym} 0 5040 0 0 {name=xload_p8}
C {devices/lab_pin.sym} -60 5040 0 0 {name=l413 lab=VSS}
C {devices/lab_pin.sym} -60 5060 0 0 {name=l414 lab=DPABR}
C {devices/lab_pin.sym} 60 5040 0 1 {name=l415 lab=DL8}
C {devices/lab_pin.sym} 60 5060 0 1 {name=l416 lab=VDD}
C {devices/lab_pin.sym} 60 5080 0 1 {name=l417 lab=VSS}
C {decoder_select.sym} 400 5040 0 0 {name=xload_p9}
C {devices/lab_pin.sym} 340 5040 0 0 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 340 5060 0 0 {name=l419 lab=DPABF}
C {devices/lab_pin.sym} 460 5040 0 1 {name=l420 lab=DL9}
C {devices/lab_pin.sym} 460 5060 0 1 {name=l421 lab=VDD}
C {devices/lab_pin.sym} 460 5080 0 1 {name=l422 lab=VSS}
C {decoder_select.sym} 800 5040 0 0 {name=xload_p10}
C {devices/lab_pin.sym} 740 5040 0 0 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 740 5060 0 0 {name=l424 lab=DPABF}
C {devices/lab_pin.sym} 860 5040 0 1 {name=l425 lab=DL10}
C {devices/lab_pin.sym} 860 5060 0 1 {name=l426 lab=VDD}
C {devices/lab_pin.sym} 860 5080 0 1 {name=l427 lab=VSS}
C {decoder_select.sym} 1200 5040 0 0 {name=xload_p11}
C {devices/lab_pin.sym} 1140 5040 0 0 {name=l428 lab=VSS}
C {devices/lab_pin.sym} 1140 5060 0 0 {name=l429 lab=DPABF}
C {devices/lab_pin.sym} 1260 5040 0 1 {name=l430 lab=DL11}
C {devices/lab_pin.sym} 1260 5060 0 1 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 1260 5080 0 1 {name=l432 lab=VSS}
C {decoder_driver.sym} 0 5260 0 0 {name=xload_s12}
C {devices/lab_pin.sym} -60 5260 0 0 {name=l433 lab=DSEL}
C {devices/lab_pin.sym} -60 5280 0 0 {name=l434 lab=VSS}
C {devices/lab_pin.sym} 60 5260 0 1 {name=l435 lab=DL12}
C {devices/lab_pin.sym} 60 5280 0 1 {name=l436 lab=VDD}
C {devices/lab_pin.sym} 60 5300 0 1 {name=l437 lab=VSS}
T {a select sees two drivers, held off} -40 5200 0 0 0.2 0.2 {}
C {decoder_driver.sym} 400 5260 0 0 {name=xload_s13}
C {devices/lab_pin.sym} 340 5260 0 0 {name=l438 lab=DSEL}
C {devices/lab_pin.sym} 340 5280 0 0 {name=l439 lab=VSS}
C {devices/lab_pin.sym} 460 5260 0 1 {name=l440 lab=DL13}
C {devices/lab_pin.sym} 460 5280 0 1 {name=l441 lab=VDD}
C {devices/lab_pin.sym} 460 5300 0 1 {name=l442 lab=VSS}
C {decoder_driver.sym} 800 5260 0 0 {name=xload_s14}
C {devices/lab_pin.sym} 740 5260 0 0 {name=l443 lab=DSELF}
C {devices/lab_pin.sym} 740 5280 0 0 {name=l444 lab=VSS}
C {devices/lab_pin.sym} 860 5260 0 1 {name=l445 lab=DL14}
C {devices/lab_pin.sym} 860 5280 0 1 {name=l446 lab=VDD}
C {devices/lab_pin.sym} 860 5300 0 1 {name=l447 lab=VSS}
C {decoder_driver.sym} 1200 5260 0 0 {name=xload_s15}
C {devices/lab_pin.sym} 1140 5260 0 0 {name=l448 lab=DSELF}
C {devices/lab_pin.sym} 1140 5280 0 0 {name=l449 lab=VSS}
C {devices/lab_pin.sym} 1260 5260 0 1 {name=l450 lab=DL15}
C {devices/lab_pin.sym} 1260 5280 0 1 {name=l451 lab=VDD}
C {devices/lab_pin.sym} 1260 5300 0 1 {name=l452 lab=VSS}
