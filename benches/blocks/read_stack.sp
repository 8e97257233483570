* ============================================================================
* read_stack.sp : read current of one cell at the sense trip
* ============================================================================

* The stack is held at 0.8 V on RBL, the sense trip at ss, with RWL at VDD.
* The write port holds the stored 1. The sigma over seeded samples sizes the
* trim unit.

vvdd   vdd   0  {vdd}
vrbl   rbl   0  0.8
xcell  vdd vdd vdd 0 rbl vdd 0 bitcell


.control
set num_threads=1
op
let i_read_ua = -1e6*i(vrbl)
echo "i_read_ua = $&i_read_ua"
.endc

.end
