* ============================================================================
* resumeram.spice : top cell of the 16 x 16 macro
* ============================================================================

.subckt resumeram CLK CE WE A[3] A[2] A[1] A[0] D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0] TRIM[2] TRIM[1] TRIM[0] SLEEP READY VDD VDDM VRET VSS

* ----------------------------------------------------------------------------
* control
* ----------------------------------------------------------------------------
xdecoder  CLK A[3] A[2] A[1] A[0] RWL_EN WWL_EN SLEEPI RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWLR DEC_DONE CLKI VDD VSS decoder
xtimer    CLKI CE WE TRIM[2] TRIM[1] TRIM[0] SLEEPI READY DEC_DONE RWL_EN WWL_EN WEN PREB SAE WCLK RBLR VDD VSS timer
xheader   SLEEP READY SLEEPI VDDA VDD VDDM VRET VSS header

* ----------------------------------------------------------------------------
* array and replica column
* ----------------------------------------------------------------------------
xarray    WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 WBL15 WBL14 WBL13 WBL12 WBL11 WBL10 WBL9 WBL8 WBL7 WBL6 WBL5 WBL4 WBL3 WBL2 WBL1 WBL0 WBLB15 WBLB14 WBLB13 WBLB12 WBLB11 WBLB10 WBLB9 WBLB8 WBLB7 WBLB6 WBLB5 WBLB4 WBLB3 WBLB2 WBLB1 WBLB0 RBL15 RBL14 RBL13 RBL12 RBL11 RBL10 RBL9 RBL8 RBL7 RBL6 RBL5 RBL4 RBL3 RBL2 RBL1 RBL0 RWLR RBLR VDDA VSS array

* ----------------------------------------------------------------------------
* columns
* ----------------------------------------------------------------------------
xsense0   RBL0 PREB SAE Q[0] VDD VSS rbl_sense
xsense1   RBL1 PREB SAE Q[1] VDD VSS rbl_sense
xsense2   RBL2 PREB SAE Q[2] VDD VSS rbl_sense
xsense3   RBL3 PREB SAE Q[3] VDD VSS rbl_sense
xsense4   RBL4 PREB SAE Q[4] VDD VSS rbl_sense
xsense5   RBL5 PREB SAE Q[5] VDD VSS rbl_sense
xsense6   RBL6 PREB SAE Q[6] VDD VSS rbl_sense
xsense7   RBL7 PREB SAE Q[7] VDD VSS rbl_sense
xsense8   RBL8 PREB SAE Q[8] VDD VSS rbl_sense
xsense9   RBL9 PREB SAE Q[9] VDD VSS rbl_sense
xsense10  RBL10 PREB SAE Q[10] VDD VSS rbl_sense
xsense11  RBL11 PREB SAE Q[11] VDD VSS rbl_sense
xsense12  RBL12 PREB SAE Q[12] VDD VSS rbl_sense
xsense13  RBL13 PREB SAE Q[13] VDD VSS rbl_sense
xsense14  RBL14 PREB SAE Q[14] VDD VSS rbl_sense
xsense15  RBL15 PREB SAE Q[15] VDD VSS rbl_sense

xwrite0   WCLK D[0] WEN SLEEPI WBL0 WBLB0 VDD VSS write_driver
xwrite1   WCLK D[1] WEN SLEEPI WBL1 WBLB1 VDD VSS write_driver
xwrite2   WCLK D[2] WEN SLEEPI WBL2 WBLB2 VDD VSS write_driver
xwrite3   WCLK D[3] WEN SLEEPI WBL3 WBLB3 VDD VSS write_driver
xwrite4   WCLK D[4] WEN SLEEPI WBL4 WBLB4 VDD VSS write_driver
xwrite5   WCLK D[5] WEN SLEEPI WBL5 WBLB5 VDD VSS write_driver
xwrite6   WCLK D[6] WEN SLEEPI WBL6 WBLB6 VDD VSS write_driver
xwrite7   WCLK D[7] WEN SLEEPI WBL7 WBLB7 VDD VSS write_driver
xwrite8   WCLK D[8] WEN SLEEPI WBL8 WBLB8 VDD VSS write_driver
xwrite9   WCLK D[9] WEN SLEEPI WBL9 WBLB9 VDD VSS write_driver
xwrite10  WCLK D[10] WEN SLEEPI WBL10 WBLB10 VDD VSS write_driver
xwrite11  WCLK D[11] WEN SLEEPI WBL11 WBLB11 VDD VSS write_driver
xwrite12  WCLK D[12] WEN SLEEPI WBL12 WBLB12 VDD VSS write_driver
xwrite13  WCLK D[13] WEN SLEEPI WBL13 WBLB13 VDD VSS write_driver
xwrite14  WCLK D[14] WEN SLEEPI WBL14 WBLB14 VDD VSS write_driver
xwrite15  WCLK D[15] WEN SLEEPI WBL15 WBLB15 VDD VSS write_driver

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
* Global lines run the macro width, about 80 um of metal 1 and 2 at about 0.15 fF/um.
cwire_clk        CLK       VSS 2f
cwire_clki       CLKI      VSS 15f
cwire_wclk       WCLK      VSS 15f
cwire_preb       PREB      VSS 12f
cwire_sae        SAE       VSS 12f
cwire_wen        WEN       VSS 12f
cwire_sleep      SLEEP     VSS 2f
cwire_sleepi     SLEEPI    VSS 15f
cwire_rwl_en     RWL_EN    VSS 6f
cwire_wwl_en     WWL_EN    VSS 6f
cwire_dec_done   DEC_DONE  VSS 4f
cwire_ready      READY     VSS 6f

.ends resumeram
