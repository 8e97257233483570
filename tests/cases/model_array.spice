* model_array.spice : small array netlist with known wire capacitors
.subckt bitcell WWL RWL WBL WBLB RBL VDDA VSS
X0 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2185 pd=1.555 as=1.525 ps=5.05 w=1 l=0.15
X1 rdn q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09875 pd=1.04 as=0.93615 ps=3.95 w=0.79 l=0.3
X2 RBL RWL rdn VSS sky130_fd_pr__nfet_01v8 ad=0.2291 pd=2.16
+ as=0.09875 ps=1.04 w=0.79 l=0.3
Cw0 RBL VSS 2.6107e-16
Cw1 RWL VSS 1.7619e-16
.ends bitcell

.subckt array RWL[0] RWL[1] RBL[0] RBL[1] RBL[15] RWLR RBLR VDDA VSS
X0 RBL[1] RWL[0] n1 VSS sky130_fd_pr__nfet_01v8 ad=0.11455 pd=1.08 as=0.09875 ps=1.04 w=0.79 l=0.3
Cw0 RBL[1] VSS 10f
Cw1 VSS RBL[1] 2.5e-15
Cw2 RBL[15] VSS 7e-15
Cw3 RBL[1] RBL[15] 0.5f
Cw4 RBLR RWLR 8.4342e-16
Cw5 RBLR VSS
+ 2.3541e-14
c6 RWLR VDDA 1p
Cw7 RBL[10] VSS 3f
.ends array

* outside the array, so not counted
C99 RBL[1] 0 1
