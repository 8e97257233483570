* ============================================================================
* array.spice : 18 x 22 bitcell grid with replica and dummy cells
* ============================================================================

* Grid columns from the left: one dummy, data 0 to 15, replica 0 to 3, one
* dummy. Grid rows from the bottom: one dummy, data 0 to 15, one dummy. Odd
* grid rows (even data rows) are mirrored in the drawn core. Wire loads are
* in array_wires.spice, so this netlist is the one that LVS compares.

.subckt array WWL[15] WWL[14] WWL[13] WWL[12] WWL[11] WWL[10] WWL[9] WWL[8]
+ WWL[7] WWL[6] WWL[5] WWL[4] WWL[3] WWL[2] WWL[1] WWL[0] RWL[15] RWL[14]
+ RWL[13] RWL[12] RWL[11] RWL[10] RWL[9] RWL[8] RWL[7] RWL[6] RWL[5] RWL[4]
+ RWL[3] RWL[2] RWL[1] RWL[0] WBL[15] WBL[14] WBL[13] WBL[12] WBL[11] WBL[10]
+ WBL[9] WBL[8] WBL[7] WBL[6] WBL[5] WBL[4] WBL[3] WBL[2] WBL[1] WBL[0]
+ WBLB[15] WBLB[14] WBLB[13] WBLB[12] WBLB[11] WBLB[10] WBLB[9] WBLB[8]
+ WBLB[7] WBLB[6] WBLB[5] WBLB[4] WBLB[3] WBLB[2] WBLB[1] WBLB[0] RBL[15]
+ RBL[14] RBL[13] RBL[12] RBL[11] RBL[10] RBL[9] RBL[8] RBL[7] RBL[6] RBL[5]
+ RBL[4] RBL[3] RBL[2] RBL[1] RBL[0] RWLR RBLR VDDA VSS

* ----------------------------------------------------------------------------
* Data cells, row r on WWL[r] and RWL[r], column c on WBL[c] WBLB[c] RBL[c]
* ----------------------------------------------------------------------------
xr15c15   WWL[15]  RWL[15]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr15c14   WWL[15]  RWL[15]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr15c13   WWL[15]  RWL[15]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr15c12   WWL[15]  RWL[15]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr15c11   WWL[15]  RWL[15]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr15c10   WWL[15]  RWL[15]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr15c9    WWL[15]  RWL[15]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr15c8    WWL[15]  RWL[15]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr15c7    WWL[15]  RWL[15]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr15c6    WWL[15]  RWL[15]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr15c5    WWL[15]  RWL[15]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr15c4    WWL[15]  RWL[15]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr15c3    WWL[15]  RWL[15]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr15c2    WWL[15]  RWL[15]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr15c1    WWL[15]  RWL[15]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr15c0    WWL[15]  RWL[15]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr14c15   WWL[14]  RWL[14]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr14c14   WWL[14]  RWL[14]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr14c13   WWL[14]  RWL[14]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr14c12   WWL[14]  RWL[14]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr14c11   WWL[14]  RWL[14]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr14c10   WWL[14]  RWL[14]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr14c9    WWL[14]  RWL[14]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr14c8    WWL[14]  RWL[14]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr14c7    WWL[14]  RWL[14]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr14c6    WWL[14]  RWL[14]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr14c5    WWL[14]  RWL[14]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr14c4    WWL[14]  RWL[14]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr14c3    WWL[14]  RWL[14]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr14c2    WWL[14]  RWL[14]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr14c1    WWL[14]  RWL[14]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr14c0    WWL[14]  RWL[14]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr13c15   WWL[13]  RWL[13]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr13c14   WWL[13]  RWL[13]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr13c13   WWL[13]  RWL[13]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr13c12   WWL[13]  RWL[13]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr13c11   WWL[13]  RWL[13]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr13c10   WWL[13]  RWL[13]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr13c9    WWL[13]  RWL[13]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr13c8    WWL[13]  RWL[13]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr13c7    WWL[13]  RWL[13]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr13c6    WWL[13]  RWL[13]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr13c5    WWL[13]  RWL[13]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr13c4    WWL[13]  RWL[13]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr13c3    WWL[13]  RWL[13]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr13c2    WWL[13]  RWL[13]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr13c1    WWL[13]  RWL[13]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr13c0    WWL[13]  RWL[13]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr12c15   WWL[12]  RWL[12]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr12c14   WWL[12]  RWL[12]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr12c13   WWL[12]  RWL[12]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr12c12   WWL[12]  RWL[12]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr12c11   WWL[12]  RWL[12]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr12c10   WWL[12]  RWL[12]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr12c9    WWL[12]  RWL[12]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr12c8    WWL[12]  RWL[12]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr12c7    WWL[12]  RWL[12]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr12c6    WWL[12]  RWL[12]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr12c5    WWL[12]  RWL[12]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr12c4    WWL[12]  RWL[12]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr12c3    WWL[12]  RWL[12]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr12c2    WWL[12]  RWL[12]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr12c1    WWL[12]  RWL[12]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr12c0    WWL[12]  RWL[12]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr11c15   WWL[11]  RWL[11]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr11c14   WWL[11]  RWL[11]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr11c13   WWL[11]  RWL[11]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr11c12   WWL[11]  RWL[11]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr11c11   WWL[11]  RWL[11]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr11c10   WWL[11]  RWL[11]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr11c9    WWL[11]  RWL[11]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr11c8    WWL[11]  RWL[11]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr11c7    WWL[11]  RWL[11]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr11c6    WWL[11]  RWL[11]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr11c5    WWL[11]  RWL[11]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr11c4    WWL[11]  RWL[11]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr11c3    WWL[11]  RWL[11]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr11c2    WWL[11]  RWL[11]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr11c1    WWL[11]  RWL[11]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr11c0    WWL[11]  RWL[11]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr10c15   WWL[10]  RWL[10]  WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr10c14   WWL[10]  RWL[10]  WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr10c13   WWL[10]  RWL[10]  WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr10c12   WWL[10]  RWL[10]  WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr10c11   WWL[10]  RWL[10]  WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr10c10   WWL[10]  RWL[10]  WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr10c9    WWL[10]  RWL[10]  WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr10c8    WWL[10]  RWL[10]  WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr10c7    WWL[10]  RWL[10]  WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr10c6    WWL[10]  RWL[10]  WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr10c5    WWL[10]  RWL[10]  WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr10c4    WWL[10]  RWL[10]  WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr10c3    WWL[10]  RWL[10]  WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr10c2    WWL[10]  RWL[10]  WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr10c1    WWL[10]  RWL[10]  WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr10c0    WWL[10]  RWL[10]  WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr9c15    WWL[9]   RWL[9]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr9c14    WWL[9]   RWL[9]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr9c13    WWL[9]   RWL[9]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr9c12    WWL[9]   RWL[9]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr9c11    WWL[9]   RWL[9]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr9c10    WWL[9]   RWL[9]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr9c9     WWL[9]   RWL[9]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr9c8     WWL[9]   RWL[9]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr9c7     WWL[9]   RWL[9]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr9c6     WWL[9]   RWL[9]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr9c5     WWL[9]   RWL[9]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr9c4     WWL[9]   RWL[9]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr9c3     WWL[9]   RWL[9]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr9c2     WWL[9]   RWL[9]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr9c1     WWL[9]   RWL[9]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr9c0     WWL[9]   RWL[9]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr8c15    WWL[8]   RWL[8]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr8c14    WWL[8]   RWL[8]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr8c13    WWL[8]   RWL[8]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr8c12    WWL[8]   RWL[8]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr8c11    WWL[8]   RWL[8]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr8c10    WWL[8]   RWL[8]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr8c9     WWL[8]   RWL[8]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr8c8     WWL[8]   RWL[8]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr8c7     WWL[8]   RWL[8]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr8c6     WWL[8]   RWL[8]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr8c5     WWL[8]   RWL[8]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr8c4     WWL[8]   RWL[8]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr8c3     WWL[8]   RWL[8]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr8c2     WWL[8]   RWL[8]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr8c1     WWL[8]   RWL[8]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr8c0     WWL[8]   RWL[8]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr7c15    WWL[7]   RWL[7]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr7c14    WWL[7]   RWL[7]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr7c13    WWL[7]   RWL[7]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr7c12    WWL[7]   RWL[7]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr7c11    WWL[7]   RWL[7]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr7c10    WWL[7]   RWL[7]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr7c9     WWL[7]   RWL[7]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr7c8     WWL[7]   RWL[7]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr7c7     WWL[7]   RWL[7]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr7c6     WWL[7]   RWL[7]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr7c5     WWL[7]   RWL[7]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr7c4     WWL[7]   RWL[7]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr7c3     WWL[7]   RWL[7]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr7c2     WWL[7]   RWL[7]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr7c1     WWL[7]   RWL[7]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr7c0     WWL[7]   RWL[7]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr6c15    WWL[6]   RWL[6]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr6c14    WWL[6]   RWL[6]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr6c13    WWL[6]   RWL[6]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr6c12    WWL[6]   RWL[6]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr6c11    WWL[6]   RWL[6]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr6c10    WWL[6]   RWL[6]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr6c9     WWL[6]   RWL[6]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr6c8     WWL[6]   RWL[6]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr6c7     WWL[6]   RWL[6]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr6c6     WWL[6]   RWL[6]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr6c5     WWL[6]   RWL[6]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr6c4     WWL[6]   RWL[6]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr6c3     WWL[6]   RWL[6]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr6c2     WWL[6]   RWL[6]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr6c1     WWL[6]   RWL[6]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr6c0     WWL[6]   RWL[6]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr5c15    WWL[5]   RWL[5]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr5c14    WWL[5]   RWL[5]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr5c13    WWL[5]   RWL[5]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr5c12    WWL[5]   RWL[5]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr5c11    WWL[5]   RWL[5]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr5c10    WWL[5]   RWL[5]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr5c9     WWL[5]   RWL[5]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr5c8     WWL[5]   RWL[5]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr5c7     WWL[5]   RWL[5]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr5c6     WWL[5]   RWL[5]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr5c5     WWL[5]   RWL[5]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr5c4     WWL[5]   RWL[5]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr5c3     WWL[5]   RWL[5]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr5c2     WWL[5]   RWL[5]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr5c1     WWL[5]   RWL[5]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr5c0     WWL[5]   RWL[5]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr4c15    WWL[4]   RWL[4]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr4c14    WWL[4]   RWL[4]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr4c13    WWL[4]   RWL[4]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr4c12    WWL[4]   RWL[4]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr4c11    WWL[4]   RWL[4]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr4c10    WWL[4]   RWL[4]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr4c9     WWL[4]   RWL[4]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr4c8     WWL[4]   RWL[4]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr4c7     WWL[4]   RWL[4]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr4c6     WWL[4]   RWL[4]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr4c5     WWL[4]   RWL[4]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr4c4     WWL[4]   RWL[4]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr4c3     WWL[4]   RWL[4]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr4c2     WWL[4]   RWL[4]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr4c1     WWL[4]   RWL[4]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr4c0     WWL[4]   RWL[4]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr3c15    WWL[3]   RWL[3]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr3c14    WWL[3]   RWL[3]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr3c13    WWL[3]   RWL[3]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr3c12    WWL[3]   RWL[3]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr3c11    WWL[3]   RWL[3]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr3c10    WWL[3]   RWL[3]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr3c9     WWL[3]   RWL[3]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr3c8     WWL[3]   RWL[3]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr3c7     WWL[3]   RWL[3]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr3c6     WWL[3]   RWL[3]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr3c5     WWL[3]   RWL[3]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr3c4     WWL[3]   RWL[3]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr3c3     WWL[3]   RWL[3]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr3c2     WWL[3]   RWL[3]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr3c1     WWL[3]   RWL[3]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr3c0     WWL[3]   RWL[3]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr2c15    WWL[2]   RWL[2]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr2c14    WWL[2]   RWL[2]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr2c13    WWL[2]   RWL[2]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr2c12    WWL[2]   RWL[2]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr2c11    WWL[2]   RWL[2]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr2c10    WWL[2]   RWL[2]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr2c9     WWL[2]   RWL[2]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr2c8     WWL[2]   RWL[2]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr2c7     WWL[2]   RWL[2]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr2c6     WWL[2]   RWL[2]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr2c5     WWL[2]   RWL[2]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr2c4     WWL[2]   RWL[2]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr2c3     WWL[2]   RWL[2]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr2c2     WWL[2]   RWL[2]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr2c1     WWL[2]   RWL[2]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr2c0     WWL[2]   RWL[2]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr1c15    WWL[1]   RWL[1]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr1c14    WWL[1]   RWL[1]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr1c13    WWL[1]   RWL[1]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr1c12    WWL[1]   RWL[1]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr1c11    WWL[1]   RWL[1]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr1c10    WWL[1]   RWL[1]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr1c9     WWL[1]   RWL[1]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr1c8     WWL[1]   RWL[1]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr1c7     WWL[1]   RWL[1]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr1c6     WWL[1]   RWL[1]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr1c5     WWL[1]   RWL[1]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr1c4     WWL[1]   RWL[1]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr1c3     WWL[1]   RWL[1]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr1c2     WWL[1]   RWL[1]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr1c1     WWL[1]   RWL[1]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr1c0     WWL[1]   RWL[1]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

xr0c15    WWL[0]   RWL[0]   WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xr0c14    WWL[0]   RWL[0]   WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xr0c13    WWL[0]   RWL[0]   WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xr0c12    WWL[0]   RWL[0]   WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xr0c11    WWL[0]   RWL[0]   WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xr0c10    WWL[0]   RWL[0]   WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xr0c9     WWL[0]   RWL[0]   WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xr0c8     WWL[0]   RWL[0]   WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xr0c7     WWL[0]   RWL[0]   WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xr0c6     WWL[0]   RWL[0]   WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xr0c5     WWL[0]   RWL[0]   WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xr0c4     WWL[0]   RWL[0]   WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xr0c3     WWL[0]   RWL[0]   WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xr0c2     WWL[0]   RWL[0]   WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xr0c1     WWL[0]   RWL[0]   WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xr0c0     WWL[0]   RWL[0]   WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell

* ----------------------------------------------------------------------------
* Replica columns, every cell holding Q high
* ----------------------------------------------------------------------------
* WWL and WBL on VDDA, WBLB on VSS. Rows 7 and 8, a mirrored pair, read on
* RWLR, so eight stacks discharge RBLR, which joins the four read bitlines.

xr15p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr15p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr15p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr15p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr14p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr14p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr14p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr14p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr13p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr13p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr13p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr13p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr12p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr12p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr12p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr12p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr11p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr11p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr11p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr11p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr10p0    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr10p1    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr10p2    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr10p3    VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr9p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr9p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr9p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr9p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr8p0     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr8p1     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr8p2     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr8p3     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell

xr7p0     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr7p1     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr7p2     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell
xr7p3     VDDA     RWLR     VDDA     VSS      RBLR     VDDA     VSS bitcell

xr6p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr6p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr6p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr6p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr5p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr5p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr5p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr5p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr4p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr4p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr4p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr4p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr3p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr3p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr3p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr3p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr2p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr2p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr2p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr2p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr1p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr1p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr1p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr1p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

xr0p0     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr0p1     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr0p2     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xr0p3     VDDA     VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell

* ----------------------------------------------------------------------------
* Dummy columns at both outer edges
* ----------------------------------------------------------------------------
* Wordlines on VSS. Each column keeps its own write and read bitlines,
* which connect to nothing else.

xr15dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr15dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr14dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr14dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr13dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr13dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr12dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr12dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr11dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr11dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr10dl    VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr10dr    VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr9dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr9dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr8dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr8dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr7dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr7dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr6dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr6dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr5dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr5dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr4dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr4dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr3dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr3dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr2dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr2dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr1dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr1dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell
xr0dl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xr0dr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell

* ----------------------------------------------------------------------------
* Dummy rows at the top and bottom edges
* ----------------------------------------------------------------------------
* Wordlines on VSS, bitlines shared with the cells of their column.

xdtdl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xdtc0     VSS      VSS      WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell
xdtc1     VSS      VSS      WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xdtc2     VSS      VSS      WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xdtc3     VSS      VSS      WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xdtc4     VSS      VSS      WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xdtc5     VSS      VSS      WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xdtc6     VSS      VSS      WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xdtc7     VSS      VSS      WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xdtc8     VSS      VSS      WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xdtc9     VSS      VSS      WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xdtc10    VSS      VSS      WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xdtc11    VSS      VSS      WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xdtc12    VSS      VSS      WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xdtc13    VSS      VSS      WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xdtc14    VSS      VSS      WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xdtc15    VSS      VSS      WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xdtp0     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdtp1     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdtp2     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdtp3     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdtdr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell

xdbdl     VSS      VSS      WBL_DL   WBLB_DL  RBL_DL   VDDA     VSS bitcell
xdbc0     VSS      VSS      WBL[0]   WBLB[0]  RBL[0]   VDDA     VSS bitcell
xdbc1     VSS      VSS      WBL[1]   WBLB[1]  RBL[1]   VDDA     VSS bitcell
xdbc2     VSS      VSS      WBL[2]   WBLB[2]  RBL[2]   VDDA     VSS bitcell
xdbc3     VSS      VSS      WBL[3]   WBLB[3]  RBL[3]   VDDA     VSS bitcell
xdbc4     VSS      VSS      WBL[4]   WBLB[4]  RBL[4]   VDDA     VSS bitcell
xdbc5     VSS      VSS      WBL[5]   WBLB[5]  RBL[5]   VDDA     VSS bitcell
xdbc6     VSS      VSS      WBL[6]   WBLB[6]  RBL[6]   VDDA     VSS bitcell
xdbc7     VSS      VSS      WBL[7]   WBLB[7]  RBL[7]   VDDA     VSS bitcell
xdbc8     VSS      VSS      WBL[8]   WBLB[8]  RBL[8]   VDDA     VSS bitcell
xdbc9     VSS      VSS      WBL[9]   WBLB[9]  RBL[9]   VDDA     VSS bitcell
xdbc10    VSS      VSS      WBL[10]  WBLB[10] RBL[10]  VDDA     VSS bitcell
xdbc11    VSS      VSS      WBL[11]  WBLB[11] RBL[11]  VDDA     VSS bitcell
xdbc12    VSS      VSS      WBL[12]  WBLB[12] RBL[12]  VDDA     VSS bitcell
xdbc13    VSS      VSS      WBL[13]  WBLB[13] RBL[13]  VDDA     VSS bitcell
xdbc14    VSS      VSS      WBL[14]  WBLB[14] RBL[14]  VDDA     VSS bitcell
xdbc15    VSS      VSS      WBL[15]  WBLB[15] RBL[15]  VDDA     VSS bitcell
xdbp0     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdbp1     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdbp2     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdbp3     VSS      VSS      VDDA     VSS      RBLR     VDDA     VSS bitcell
xdbdr     VSS      VSS      WBL_DR   WBLB_DR  RBL_DR   VDDA     VSS bitcell

.ends array
