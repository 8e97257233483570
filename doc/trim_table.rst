.. ===========================================================================
.. trim_table.rst : read trim load, weakest column and code table
.. ===========================================================================

=============================================
Read trim table
=============================================

1. Replica and trim load
========================

SAE rises when the replica bitline RBLR crosses the DC trip of the replica's
sense stage, which is the data column's own stage. RBLR carries the four
replica columns (72 cells with the dummy rows), and RWLR turns on k = 8 of
them, the replica segments of data rows 7 and 8. The timer adds TRIM units
of MOS capacitance to RBLR, so that SAE rises later in equal steps.

Each unit is an nfet_01v8 of 1.5/0.6 whose gate is RBLR and whose source and
drain form a plate driven from its TRIM bit. A set bit holds the plate at
VSS, and the channel stays inverted while RBLR falls from VDD to the sense
trip (0.76 to 0.93 V). A clear bit holds the plate at VDD, where no channel
can form and only overlap and depletion capacitance remain. The units are
weighted 1, 2 and 4, and so are their plate inverters, because each unit's
channel charge leaves through its plate driver. No switch sits in series
with the load.

2. Weakest column
=================

One code serves a die, so it must cover the die's weakest column against its
replica. The cell of that column is 4.4 sigma weak in read current
(block_read_stack bench, 40 seeded samples at the sense trip), which the
trim_table bench models with a bench-only cell whose read devices are
lengthened. The table below gives that cell at each corner.

====== ============= ======== ============ ============== ===============
Corner Nominal uA    Sigma uA Sigma/mean   Weak cell      Weak device L um
====== ============= ======== ============ ============== ===============
ss     21.24         1.00     4.7 %        0.79 nominal   0.425
tt     36.01         1.25     3.5 %        0.85 nominal   0.38
ff     52.11         1.40     2.7 %        0.88 nominal   0.355
sf     51.61         1.33     2.6 %        0.89 nominal   0.35
fs     20.19         1.02     5.1 %        0.78 nominal   0.45
====== ============= ======== ============ ============== ===============

The column adds three terms to its cell, each taken in time at the slew of
its bitline at the trip:

- the offset of its own sense stage, 27 mV for the 0.84/0.3 input nfet at
  14 mV um,
- the offset of the replica's sense stage, 27 mV on RBLR,
- the mean of the k replica stacks, the cell's sigma scaled to the replica's
  discharge time and divided by the square root of k.

The cell's extra time is one sigma in 4.4, and the column's extra time is
4.4 times the root sum of squares of the four sigmas. Mismatch in the SAE
gate and driver is not included.

3. Sense slack against code
===========================

Sense slack is the SAE rise less the time the nominal data bitline crosses
the trip, less the weakest column's extra time of section 2. The table below
gives it in ns for codes 0 to 7 at each corner and at 0 and 70 C, from the
trim_table bench in the third release's `.ci/run` (the column read through
the macro's decoder, with its buffered clock, and timer, schematic
periphery, no mismatch). Both the
nominal and the weak cell read 1 at every code, corner and temperature.

==== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Code ss 0 C  ss 70 C tt 0 C  tt 70 C ff 0 C  ff 70 C sf 0 C  sf 70 C fs 0 C  fs 70 C
==== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
0    1.60    1.00    0.76    0.60    0.48    0.41    0.74    0.55    0.98    0.81
1    1.61    1.00    0.76    0.61    0.49    0.41    0.74    0.55    0.99    0.81
2    1.62    1.01    0.77    0.61    0.49    0.42    0.74    0.56    0.99    0.82
3    1.63    1.01    0.78    0.62    0.49    0.42    0.74    0.56    1.00    0.82
4    1.63    1.02    0.78    0.62    0.49    0.42    0.75    0.57    1.00    0.83
5    1.64    1.03    0.79    0.63    0.49    0.42    0.75    0.57    1.00    0.83
6    1.65    1.03    0.79    0.63    0.49    0.43    0.75    0.58    1.01    0.83
7    1.65    1.04    0.80    0.64    0.49    0.44    0.76    0.59    1.01    0.84
==== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

The table below gives, for the same runs, the sense trip, the extra time of
the 4.4 sigma cell and of the weakest column, the nominal cell's slack at
code 0, the mean step of one unit and the time RBLR takes at code 7 to come
back within 20 mV of VDD after PREB falls.

====== ====== ====== ======= ========= ================= ======= ============= ===========
Corner Temp C Trip V Cell ps Column ps Nominal code 0 ns Step ps Steps max/min Recovery ns
====== ====== ====== ======= ========= ================= ======= ============= ===========
ss     0      0.769  143     292       1.90              8.2     1.3           6.21
ss     70     0.799  173     332       1.33              8.0     1.5           3.80
tt     0      0.840  54      141       0.90              6.3     1.2           3.00
tt     70     0.864  71      164       0.76              7.7     1.9           2.32
ff     0      0.900  25      81        0.57              1.5     4.0           1.89
ff     70     0.923  33      97        0.51              4.1     3.7           1.63
sf     0      0.760  31      83        0.82              3.8     2.1           2.82
sf     70     0.787  42      100       0.65              6.4     1.9           2.20
fs     0      0.911  104     292       1.27              6.2     1.3           3.27
fs     70     0.930  123     323       1.13              5.4     1.5           2.48
====== ====== ====== ======= ========= ================= ======= ============= ===========

Note that the trim sets nothing yet. At code 0 the weakest column keeps
0.41 to 1.60 ns of slack, because SAE follows the replica's sense output
only after 0.50 ns (ff) to 1.60 ns (ss 0 C) through the replica latch, its
output, the SAE gate and the SAE driver, while RBLR leads the nominal data
bitline by at most 0.11 ns for any k from 4 to 16 (section 4). A step
moves SAE by 1.5 to 8.2 ps on average, so seven steps cannot reach a slack of
zero at any corner. The steps are monotonic at every corner, but at this size
they are within the bench's time resolution, and the largest is 1.2 to 4.0
times the smallest. The units stay at their size until the SAE path is short
enough for code 0 to fail the weakest column.

4. Replica stacks
=================

RWLR turns on k stacks of the 72 cells on RBLR, and the rest of the replica
cells load RBLR alone. The table below gives, from the column_read bench with
k swept (schematic periphery, trim code 1, each corner at its own
temperature, single runs outside CI made before the static decoder was in
place), the time from RWL to the data bitline's trip, the time from
RWLR to the RBLR trip, the lead of the replica's sense output over the
nominal data column's, and the delay from the replica's sense output to SAE.

====== == =========== =========== ========= =============
Corner k  Data RBL ns RBLR ns     Lead ns   SO to SAE ns
====== == =========== =========== ========= =============
ss     4  0.83        1.00        -0.21     1.61
ss     8  0.83        0.75        -0.00     1.61
ss     12 0.83        0.67        0.03      1.60
ss     16 0.83        0.64        0.02      1.60
tt     4  0.45        0.51        -0.09     0.78
tt     8  0.45        0.35        0.06      0.78
tt     12 0.45        0.30        0.10      0.77
tt     16 0.45        0.28        0.11      0.77
ff     4  0.31        0.34        -0.05     0.50
ff     8  0.31        0.22        0.07      0.50
ff     12 0.31        0.18        0.10      0.50
ff     16 0.31        0.16        0.11      0.50
sf     4  0.40        0.45        -0.08     0.60
sf     8  0.40        0.29        0.07      0.59
sf     12 0.40        0.24        0.11      0.59
sf     16 0.40        0.22        0.11      0.59
fs     4  0.52        0.60        -0.10     1.25
fs     8  0.52        0.43        0.05      1.22
fs     12 0.52        0.39        0.09      1.21
fs     16 0.52        0.36        0.10      1.21
====== == =========== =========== ========= =============

k sets only where code 0 falls. At k = 8 RBLR reaches the trip only 1.1
(ss) to 1.4 (ff) times as fast as a data bitline, because RWLR rises later
and slower than RWL0 and RBLR carries six to seven times the capacitance of
a data bitline for eight times the current, and no k
from 4 to 16 brings code 0 ahead of the weakest column. k = 8 is kept, as
drawn.

5. Codes
========

Each corner takes the smallest code at which the weakest column has positive
slack, plus one guard step. The table below gives those codes from the trim
table. `make trim` now writes the trim code file from the model's search and
checks its codes in this bench (Production trim record), and it chose the
same code at every corner.

====== ============= ==== ==================================
Corner process_index Code Weakest column slack at code, ns
====== ============= ==== ==================================
tt     0             1    0.76 (0 C), 0.61 (70 C)
ss     1             1    1.61 (0 C), 1.00 (70 C)
ff     2             1    0.49 (0 C), 0.41 (70 C)
sf     3             1    0.74 (0 C), 0.55 (70 C)
fs     4             1    0.99 (0 C), 0.81 (70 C)
====== ============= ==== ==================================
