* ============================================================================
* array.spice : 16 x 16 bitcells with replica column and wire loads
* ============================================================================

* Wire capacitance is estimated from a cell pitch of 3.0 um along the bitlines
* and 6.0 um along the wordlines, at 0.2 fF/um. A wordline crosses 17
* columns (102 um, 20 fF), a bitline 16 rows (48 um, 10 fF).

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
xr15c15   WWL[15] RWL[15] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr15c14   WWL[15] RWL[15] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr15c13   WWL[15] RWL[15] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr15c12   WWL[15] RWL[15] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr15c11   WWL[15] RWL[15] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr15c10   WWL[15] RWL[15] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr15c9    WWL[15] RWL[15] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr15c8    WWL[15] RWL[15] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr15c7    WWL[15] RWL[15] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr15c6    WWL[15] RWL[15] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr15c5    WWL[15] RWL[15] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr15c4    WWL[15] RWL[15] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr15c3    WWL[15] RWL[15] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr15c2    WWL[15] RWL[15] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr15c1    WWL[15] RWL[15] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr15c0    WWL[15] RWL[15] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr14c15   WWL[14] RWL[14] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr14c14   WWL[14] RWL[14] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr14c13   WWL[14] RWL[14] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr14c12   WWL[14] RWL[14] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr14c11   WWL[14] RWL[14] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr14c10   WWL[14] RWL[14] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr14c9    WWL[14] RWL[14] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr14c8    WWL[14] RWL[14] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr14c7    WWL[14] RWL[14] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr14c6    WWL[14] RWL[14] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr14c5    WWL[14] RWL[14] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr14c4    WWL[14] RWL[14] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr14c3    WWL[14] RWL[14] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr14c2    WWL[14] RWL[14] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr14c1    WWL[14] RWL[14] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr14c0    WWL[14] RWL[14] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr13c15   WWL[13] RWL[13] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr13c14   WWL[13] RWL[13] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr13c13   WWL[13] RWL[13] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr13c12   WWL[13] RWL[13] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr13c11   WWL[13] RWL[13] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr13c10   WWL[13] RWL[13] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr13c9    WWL[13] RWL[13] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr13c8    WWL[13] RWL[13] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr13c7    WWL[13] RWL[13] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr13c6    WWL[13] RWL[13] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr13c5    WWL[13] RWL[13] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr13c4    WWL[13] RWL[13] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr13c3    WWL[13] RWL[13] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr13c2    WWL[13] RWL[13] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr13c1    WWL[13] RWL[13] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr13c0    WWL[13] RWL[13] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr12c15   WWL[12] RWL[12] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr12c14   WWL[12] RWL[12] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr12c13   WWL[12] RWL[12] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr12c12   WWL[12] RWL[12] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr12c11   WWL[12] RWL[12] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr12c10   WWL[12] RWL[12] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr12c9    WWL[12] RWL[12] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr12c8    WWL[12] RWL[12] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr12c7    WWL[12] RWL[12] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr12c6    WWL[12] RWL[12] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr12c5    WWL[12] RWL[12] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr12c4    WWL[12] RWL[12] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr12c3    WWL[12] RWL[12] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr12c2    WWL[12] RWL[12] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr12c1    WWL[12] RWL[12] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr12c0    WWL[12] RWL[12] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr11c15   WWL[11] RWL[11] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr11c14   WWL[11] RWL[11] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr11c13   WWL[11] RWL[11] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr11c12   WWL[11] RWL[11] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr11c11   WWL[11] RWL[11] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr11c10   WWL[11] RWL[11] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr11c9    WWL[11] RWL[11] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr11c8    WWL[11] RWL[11] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr11c7    WWL[11] RWL[11] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr11c6    WWL[11] RWL[11] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr11c5    WWL[11] RWL[11] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr11c4    WWL[11] RWL[11] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr11c3    WWL[11] RWL[11] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr11c2    WWL[11] RWL[11] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr11c1    WWL[11] RWL[11] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr11c0    WWL[11] RWL[11] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr10c15   WWL[10] RWL[10] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr10c14   WWL[10] RWL[10] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr10c13   WWL[10] RWL[10] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr10c12   WWL[10] RWL[10] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr10c11   WWL[10] RWL[10] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr10c10   WWL[10] RWL[10] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr10c9    WWL[10] RWL[10] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr10c8    WWL[10] RWL[10] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr10c7    WWL[10] RWL[10] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr10c6    WWL[10] RWL[10] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr10c5    WWL[10] RWL[10] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr10c4    WWL[10] RWL[10] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr10c3    WWL[10] RWL[10] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr10c2    WWL[10] RWL[10] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr10c1    WWL[10] RWL[10] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr10c0    WWL[10] RWL[10] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr9c15    WWL[9] RWL[9] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr9c14    WWL[9] RWL[9] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr9c13    WWL[9] RWL[9] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr9c12    WWL[9] RWL[9] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr9c11    WWL[9] RWL[9] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr9c10    WWL[9] RWL[9] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr9c9     WWL[9] RWL[9] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr9c8     WWL[9] RWL[9] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr9c7     WWL[9] RWL[9] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr9c6     WWL[9] RWL[9] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr9c5     WWL[9] RWL[9] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr9c4     WWL[9] RWL[9] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr9c3     WWL[9] RWL[9] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr9c2     WWL[9] RWL[9] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr9c1     WWL[9] RWL[9] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr9c0     WWL[9] RWL[9] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr8c15    WWL[8] RWL[8] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr8c14    WWL[8] RWL[8] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr8c13    WWL[8] RWL[8] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr8c12    WWL[8] RWL[8] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr8c11    WWL[8] RWL[8] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr8c10    WWL[8] RWL[8] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr8c9     WWL[8] RWL[8] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr8c8     WWL[8] RWL[8] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr8c7     WWL[8] RWL[8] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr8c6     WWL[8] RWL[8] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr8c5     WWL[8] RWL[8] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr8c4     WWL[8] RWL[8] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr8c3     WWL[8] RWL[8] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr8c2     WWL[8] RWL[8] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr8c1     WWL[8] RWL[8] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr8c0     WWL[8] RWL[8] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr7c15    WWL[7] RWL[7] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr7c14    WWL[7] RWL[7] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr7c13    WWL[7] RWL[7] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr7c12    WWL[7] RWL[7] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr7c11    WWL[7] RWL[7] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr7c10    WWL[7] RWL[7] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr7c9     WWL[7] RWL[7] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr7c8     WWL[7] RWL[7] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr7c7     WWL[7] RWL[7] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr7c6     WWL[7] RWL[7] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr7c5     WWL[7] RWL[7] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr7c4     WWL[7] RWL[7] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr7c3     WWL[7] RWL[7] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr7c2     WWL[7] RWL[7] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr7c1     WWL[7] RWL[7] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr7c0     WWL[7] RWL[7] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr6c15    WWL[6] RWL[6] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr6c14    WWL[6] RWL[6] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr6c13    WWL[6] RWL[6] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr6c12    WWL[6] RWL[6] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr6c11    WWL[6] RWL[6] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr6c10    WWL[6] RWL[6] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr6c9     WWL[6] RWL[6] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr6c8     WWL[6] RWL[6] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr6c7     WWL[6] RWL[6] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr6c6     WWL[6] RWL[6] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr6c5     WWL[6] RWL[6] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr6c4     WWL[6] RWL[6] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr6c3     WWL[6] RWL[6] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr6c2     WWL[6] RWL[6] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr6c1     WWL[6] RWL[6] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr6c0     WWL[6] RWL[6] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr5c15    WWL[5] RWL[5] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr5c14    WWL[5] RWL[5] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr5c13    WWL[5] RWL[5] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr5c12    WWL[5] RWL[5] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr5c11    WWL[5] RWL[5] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr5c10    WWL[5] RWL[5] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr5c9     WWL[5] RWL[5] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr5c8     WWL[5] RWL[5] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr5c7     WWL[5] RWL[5] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr5c6     WWL[5] RWL[5] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr5c5     WWL[5] RWL[5] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr5c4     WWL[5] RWL[5] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr5c3     WWL[5] RWL[5] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr5c2     WWL[5] RWL[5] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr5c1     WWL[5] RWL[5] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr5c0     WWL[5] RWL[5] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr4c15    WWL[4] RWL[4] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr4c14    WWL[4] RWL[4] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr4c13    WWL[4] RWL[4] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr4c12    WWL[4] RWL[4] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr4c11    WWL[4] RWL[4] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr4c10    WWL[4] RWL[4] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr4c9     WWL[4] RWL[4] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr4c8     WWL[4] RWL[4] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr4c7     WWL[4] RWL[4] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr4c6     WWL[4] RWL[4] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr4c5     WWL[4] RWL[4] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr4c4     WWL[4] RWL[4] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr4c3     WWL[4] RWL[4] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr4c2     WWL[4] RWL[4] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr4c1     WWL[4] RWL[4] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr4c0     WWL[4] RWL[4] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr3c15    WWL[3] RWL[3] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr3c14    WWL[3] RWL[3] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr3c13    WWL[3] RWL[3] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr3c12    WWL[3] RWL[3] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr3c11    WWL[3] RWL[3] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr3c10    WWL[3] RWL[3] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr3c9     WWL[3] RWL[3] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr3c8     WWL[3] RWL[3] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr3c7     WWL[3] RWL[3] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr3c6     WWL[3] RWL[3] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr3c5     WWL[3] RWL[3] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr3c4     WWL[3] RWL[3] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr3c3     WWL[3] RWL[3] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr3c2     WWL[3] RWL[3] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr3c1     WWL[3] RWL[3] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr3c0     WWL[3] RWL[3] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr2c15    WWL[2] RWL[2] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr2c14    WWL[2] RWL[2] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr2c13    WWL[2] RWL[2] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr2c12    WWL[2] RWL[2] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr2c11    WWL[2] RWL[2] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr2c10    WWL[2] RWL[2] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr2c9     WWL[2] RWL[2] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr2c8     WWL[2] RWL[2] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr2c7     WWL[2] RWL[2] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr2c6     WWL[2] RWL[2] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr2c5     WWL[2] RWL[2] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr2c4     WWL[2] RWL[2] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr2c3     WWL[2] RWL[2] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr2c2     WWL[2] RWL[2] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr2c1     WWL[2] RWL[2] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr2c0     WWL[2] RWL[2] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr1c15    WWL[1] RWL[1] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr1c14    WWL[1] RWL[1] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr1c13    WWL[1] RWL[1] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr1c12    WWL[1] RWL[1] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr1c11    WWL[1] RWL[1] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr1c10    WWL[1] RWL[1] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr1c9     WWL[1] RWL[1] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr1c8     WWL[1] RWL[1] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr1c7     WWL[1] RWL[1] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr1c6     WWL[1] RWL[1] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr1c5     WWL[1] RWL[1] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr1c4     WWL[1] RWL[1] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr1c3     WWL[1] RWL[1] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr1c2     WWL[1] RWL[1] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr1c1     WWL[1] RWL[1] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr1c0     WWL[1] RWL[1] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

xr0c15    WWL[0] RWL[0] WBL[15] WBLB[15] RBL[15] VDDA VSS bitcell
xr0c14    WWL[0] RWL[0] WBL[14] WBLB[14] RBL[14] VDDA VSS bitcell
xr0c13    WWL[0] RWL[0] WBL[13] WBLB[13] RBL[13] VDDA VSS bitcell
xr0c12    WWL[0] RWL[0] WBL[12] WBLB[12] RBL[12] VDDA VSS bitcell
xr0c11    WWL[0] RWL[0] WBL[11] WBLB[11] RBL[11] VDDA VSS bitcell
xr0c10    WWL[0] RWL[0] WBL[10] WBLB[10] RBL[10] VDDA VSS bitcell
xr0c9     WWL[0] RWL[0] WBL[9] WBLB[9] RBL[9] VDDA VSS bitcell
xr0c8     WWL[0] RWL[0] WBL[8] WBLB[8] RBL[8] VDDA VSS bitcell
xr0c7     WWL[0] RWL[0] WBL[7] WBLB[7] RBL[7] VDDA VSS bitcell
xr0c6     WWL[0] RWL[0] WBL[6] WBLB[6] RBL[6] VDDA VSS bitcell
xr0c5     WWL[0] RWL[0] WBL[5] WBLB[5] RBL[5] VDDA VSS bitcell
xr0c4     WWL[0] RWL[0] WBL[4] WBLB[4] RBL[4] VDDA VSS bitcell
xr0c3     WWL[0] RWL[0] WBL[3] WBLB[3] RBL[3] VDDA VSS bitcell
xr0c2     WWL[0] RWL[0] WBL[2] WBLB[2] RBL[2] VDDA VSS bitcell
xr0c1     WWL[0] RWL[0] WBL[1] WBLB[1] RBL[1] VDDA VSS bitcell
xr0c0     WWL[0] RWL[0] WBL[0] WBLB[0] RBL[0] VDDA VSS bitcell

* ----------------------------------------------------------------------------
* Replica column
* ----------------------------------------------------------------------------
* Every replica cell has Q forced high through its own write port, so its
* read stack conducts when its RWL is high. Rows 0 to 3 are on RWLR (k = 4),
* rows 4 to 15 load RBLR as unselected cells load a data bitline.
xrep0     VDDA RWLR VDDA VSS RBLR VDDA VSS bitcell
xrep1     VDDA RWLR VDDA VSS RBLR VDDA VSS bitcell
xrep2     VDDA RWLR VDDA VSS RBLR VDDA VSS bitcell
xrep3     VDDA RWLR VDDA VSS RBLR VDDA VSS bitcell
xrep4     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep5     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep6     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep7     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep8     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep9     VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep10    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep11    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep12    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep13    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep14    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrep15    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell

* RBLR carries k = 4 data bitline loads. The missing 3 x 16 cells are real
* unselected cells, so the junctions track the corner.
xrbload0    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload1    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload2    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload3    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload4    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload5    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload6    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload7    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload8    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload9    VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload10   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload11   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload12   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload13   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload14   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload15   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload16   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload17   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload18   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload19   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload20   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload21   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload22   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload23   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload24   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload25   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload26   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload27   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload28   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload29   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload30   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload31   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload32   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload33   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload34   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload35   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload36   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload37   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload38   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload39   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload40   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload41   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload42   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload43   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload44   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload45   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload46   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell
xrbload47   VDDA VSS  VDDA VSS RBLR VDDA VSS bitcell

* RWLR carries a full row of 16 read-access gates. The 12 missing gates are
* cells with Q forced low and RBL on VDDA, so they never conduct.
xrwload0    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload1    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload2    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload3    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload4    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload5    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload6    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload7    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload8    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload9    VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload10   VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell
xrwload11   VDDA RWLR VSS VDDA VDDA VDDA VSS bitcell

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwwl15    WWL[15]   VSS  20f
cwwl14    WWL[14]   VSS  20f
cwwl13    WWL[13]   VSS  20f
cwwl12    WWL[12]   VSS  20f
cwwl11    WWL[11]   VSS  20f
cwwl10    WWL[10]   VSS  20f
cwwl9     WWL[9]    VSS  20f
cwwl8     WWL[8]    VSS  20f
cwwl7     WWL[7]    VSS  20f
cwwl6     WWL[6]    VSS  20f
cwwl5     WWL[5]    VSS  20f
cwwl4     WWL[4]    VSS  20f
cwwl3     WWL[3]    VSS  20f
cwwl2     WWL[2]    VSS  20f
cwwl1     WWL[1]    VSS  20f
cwwl0     WWL[0]    VSS  20f
crwl15    RWL[15]   VSS  20f
crwl14    RWL[14]   VSS  20f
crwl13    RWL[13]   VSS  20f
crwl12    RWL[12]   VSS  20f
crwl11    RWL[11]   VSS  20f
crwl10    RWL[10]   VSS  20f
crwl9     RWL[9]    VSS  20f
crwl8     RWL[8]    VSS  20f
crwl7     RWL[7]    VSS  20f
crwl6     RWL[6]    VSS  20f
crwl5     RWL[5]    VSS  20f
crwl4     RWL[4]    VSS  20f
crwl3     RWL[3]    VSS  20f
crwl2     RWL[2]    VSS  20f
crwl1     RWL[1]    VSS  20f
crwl0     RWL[0]    VSS  20f
cwbl15    WBL[15]   VSS  10f
cwbl14    WBL[14]   VSS  10f
cwbl13    WBL[13]   VSS  10f
cwbl12    WBL[12]   VSS  10f
cwbl11    WBL[11]   VSS  10f
cwbl10    WBL[10]   VSS  10f
cwbl9     WBL[9]    VSS  10f
cwbl8     WBL[8]    VSS  10f
cwbl7     WBL[7]    VSS  10f
cwbl6     WBL[6]    VSS  10f
cwbl5     WBL[5]    VSS  10f
cwbl4     WBL[4]    VSS  10f
cwbl3     WBL[3]    VSS  10f
cwbl2     WBL[2]    VSS  10f
cwbl1     WBL[1]    VSS  10f
cwbl0     WBL[0]    VSS  10f
cwblb15   WBLB[15]  VSS  10f
cwblb14   WBLB[14]  VSS  10f
cwblb13   WBLB[13]  VSS  10f
cwblb12   WBLB[12]  VSS  10f
cwblb11   WBLB[11]  VSS  10f
cwblb10   WBLB[10]  VSS  10f
cwblb9    WBLB[9]   VSS  10f
cwblb8    WBLB[8]   VSS  10f
cwblb7    WBLB[7]   VSS  10f
cwblb6    WBLB[6]   VSS  10f
cwblb5    WBLB[5]   VSS  10f
cwblb4    WBLB[4]   VSS  10f
cwblb3    WBLB[3]   VSS  10f
cwblb2    WBLB[2]   VSS  10f
cwblb1    WBLB[1]   VSS  10f
cwblb0    WBLB[0]   VSS  10f
crbl15    RBL[15]   VSS  10f
crbl14    RBL[14]   VSS  10f
crbl13    RBL[13]   VSS  10f
crbl12    RBL[12]   VSS  10f
crbl11    RBL[11]   VSS  10f
crbl10    RBL[10]   VSS  10f
crbl9     RBL[9]    VSS  10f
crbl8     RBL[8]    VSS  10f
crbl7     RBL[7]    VSS  10f
crbl6     RBL[6]    VSS  10f
crbl5     RBL[5]    VSS  10f
crbl4     RBL[4]    VSS  10f
crbl3     RBL[3]    VSS  10f
crbl2     RBL[2]    VSS  10f
crbl1     RBL[1]    VSS  10f
crbl0     RBL[0]    VSS  10f
crwlr     RWLR      VSS  20f
* Four data bitlines of wire
crblr     RBLR      VSS  40f
* One rail per row and per column, 17 x 48 um plus 16 x 102 um
cvdda     VDDA      VSS  490f

.ends array
