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
release, made with the narrowed sense stage and the write clock gate.
Positive slack reads correctly, and both cells read 1 at every code and
corner.

==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
Code ss nom ss weak tt nom tt weak ff nom ff weak sf nom sf weak fs nom fs weak
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======
0    2.21   2.08    1.01   0.94    0.62   0.58    0.78   0.74    1.50   1.39
1    2.23   2.10    1.02   0.95    0.63   0.59    0.80   0.75    1.51   1.40
2    2.24   2.11    1.03   0.97    0.64   0.60    0.81   0.76    1.52   1.41
3    2.26   2.13    1.06   0.99    0.65   0.61    0.82   0.78    1.54   1.43
4    2.27   2.14    1.06   1.00    0.65   0.61    0.82   0.78    1.54   1.43
5    2.29   2.16    1.09   1.02    0.66   0.63    0.83   0.79    1.56   1.45
6    2.30   2.17    1.09   1.03    0.68   0.64    0.84   0.79    1.57   1.46
7    2.31   2.18    1.10   1.03    0.69   0.65    0.84   0.80    1.58   1.47
==== ====== ======= ====== ======= ====== ======= ====== ======= ====== =======

At code 7 RBLR is back within 20 mV of VDD 5.6 ns after PREB falls at ss,
2.9 ns at fs, 2.4 ns at tt, 2.0 ns at sf and 1.5 ns at ff.

Note that the trim sets little. The replica's own detection (its sense
output, its latch and Q, the SAE gate and driver) took about 0.5 to 1.9 ns
after RBLR crosses the trip before the sense stage was narrowed, and about
0.3 ns more since (trip to SAE 1.61 to 1.91 ns at ss 0 C, access bench),
while the weak cell reaches the trip only 0.04 to 0.13 ns after the nominal
one. Even a 4.4 sigma cell therefore reads at
code 0, and a step (0.009 to 0.014 ns on average) changes the slack by less
than the spread between corners. The trim stays on the pending list until the
replica's detection is brought down to the bitline's own time.

4. Codes
========

Each corner takes the smallest code at which the weak cell has positive slack,
plus one guard step. The codes below are held in the trim code file until the
model's trim search exists.

====== ============= ==== ====================
Corner process_index Code Weak slack at code ns
====== ============= ==== ====================
tt     0             1    0.95
ss     1             1    2.10
ff     2             1    0.59
sf     3             1    0.75
fs     4             1    1.40
====== ============= ==== ====================
