.. ===========================================================================
.. energy_split.rst : energy of a write and read pair by block
.. ===========================================================================

==========================
Energy by block
==========================

1. Third release
================

The energy bench gives 6.16 pJ a pair at tt, 1.2 V, 27 C (extracted core,
schematic periphery, the release's `.ci/run`): 3.49 pJ in the read cycles and
2.67 pJ in the write cycles, 6.05 pJ from VDD and 0.11 pJ from VDDM. The
blocks share VDD inside the macro, so the split by block comes from one-off
diagnostic runs outside CI on copies of the netlists with a 0 V source in
series with each block's VDD pin. Neither the copies nor the runs are part of
CI.

The table below gives pJ a pair from the energy bench's 16 pairs on a copy
of the top netlist, run while the static decoder, write driver and shared
register were in place but the timer and the sense stages were still those
of the second release (whole pair 5.56 pJ on that netlist).

============== ====== ======= ========
Block          Pair   Reads   Writes
============== ====== ======= ========
decoder        1.123  0.582   0.541
timer          1.716  0.932   0.784
sense stages   1.340  1.339   0.001
write drivers  1.289  0.052   1.238
all of VDD     5.469
============== ====== ======= ========

Within the decoder, the same run gave a pair 0.284 pJ for the clock buffer,
0.154 pJ for the four address registers, 0.050 pJ for the predecoders,
0.100 pJ for the enables, 0.260 pJ for the row drivers with their wordlines
and 0.275 pJ for the dummy row path. About half of CLKI's load is the timer's
registers, the write clock gate and the wire. In the write drivers the
full-swing restore of the write bitlines takes about 45 fJ a column and a
write, 0.72 pJ for sixteen.

The static sense stage of the third release was split on a copy of the column
read deck at tt, with one column reading 1 and fifteen held high, in one
read: the sixteen sense stages draw 1.34 pJ and the replica stage with RBLR
0.40 pJ, and the rest of the timer 0.64 pJ. The load of each stage is open
for the 3.35 ns that precharge is released, and in every column whose
bitline stays high it carries about 19 uA against the stage's nfet for that
time. That current sets the speed at which the stage's output rises after
the trip, and with it the RBL level at the switching moment, which the row
headroom_at_switch holds to 4 phiT above the stack's VDSAT (4.32 phiT at ss,
0 C). A weaker load would lower that level further; it was not tried.

The split of the whole third-release netlist was not completed: its
diagnostic run with the per-block sources did not finish in the time its
whole-macro runs normally take, and it was stopped.

2. Second release
=================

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
energy changes of that release (write clock gate and narrowed sense stage,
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
