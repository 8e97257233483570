.. ===========================================================================
.. plots.rst : datasheet curves and the runs that made them
.. ===========================================================================

=====================
Characteristic curves
=====================

1. Runs
=======

Every curve is drawn by ``make plots`` from a fresh ``signoff sim`` run of a
project bench, with at most two whole-macro runs at once. Figures are taken
from the run's values table (the hold SNM from the line that its deck
prints), and waveforms from the data files that the deck writes in its run
folder. A failed run, a missing figure, a waveform file that is empty or
cannot be read, or a run on other netlists than the plot states stops the
target, and the plot is removed rather than drawn. Each plot is a 4 by 3 inch
PNG at 100 dpi with a CSV of the same numbers beside it, whose first line
names the bench, corners, conditions and netlists.

The whole-macro benches take the extracted array (capacitance only) in place
of the schematic array, with the periphery from its schematics. The hold_snm
bench simulates the extracted bitcell alone. The table below lists the runs
of this release's plots. The four runs took 39 minutes together in a run
of `make plots` from a fresh clone, 28 of them the access sweep.

===================== ========= ================================================= ===================================
Plot                  Bench     Corners and conditions                            Netlists
===================== ========= ================================================= ===================================
access_time.png       access    ss and tt, VDD 1.1, 1.2 and 1.3 V, 0, 27 and 70 C Schematic periphery, extracted core
wake.png              wake      ss, 1.1 V, 0 C                                    Schematic periphery, extracted core
butterfly.png         hold_snm  tt 1.2 V 27 C and ss 1.1 V 0 C, VRET 0.7 and 0.6 V Extracted bitcell
retention_current.png retention ff 1.3 V and tt 1.2 V, 0, 27, 50 and 70 C         Schematic periphery, extracted core
===================== ========= ================================================= ===================================

VRET is 0.7 V in every run except where the table gives it, and no run has
mismatch samples.

2. Access time
==============

.. image:: plots/access_time.png

Access time is the access bench's figure, the clock edge at the CLK pin to
valid Q of the slowest column, at the trimmed code. It is drawn against VDD
with one line for each corner and temperature. The table below gives every
point. Access time is longest when cold at ss, as the 0 C, 1.1 V point
(9.02 ns, against the 12 ns limit) shows.

====== ====== ========== ========== ==========
Corner Temp C 1.1 V ns   1.2 V ns   1.3 V ns
====== ====== ========== ========== ==========
ss     0      9.02       5.93       4.30
ss     27     7.80       5.42       4.14
ss     70     6.64       4.90       3.91
tt     0      6.48       4.59       3.41
tt     27     5.80       4.33       3.32
tt     70     5.19       3.98       3.14
====== ====== ========== ========== ==========

3. Wake
=======

.. image:: plots/wake.png

The waveform is the wake bench's wake whose first read is clocked soonest
after SLEEP falls. Time is counted from SLEEP falling, and the dashed line
marks Q valid, which ends the wake time. The Q output shown is Q3, the last
bit to move in that read. The table below gives the events of the plot.

============================== ========
Event                          Time ns
============================== ========
VDDA reaches 0.9 VDD           4.2
CLK rises at the pin           4.9
READY rises                    17.8
Q3 valid (wake time)           24.3
============================== ========

Note that VDDA stands at 0.80 V, not at VRET, when SLEEP falls, because the
bench's sleeps of 300 ns do not let VDDA discharge to 0.7 V at ss, 0 C. A
wake from a long sleep starts 0.1 V lower than the plotted one.

4. Hold butterfly
=================

.. image:: plots/butterfly.png

The butterfly gives QB against Q for the two half-cells of one bitcell at
VRET 0.7 and 0.6 V, nominal (no mismatch). The solid curve is taken with Q
forced and the dashed one with QB forced, both along the axis rotated by 45
degrees, in 1 mV steps. The table below gives the hold SNM that the bench
prints, the side of the lesser lobe.

====== ====== ============= =============
Corner Temp C SNM 0.7 V mV  SNM 0.6 V mV
====== ====== ============= =============
tt     27     250.2         201.9
ss     0      261.5         194.8
====== ====== ============= =============

The CSV holds every tenth point of each curve.

5. Retention current
====================

.. image:: plots/retention_current.png

Retention current is the retention bench's figure, the currents into VRET
and VDDM by magnitude, averaged over the second half of the settled sleep at
VRET 0.7 V. It is drawn against temperature with one line for each corner.

The bench's sleep is long enough for VDDA to settle only when hot. Where VDDA
still falls by more than 0.1 mV over the averaging window, VRET sinks the
charge that VDDA gives up, and that current, not the cells' leakage, makes
the figure. Such points are drawn as open circles without a line, and must
not be read as retention current. The table below gives every point with the
change of VDDA over its window.

====== ====== ====== ============= ================ =======
Corner VDD V  Temp C Current nA    VDDA change mV   Settled
====== ====== ====== ============= ================ =======
ff     1.3    0      57.1          -4.387           no
ff     1.3    27     4.16          -0.491           no
ff     1.3    50     1.7           -0.025           yes
ff     1.3    70     4.25          -0.002           yes
tt     1.2    0      113           -1.857           no
tt     1.2    27     32            -2.869           no
tt     1.2    50     2.74          -0.333           no
tt     1.2    70     1.27          -0.030           yes
====== ====== ====== ============= ================ =======

The settled points are 1.7 and 4.3 nA at ff, 50 and 70 C, and 1.3 nA at tt,
70 C.
