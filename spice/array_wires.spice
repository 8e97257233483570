* ============================================================================
* array_wires.spice : wire loads of the schematic array
* ============================================================================

* Placed beside the schematic array, with the same nets, while benches
* simulate the schematic. Drop it wherever the extracted array is used,
* because that netlist carries its own wiring.
*
* Each value is the sum of all wiring capacitance on the net in the
* capacitance-only extraction of the drawn 18 x 22 array (cell 5.28 x
* 2.59 um), lumped to VSS. It includes the poly and contacts inside the
* cells, not the gates and junctions that the cell models already carry.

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
* Rows 0 and 15 lie next to the dummy rows.
cwwl15    WWL[15]   VSS  25.3f
cwwl14    WWL[14]   VSS  25.6f
cwwl13    WWL[13]   VSS  25.6f
cwwl12    WWL[12]   VSS  25.6f
cwwl11    WWL[11]   VSS  25.6f
cwwl10    WWL[10]   VSS  25.6f
cwwl9     WWL[9]    VSS  25.6f
cwwl8     WWL[8]    VSS  25.6f
cwwl7     WWL[7]    VSS  25.6f
cwwl6     WWL[6]    VSS  25.6f
cwwl5     WWL[5]    VSS  25.6f
cwwl4     WWL[4]    VSS  25.6f
cwwl3     WWL[3]    VSS  25.6f
cwwl2     WWL[2]    VSS  25.6f
cwwl1     WWL[1]    VSS  25.6f
cwwl0     WWL[0]    VSS  25.3f

* ----------------------------------------------------------------------------
* Read wordlines, 16 data cells each
* ----------------------------------------------------------------------------
crwl15    RWL[15]   VSS  27.1f
crwl14    RWL[14]   VSS  27.1f
crwl13    RWL[13]   VSS  27.1f
crwl12    RWL[12]   VSS  27.1f
crwl11    RWL[11]   VSS  27.1f
crwl10    RWL[10]   VSS  27.1f
crwl9     RWL[9]    VSS  27.1f
crwl8     RWL[8]    VSS  27.1f
crwl7     RWL[7]    VSS  27.1f
crwl6     RWL[6]    VSS  27.1f
crwl5     RWL[5]    VSS  27.1f
crwl4     RWL[4]    VSS  27.1f
crwl3     RWL[3]    VSS  27.1f
crwl2     RWL[2]    VSS  27.1f
crwl1     RWL[1]    VSS  27.1f
crwl0     RWL[0]    VSS  27.1f

* ----------------------------------------------------------------------------
* Write bitlines, 16 data and 2 dummy rows
* ----------------------------------------------------------------------------
* Columns 2, 6, 10 and 14 lie beside a VDDA strap, columns 4, 8 and 12
* beside a VSS strap, and column 0 under the row lines' metal3 stubs.
cwbl15    WBL[15]   VSS  9.5f
cwbl14    WBL[14]   VSS  10.3f
cwbl13    WBL[13]   VSS  9.5f
cwbl12    WBL[12]   VSS  9.6f
cwbl11    WBL[11]   VSS  9.5f
cwbl10    WBL[10]   VSS  10.3f
cwbl9     WBL[9]    VSS  9.5f
cwbl8     WBL[8]    VSS  9.6f
cwbl7     WBL[7]    VSS  9.5f
cwbl6     WBL[6]    VSS  10.3f
cwbl5     WBL[5]    VSS  9.5f
cwbl4     WBL[4]    VSS  9.6f
cwbl3     WBL[3]    VSS  9.5f
cwbl2     WBL[2]    VSS  10.3f
cwbl1     WBL[1]    VSS  9.5f
cwbl0     WBL[0]    VSS  10.9f

* ----------------------------------------------------------------------------
* Complement write bitlines
* ----------------------------------------------------------------------------
cwblb15   WBLB[15]  VSS  9.6f
cwblb14   WBLB[14]  VSS  10.4f
cwblb13   WBLB[13]  VSS  9.6f
cwblb12   WBLB[12]  VSS  10.9f
cwblb11   WBLB[11]  VSS  9.6f
cwblb10   WBLB[10]  VSS  10.4f
cwblb9    WBLB[9]   VSS  9.6f
cwblb8    WBLB[8]   VSS  10.9f
cwblb7    WBLB[7]   VSS  9.6f
cwblb6    WBLB[6]   VSS  10.4f
cwblb5    WBLB[5]   VSS  9.6f
cwblb4    WBLB[4]   VSS  10.9f
cwblb3    WBLB[3]   VSS  9.6f
cwblb2    WBLB[2]   VSS  10.4f
cwblb1    WBLB[1]   VSS  9.6f
cwblb0    WBLB[0]   VSS  10.8f

* ----------------------------------------------------------------------------
* Read bitlines
* ----------------------------------------------------------------------------
crbl15    RBL[15]   VSS  8.9f
crbl14    RBL[14]   VSS  9.0f
crbl13    RBL[13]   VSS  9.0f
crbl12    RBL[12]   VSS  9.1f
crbl11    RBL[11]   VSS  9.0f
crbl10    RBL[10]   VSS  9.0f
crbl9     RBL[9]    VSS  9.0f
crbl8     RBL[8]    VSS  9.1f
crbl7     RBL[7]    VSS  9.0f
crbl6     RBL[6]    VSS  9.0f
crbl5     RBL[5]    VSS  9.0f
crbl4     RBL[4]    VSS  9.1f
crbl3     RBL[3]    VSS  9.0f
crbl2     RBL[2]    VSS  9.0f
crbl1     RBL[1]    VSS  9.0f
crbl0     RBL[0]    VSS  9.2f

* ----------------------------------------------------------------------------
* Replica lines and the array supply
* ----------------------------------------------------------------------------
* RWLR reaches the read gates of data rows 7 and 8 in the four replica
* columns, eight in all, and runs on metal3 to the bottom edge. The matched
* load for the eight read gates it lacks against a data RWL belongs to the
* decoder.
crwlr     RWLR      VSS  14.8f
* Four strapped read bitlines of 18 cells each and the strap below the array
crblr     RBLR      VSS  38.0f
cvdda     VDDA      VSS  891f

.ends array_wires
