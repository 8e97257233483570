* ============================================================================
* retention.sp : sleep currents on VRET, then words 0 and 1 read back
* ============================================================================

* Words 0 and 1 hold both polarities in every column; the retention_readback
* deck reads back all 16 words after the same sleep.
.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/retention.inc
.include common/retention_run.inc

.end
