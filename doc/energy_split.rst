.. ===========================================================================
.. energy_split.rst : energy of a write and read pair by block
.. ===========================================================================

==========================
Energy by block
==========================

The energy bench gives the energy of a write and read pair by supply and by
read and write cycle, but the blocks share VDD inside the macro. To split it
by block, the energy bench was run at tt, 1.2 V, 27 C outside CI on a copy of
the top netlist with a 0 V source in series with the VDD pin of each block
(decoder, timer, header, the 16 sense stages, the 16 write drivers), for the
first four pairs of its sequence (words 0 to 3), on the extracted array.
Neither the copy nor the run is part of CI; the copy was made by a one-off
edit of the top netlist. Each cycle runs from 2 ns before its clock edge to
2 ns before the next.

The table gives pJ a pair, for the periphery as it stood before the two
energy changes of this release (write clock gate and narrowed sense stage,
Design failures, 33 and 34) and after them. The header draws no VDD energy
in active cycles; the array's VDDA current comes through the header from
VDDM (about 0.08 pJ a pair, energy bench).

============== ====== ======= ======== ====== ======= ========
Block          Before Reads   Writes   After  Reads   Writes
============== ====== ======= ======== ====== ======= ========
decoder        1.71   0.88    0.82     1.56   0.81    0.75
timer          1.54   0.94    0.61     1.70   0.93    0.77
sense stages   1.65   1.65    0.00     1.35   1.35    0.00
write drivers  1.71   0.40    1.32     1.63   0.13    1.50
all of VDD     6.61                    6.25
============== ====== ======= ======== ====== ======= ========

The full 16-pair energy bench gives 6.73 pJ before and 6.39 pJ after. Within
the decoder, the same edit of the decoder bench (tt, five read cycles, before
the write clock gate, with the 19 register clock loads on CLKI that it then
had) gave a cycle 0.28 pJ for the clock buffer, 0.17 pJ for the four address
registers, 0.31 pJ for the two replica address paths that set DEC_DONE and
toggle in every cycle, 0.18 pJ for the row drivers and 0.15 pJ for the
predecoders, selects and enables.
The timer's share rose with the write clock gate, which drives the sixteen
register clocks in writes. The write drivers' share is mostly the toggles of
their data registers (Design failures, 33) and the write bitlines.
