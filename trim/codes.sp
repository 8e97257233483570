* ============================================================================
* codes.sp : production trim code of each process corner
* ============================================================================
* process_index   0 tt   1 ss   2 ff   3 sf   4 fs
* The codes below are provisional: they were chosen by hand from access runs
* at each process corner, because the model's March C- trim search does not
* exist yet. trim_offset moves the code for the one-below run of the access
* bench.

.param trim_offset = 0
.param trim_table  = {process_index == 0 ? 4 : process_index == 1 ? 4 : process_index == 2 ? 4 : process_index == 3 ? 4 : 4}
.param trim_code   = {max(0, min(7, trim_table + trim_offset))}
.param trim_bit0   = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1   = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2   = {floor(trim_code / 4)}
