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
(the column read through the macro's decoder and timer, schematic, no
mismatch). Positive slack reads correctly, and both cells read 1 at every
code and corner.

==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
Code ss nom ss weak tt nom tt weak ff nom ff weak sf nom sf weak fs nom fs weak
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
0    1.57   1.46    0.75   0.70    0.45   0.42    0.54   0.51    1.15   1.04
1    1.58   1.47    0.75   0.71    0.46   0.43    0.55   0.52    1.16   1.06
2    1.59   1.48    0.76   0.71    0.47   0.44    0.56   0.54    1.18   1.07
3    1.62   1.51    0.76   0.71    0.49   0.46    0.59   0.56    1.20   1.10
4    1.62   1.51    0.76   0.71    0.49   0.46    0.59   0.56    1.20   1.10
5    1.64   1.53    0.76   0.72    0.50   0.47    0.60   0.57    1.22   1.11
6    1.65   1.54    0.77   0.72    0.50   0.48    0.61   0.58    1.22   1.12
7    1.66   1.55    0.78   0.74    0.51   0.48    0.62   0.60    1.23   1.13
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======

At code 7 RBLR is back within 20 mV of VDD 4.9 ns after PREB falls at ss, 2.6
ns at fs and 2.1 ns at tt.

Note that the trim sets little. The replica's own detection (its sense
output, its latch and Q, the SAE gate and driver) takes 0.45 to 1.57 ns after
RBLR crosses the trip, while the weak cell reaches the trip only 0.03 to 0.11
ns after the nominal one. Even a 4.4 sigma cell therefore reads at code 0, and
the steps (0.005 to 0.013 ns) change the slack by less than the spread between
corners.

4. Codes
========

Each corner takes the smallest code at which the weak cell has positive slack,
plus one guard step. The codes below are held in the trim code file until the
model's trim search exists.

====== ============= ==== ====================
Corner process_index Code Weak slack at code ns
====== ============= ==== ====================
tt     0             1    0.71
ss     1             1    1.47
ff     2             1    0.43
sf     3             1    0.52
fs     4             1    1.06
====== ============= ==== ====================
