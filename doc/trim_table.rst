.. ===========================================================================
.. trim_table.rst : read trim load, unit size and code table
.. ===========================================================================

=============================================
Read trim table
=============================================

1. Trim load
============

The timer adds TRIM units of MOS capacitance to the replica bitline RBLR, so
that SAE rises later in equal steps. Each unit is an nfet_01v8 of 1.5/0.6
whose gate is RBLR and whose source and drain form a plate driven by an
inverter from its TRIM bit. A set bit holds the plate at VSS, and the channel
stays inverted while RBLR falls from VDD to the sense trip (0.78 to 0.86 V).
A clear bit holds the plate at VDD, where no channel can form and only overlap
and depletion capacitance remain. The units are weighted 1, 2 and 4.

No switch sits in series with the load. A pfet pass device stops conducting
once RBLR is about one pfet threshold below VDD, which at ss is almost at
once, and an nfet pass device conducts only below VDD less an nfet threshold.

2. Unit size
============

The unit was sized from the read-stack current at the sense trip, measured by
the block_read_stack bench (one cell, RBL at 0.8 V, RWL and the stored 1 at
VDD) over 40 seeded samples. The weakest cell of 99 % of dice is about 4.4
sigma of one cell's current with the replica's mismatch included. The table
below gives the figures and the read-device length of the bench-only weak
cell that draws that current at each corner.

====== ============= ======== ============ ============== ===============
Corner Nominal uA    Sigma uA Sigma/mean   Weak cell      Weak device L um
====== ============= ======== ============ ============== ===============
ss     21.24         1.00     4.7 %        0.79 nominal   0.425
tt     36.01         1.25     3.5 %        0.85 nominal   0.38
ff     52.11         1.40     2.7 %        0.88 nominal   0.355
sf     51.61         1.33     2.6 %        0.89 nominal   0.35
fs     20.19         1.02     5.1 %        0.78 nominal   0.45
====== ============= ======== ============ ============== ===============

At ss the weak cell needs 1.26 times the nominal bitline time, so six units
were sized to add 26 % of the charge that RBLR gives up between VDD and the
trip, about 4.4 % a unit. The measured step is smaller than that figure (0.013
ns at ss against the weak cell's extra 0.11 ns), because the units are only
partly inverted near the trip.

3. Sense slack against code
===========================

Sense slack is the SAE rise less the time the data bitline crosses the trip
of its sense stage. The table below gives it in ns for codes 0 to 7, for a
nominal cell and for the weak cell of section 2, from the trim_table bench
(the column read through the macro's decoder, with its buffered clock, and
timer, schematic, no mismatch), one `signoff sim` run a corner of this
release. Positive slack reads correctly, and both cells read 1 at every code
and corner.

==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
Code ss nom ss weak tt nom tt weak ff nom ff weak sf nom sf weak fs nom fs weak
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
0    1.91   1.76    0.87   0.79    0.55   0.51    0.65   0.61    1.34   1.20
1    1.92   1.77    0.87   0.80    0.56   0.52    0.67   0.62    1.36   1.21
2    1.93   1.78    0.88   0.81    0.57   0.52    0.68   0.64    1.36   1.22
3    1.95   1.80    0.91   0.84    0.57   0.53    0.69   0.65    1.37   1.23
4    1.95   1.80    0.92   0.85    0.57   0.53    0.70   0.65    1.37   1.23
5    1.98   1.83    0.95   0.88    0.58   0.53    0.71   0.66    1.38   1.24
6    1.99   1.85    0.95   0.88    0.59   0.54    0.72   0.68    1.40   1.25
7    2.01   1.86    0.96   0.89    0.60   0.55    0.74   0.69    1.42   1.27
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======

At code 7 RBLR is back within 20 mV of VDD 5.8 ns after PREB falls at ss,
3.0 ns at fs, 2.4 ns at tt, 2.0 ns at sf and 1.5 ns at ff.

Note that the trim sets little. The replica's own detection (its sense
output, its latch and Q, the SAE gate and driver) takes about 0.5 to 1.9 ns
after RBLR crosses the trip, while the weak cell reaches the trip only 0.04
to 0.15 ns after the nominal one. Even a 4.4 sigma cell therefore reads at
code 0, and a step (0.006 to 0.014 ns) changes the slack by less than the
spread between corners. The trim stays on the pending list until the
replica's detection is brought down to the bitline's own time.

4. Codes
========

Each corner takes the smallest code at which the weak cell has positive slack,
plus one guard step. The codes below are held in the trim code file until the
model's trim search exists.

====== ============= ==== ====================
Corner process_index Code Weak slack at code ns
====== ============= ==== ====================
tt     0             1    0.80
ss     1             1    1.77
ff     2             1    0.52
sf     3             1    0.62
fs     4             1    1.21
====== ============= ==== ====================
