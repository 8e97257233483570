* ============================================================================
* array_wires.spice : wire loads of the schematic array
* ============================================================================

* Placed beside the schematic array, with the same nets, while benches
* simulate the schematic. Drop it wherever the extracted array is used,
* because that netlist carries its own wiring.
*
* Each value is the sum of all wiring capacitance on the net in the
* capacitance-only extraction of the drawn array (cell 5.68 x 2.59 um),
* lumped to VSS. It includes the poly and contacts inside the cells, not
* the gates and junctions that the cell models already carry.

.subckt array_wires WWL[15] WWL[14] WWL[13] WWL[12] WWL[11] WWL[10] WWL[9]
+ WWL[8] WWL[7] WWL[6] WWL[5] WWL[4] WWL[3] WWL[2] WWL[1] WWL[0] RWL[15]
+ RWL[14] RWL[13] RWL[12] RWL[11] RWL[10] RWL[9] RWL[8] RWL[7] RWL[6] RWL[5]
+ RWL[4] RWL[3] RWL[2] RWL[1] RWL[0] WBL[15] WBL[14] WBL[13] WBL[12] WBL[11]
+ WBL[10] WBL[9] WBL[8] WBL[7] WBL[6] WBL[5] WBL[4] WBL[3] WBL[2] WBL[1]
+ WBL[0] WBLB[15] WBLB[14] WBLB[13] WBLB[12] WBLB[11] WBLB[10] WBLB[9] WBLB[8]
+ WBLB[7] WBLB[6] WBLB[5] WBLB[4] WBLB[3] WBLB[2] WBLB[1] WBLB[0] RBL[15]
+ RBL[14] RBL[13] RBL[12] RBL[11] RBL[10] RBL[9] RBL[8] RBL[7] RBL[6] RBL[5]
+ RBL[4] RBL[3] RBL[2] RBL[1] RBL[0] RWLR RBLR VDDA VSS

* ----------------------------------------------------------------------------
* Write wordlines, 16 data cells each
* ----------------------------------------------------------------------------
cwwl15    WWL[15]   VSS  24f
cwwl14    WWL[14]   VSS  24f
cwwl13    WWL[13]   VSS  24f
cwwl12    WWL[12]   VSS  24f
cwwl11    WWL[11]   VSS  24f
cwwl10    WWL[10]   VSS  24f
cwwl9     WWL[9]    VSS  24f
cwwl8     WWL[8]    VSS  24f
cwwl7     WWL[7]    VSS  24f
cwwl6     WWL[6]    VSS  24f
cwwl5     WWL[5]    VSS  24f
cwwl4     WWL[4]    VSS  24f
cwwl3     WWL[3]    VSS  24f
cwwl2     WWL[2]    VSS  24f
cwwl1     WWL[1]    VSS  24f
cwwl0     WWL[0]    VSS  24f

* ----------------------------------------------------------------------------
* Read wordlines, 16 data cells each
* ----------------------------------------------------------------------------
crwl15    RWL[15]   VSS  26f
crwl14    RWL[14]   VSS  26f
crwl13    RWL[13]   VSS  26f
crwl12    RWL[12]   VSS  26f
crwl11    RWL[11]   VSS  26f
crwl10    RWL[10]   VSS  26f
crwl9     RWL[9]    VSS  26f
crwl8     RWL[8]    VSS  26f
crwl7     RWL[7]    VSS  26f
crwl6     RWL[6]    VSS  26f
crwl5     RWL[5]    VSS  26f
crwl4     RWL[4]    VSS  26f
crwl3     RWL[3]    VSS  26f
crwl2     RWL[2]    VSS  26f
crwl1     RWL[1]    VSS  26f
crwl0     RWL[0]    VSS  26f

* ----------------------------------------------------------------------------
* Write bitlines, 16 rows
* ----------------------------------------------------------------------------
cwbl15    WBL[15]   VSS  8.2f
cwbl14    WBL[14]   VSS  8.2f
cwbl13    WBL[13]   VSS  8.2f
cwbl12    WBL[12]   VSS  8.2f
cwbl11    WBL[11]   VSS  8.2f
cwbl10    WBL[10]   VSS  8.2f
cwbl9     WBL[9]    VSS  8.2f
cwbl8     WBL[8]    VSS  8.2f
cwbl7     WBL[7]    VSS  8.2f
cwbl6     WBL[6]    VSS  8.2f
cwbl5     WBL[5]    VSS  8.2f
cwbl4     WBL[4]    VSS  8.2f
cwbl3     WBL[3]    VSS  8.2f
cwbl2     WBL[2]    VSS  8.2f
cwbl1     WBL[1]    VSS  8.2f
cwbl0     WBL[0]    VSS  8.2f

* ----------------------------------------------------------------------------
* Complement write bitlines
* ----------------------------------------------------------------------------
cwblb15   WBLB[15]  VSS  8.5f
cwblb14   WBLB[14]  VSS  8.5f
cwblb13   WBLB[13]  VSS  8.5f
cwblb12   WBLB[12]  VSS  8.5f
cwblb11   WBLB[11]  VSS  8.5f
cwblb10   WBLB[10]  VSS  8.5f
cwblb9    WBLB[9]   VSS  8.5f
cwblb8    WBLB[8]   VSS  8.5f
cwblb7    WBLB[7]   VSS  8.5f
cwblb6    WBLB[6]   VSS  8.5f
cwblb5    WBLB[5]   VSS  8.5f
cwblb4    WBLB[4]   VSS  8.5f
cwblb3    WBLB[3]   VSS  8.5f
cwblb2    WBLB[2]   VSS  8.5f
cwblb1    WBLB[1]   VSS  8.5f
cwblb0    WBLB[0]   VSS  8.5f

* ----------------------------------------------------------------------------
* Read bitlines
* ----------------------------------------------------------------------------
crbl15    RBL[15]   VSS  7.8f
crbl14    RBL[14]   VSS  7.8f
crbl13    RBL[13]   VSS  7.8f
crbl12    RBL[12]   VSS  7.8f
crbl11    RBL[11]   VSS  7.8f
crbl10    RBL[10]   VSS  7.8f
crbl9     RBL[9]    VSS  7.8f
crbl8     RBL[8]    VSS  7.8f
crbl7     RBL[7]    VSS  7.8f
crbl6     RBL[6]    VSS  7.8f
crbl5     RBL[5]    VSS  7.8f
crbl4     RBL[4]    VSS  7.8f
crbl3     RBL[3]    VSS  7.8f
crbl2     RBL[2]    VSS  7.8f
crbl1     RBL[1]    VSS  7.8f
crbl0     RBL[0]    VSS  7.8f

* ----------------------------------------------------------------------------
* Replica lines and the array supply
* ----------------------------------------------------------------------------
* RWLR crosses the four replica columns only. The matched load for the 12
* read gates it lacks against a data RWL belongs to the decoder.
crwlr     RWLR      VSS  5.9f
* Four strapped read bitlines and the strap below the array
crblr     RBLR      VSS  32f
cvdda     VDDA      VSS  760f

.ends array_wires
