* ============================================================================
* codes.sp : production trim code of each process corner
* ============================================================================
* process_index   0 tt   1 ss   2 ff   3 sf   4 fs
*
* Chosen from the trim table (Read trim table, section 3) until the model's
* trim search exists: the smallest code at which the weakest column has
* positive slack, plus one guard step. That column keeps 0.43 ns or more at
* code 0 at every corner and temperature, so every corner reads at code 1.
* trim_offset moves the code for the access bench's runs one code below and
* at code 7.

.param trim_offset = 0
.param trim_table  = {process_index == 0 ? 1 : process_index == 1 ? 1 : process_index == 2 ? 1 : process_index == 3 ? 1 : 1}
.param trim_code   = {max(0, min(7, trim_table + trim_offset))}
.param trim_bit0   = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1   = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2   = {floor(trim_code / 4)}
