* ============================================================================
* retention_readback.sp : the retention sleep, then every word read back
* ============================================================================

.include ../spice/resumeram.spice
.include ../trim/codes.sp
.include common/drive.inc
.include common/state.inc
.include stim/retention_readback.inc
.include common/retention_run.inc

.end
