* ============================================================================
* codes.sp : production trim code of each process corner
* ============================================================================
* process_index   0 tt   1 ss   2 ff   3 sf   4 fs
*
* Provisional codes, chosen by hand from access bench runs because the model's
* March C- trim search is not built yet. At codes 4 and 3 the sense slack was
* 1.03 and 0.93 ns at tt 27 C, 1.74 and 1.61 ns at ss 0 C, 1.61 and 1.46 ns
* at fs 0 C, 0.74 and 0.73 ns at ff 70 C and 0.80 and 0.77 ns at sf 70 C, so
* code 0 leaves at least 0.6 ns by extrapolation at every corner. Each corner
* therefore takes the smallest code, 0, plus one guard step. trim_offset moves
* the code for the access bench's runs one code below and at code 7.

.param trim_offset = 0
.param trim_table  = {process_index == 0 ? 1 : process_index == 1 ? 1 : process_index == 2 ? 1 : process_index == 3 ? 1 : 1}
.param trim_code   = {max(0, min(7, trim_table + trim_offset))}
.param trim_bit0   = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1   = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2   = {floor(trim_code / 4)}
