.. ===========================================================================
.. failures.rst : design failures met on the way, with cause and fix
.. ===========================================================================

==================
Design failures
==================

Each entry names the bench that showed the failure, its cause and the fix
that is now in the design.

1. Timer delay stages far too slow
==================================

The first timer used L = 1.0 um inverters as delay stages. In the timer block
bench at ss, 1.1 V, 0 C one stage took about 10 ns, so the SAE pulse never
ended and the self-reset never came. At 1.1 V and 0 C a long nfet sits close
to threshold, and its delay grows far faster than the length. The stages are
now L = 0.3 um, about 0.7 ns each at ss, and the SAE pulse uses three of them.

2. SAE pulse lost in a slow NOR
===============================

SAE was first built as NOR(not det, det delayed by two stages). At ss the NOR's
series PMOS could not pull its output up inside the 1 ns window, so SAE never
crossed half supply (timer block bench, ss). SAE is now NAND(det, det delayed
and inverted by three stages) followed by one large inverter, two gates from
the replica detector, with a window of about 1.5 ns at ss.

3. Launch flop missed its set-up time
=====================================

The launch flop took its data from the registered CE and SLEEP through a NAND
and an inverter. With DEC_DONE 2.5 ns after CLK at ss, its data arrived only
0.6 ns ahead and the flop kept 0, so the first read never started (timer block
bench, ss). CE and SLEEP are now combined before one register, which leaves
the launch flop about 1 ns of set-up at ss.

4. Self-reset held into the next cycle
======================================

The first self-reset was the replica detector delayed by six stages. It fell
only after RBLR had recharged and the chain had emptied, about 25 ns after the
clock at ss, so the launch flop was still cleared at the next DEC_DONE. The
reset is now a short pulse, AND(det delayed, read active), which ends as soon
as the launch flop clears.

5. Stimulus times rounded to four digits
========================================

The first generated stimulus wrote PWL times with four significant digits, so
beyond 1 us two points could coincide and ngspice reported non-increasing PWL
times (checkerboard, tt). Times are now written to 0.1 ps.

6. Trim units of equal weight
=============================

The three trim capacitors were first drawn at one unit each, so code 3 loaded
RBLR with two units and code 4 with one. The access bench at tt showed more
sense slack one code below the trimmed code (0.89 ns at code 3 against
0.74 ns at code 4). The capacitors and their switches are now weighted 1, 2
and 4 units.

7. Access run killed for memory
===============================

Five whole-macro access runs (about 3.7 GB each) and one headroom run started
together used all 24 GB, and the kernel killed the ss run. CI now sets
signoff's -j from free memory at 4.4 GB a slot.

8. SAE pulse too short at fs
============================

At fs, 1.1 V, 0 C the three-stage SAE window was 0.8 ns, because the fast
PMOS shortens every second stage, and SAE reached only 0.93 V before it fell.
The column latches missed the data, and the access bench found Q stuck low.
The window is now five stages.

9. First read after wake lost at ss
===================================

The wake bench at ss, 1.1 V, 0 C clocked a read 2 ns after SLEEP fell, and the
read never started. The timer combined CE and SLEEP before its one register,
so the register's data settled only 1.5 ns after the SLEEP pin, and the CLK
pin, driven by a kit buffer, took 3 ns to rise at ss. The master pass gate
closed while its node was at half swing and the register kept 0. CE and SLEEP
now have a register each, straight from their pins, and are combined after
the registers, where DEC_DONE leaves over 2 ns at ss.

10. Trim capacitor nodes left floating
======================================

A trim unit whose bit was 0 left its capacitor node on an off switch alone,
and the whole-macro operating point then needed dynamic gmin stepping, for
minutes, at tt and ff. A small PMOS now holds each unused unit at VDD.

11. Retention current summed to a negative figure
=================================================

At ff, 70 C the retention bench first reported -4.8 nA: VRET delivered
2.8 nA while VDDM sank 7.6 nA, the gate leakage of the 128 um VDD header from
its driver on VDD. Summed with their signs, the sinking pin hid the other
pin's leakage. Both pins are now counted by magnitude, which gives 10.3 nA
for the same run.

12. Wake bench lacked VRET in its data
======================================

The wake measure was extended to report how far VDDA sat above VRET at each
wake, but the deck did not write VRET, so the first CI run of the wake bench
ended in a measure error and gave no figure. The deck now writes VRET.

13. Planted fault caught only as a measure error
================================================

The planted fault that ties the VRET header's gate to the inverted drive left
VDDA unsettled in sleep, and the retention measure stopped with an error. The
sign-off counts an error as no catch, so the fault went unreported. The
retention measure now prints its active-idle figures whatever happens in
sleep, the VRET current in active idle is a row of its own (vret_active), and
the fault is aimed at that row, where the inverted gate draws current from
VDDA into VRET.

14. READY detector blind at the slow corner
===========================================

READY followed the VDD header's gate through a NOR with a skewed inverter on
VDDA. At ss, 1.1 V, 0 C the inverter's pfet turns off as soon as VDDA is a few
tens of mV above VRET, so the inverter saw nothing of the ramp and READY was a
fixed delay that could run ahead of VDDA where the header pfet is slow. The
inverter was replaced by a replica of the ramp: a pfet of 1/32 of the header's
width, with the header's length and gate, charges a MIM capacitor of four times
its share of 2 pF from 0 V, and an nfet-decided inverter on it starts the
READY delay. The header bench now prints READY's margin over VDDA reaching
0.9 VDD, 2.2 ns at ff, 70 C and 12 ns at ss, 0 C (nominal).

15. Stale shapes in the layout run
==================================

The first Magic run of the layout script loaded the `.mag` files of the run
before, so old and new shapes were merged and DRC reported false contact
spacing errors. The script now deletes both cells before it draws them.

16. No substrate tap within reach at the array edge
===================================================

Magic reported 25 latch-up (LU.2) errors on the array. The continuous n-well
columns cut the cells' own substrate taps off from the left strip of column 0,
which had no p-tap within 15 um. A column of substrate taps on the VSS rails
was added to the left of column 0.

17. N-tap implant too close to the bitline implant
==================================================

KLayout reported 1,056 nsdm.1 errors, where the widened n-tap's implant sat
0.375 um from the implant of the bitline strips. The n-tap is lengthened along
the column instead of across it.

18. Read bitline junction three times too large in the drawn cell
=================================================================

In the first drawing the read stack sat low in the cell, so each cell hung
0.78 um2 of drain on RBL, and the extracted RBL discharge took 651 ps against
288 ps for the schematic at tt (array_rbl bench). The upper read device was
moved beside the RBL contact and the Q gate taken up the gap to the lower one,
which cut the drain to 0.23 um2 and the discharge to 515 ps.

19. Trim units cut off by their own switch
==========================================

The trim units first hung on RBLR through a pfet pass device each. Once RBLR
had fallen about one pfet threshold below VDD the switch stopped conducting,
which at ss is almost at once, so the units added nearly nothing (trim table
bench). The units are now MOS capacitors with their gate on RBLR and their
plates driven by the TRIM inverters, with no switch in series.

20. Sense load switched late from a NAND
========================================

The first nfet sense stage opened its pfet load from a NAND of PREB and SAE.
The NAND's output fell only once SAE passed about 0.85 V, so SAE to Q took
1.58 ns at ss (read column block bench). The load is now two series pfets on
the locally inverted PREB and SAE, and the latch's pull-down has no SAE
device, because the sense output is low whenever SAE is low (1.3 to 1.4 ns).

21. Subcircuit parameter named after an ngspice function
========================================================

A scratch deck gave a subcircuit a parameter called `ln`. ngspice took it for
the logarithm inside the kit's model expressions and stopped with "Undefined
parameter swx_nrds". The parameter was renamed.

22. Delay steps too slow at the slow corner
===========================================

The timer's first delay lines used long-channel steps whose common input came
straight from a weak pfet, so each step took 1.6 to 4.4 ns at ss (SAE 7 ns
wide, WEN to WWL 13 ns, timer block bench). The steps are now minimum length
with a buffered line input, and each delay is set by its number of steps.

23. Self-reset through series pfets
===================================

A self-reset built from NOR gates took 3.9 ns from SAE falling to RWL_EN
falling at ss, which left 0.09 ns before the next edge (timer block bench).
It is now one clear gate that pulls down through nfets alone and also gates
the enables directly.

24. Register output falling through a minimum pfet
==================================================

In the decoder's dummy row registers the falling output went through a
minimum restoring pfet, so it fell 1.7 ns after CLKI and CLK to DEC_DONE took
4.1 ns at ss (decoder probe deck). The slave's restoring pfets are now
1.26 um wide, which gives 3.3 to 3.7 ns, still over the 2.5 ns budget.

25. DEC_DONE gate rebuilt as an AND
===================================

Rebuilding the DEC_DONE gate as an AND driven from the minimum decoder
inverter made it slower (3.65 ns against 3.34 ns at ss, decoder probe deck).
The change was reverted.

26. Write slack eaten by a long wordline line
=============================================

With 12 steps between WEN and WWL the worst write slack under mismatch fell to
0.04 ns at ss (timer block bench, 40 samples). The lines from WEN to WWL and
to the reset are now 2 and 1 steps long, which gives at least 1.45 ns.

27. Timer bench too coarse in time
==================================

Run with a 1 ns largest step, the timer bench misread its timings by 0.3 to
1.5 ns. A 200 ps step stays within 0.2 ns of a 100 ps one, so the bench uses
200 ps.

28. Deferred read lost behind a slow SLEEP pin
==============================================

In the wake bench at ss the first read, clocked 2 ns after SLEEP fell at the
stimulus, never launched. SLEEP fanned out to the 16 write drivers, the
decoder, the timer and the header, about 60 fF, so the kit buffer's edge at
the pin was slow, SLEEP reached the pin only 0.9 ns before CLK, and the
timer registered the clock as one in sleep, as the set-up window requires.
SLEEP is now buffered in the header (SLEEPI) for the rest of the periphery,
the first read is clocked 2.5 ns after SLEEP at the stimulus, and the wake
measure refuses a run whose first clock reaches the pin less than 2 ns after
SLEEP.

29. Header bench overloaded by the array
========================================

The headroom deck held both the sense-trip sweep and the VRET header with
the whole array, so every point of its 700-point sweep solved the extracted
array, and one run took over ten minutes. The header drop now has a deck of
its own (retention_drop) with one operating point.

30. Replica cells fighting their ties after a start in sleep
============================================================

To save the sleep that VDDA needs to fall to VRET, the retention bench was
first started in settled sleep, with VDDA and the data cells preset at VRET
and no operating point. The replica and dummy cells cannot be preset by name
in the extracted array, so they started from 0 V, and about a third of them
settled in the state opposite to their ties. With their write wordlines at
VDDA, only 0.7 V in sleep, the access devices could not flip them, so each
fought its ties and drew about 4 nA: 463 nA from VRET at sf and a 20 mV header
drop (retention bench, sf). On the chip these cells are written at full
wordline drive in active mode, which is why the supply order keeps SLEEP low
until VDD and VDDM are up. The bench now enters sleep from active mode, as
the first release did, and reads 9.0 nA at ff and 9.3 nA at sf.

31. Sleep currents moved by a coarse time step
==============================================

To cut the cost of long sleeps, the whole-macro decks were given a 5 ns
largest step in place of the 1 ns that the `.tran` step sets. The retention
bench then read 44 nA at ff against 9.06 nA at 1 ns (retention bench, ff,
one run each, with the same options otherwise): the settled sleep currents
are nA against the capacitive currents of the array's nodes, and the coarse
step left an error current of that size in the average. The retention deck
keeps the 1 ns step. The checkerboard_short and wake decks, whose figures are
errors and edges, take the 5 ns step; against the previous CI run at 1 ns,
the wake time moved by at most 0.08 ns (ss 70 C) and no error count changed.

32. Column decks measuring the start-up settling
================================================

column_read and trim_table were moved from an operating point to preset
latches and `uic`. Nodes that uic leaves unset settle in the first
nanosecond, and PREB fell through half supply at 0.36 ns, so trim_table took
that edge as the precharge after the read and reported a 14.6 ns RBLR
recovery at fs against 2.96 ns. Every crossing in both decks is now taken
from 1 ns on.

33. A write clock gate that saved no energy in the checkerboard
===============================================================

The sixteen write-data registers were clocked by CLKI in every cycle, and
the energy split of the previous release (a diagnostic run with a 0 V source
in each block's VDD branch, four pairs at tt) gave the write drivers 0.40 pJ
of every read cycle. A clock gate in the timer (timer_wclk, a latch of WE
open while CLKI is low and a NAND with CLKI) now clocks them only in writes.
The energy bench at tt moved from 6.73 to 6.72 pJ: read cycles fell by
0.35 pJ and write cycles rose by 0.31 pJ. The bench drives D to 0 in its
read cycles, so the registers used to toggle back to 0 in each read and now
toggle all sixteen bits in each write of the alternating pattern; the energy
is that of the nfet-written registers' toggles, not of their clock. The gate
stays: it keeps the registers still in reads whatever D does, and it takes
16 register loads off CLKI (CLK to DEC_DONE at ss 3.70 to 3.59 ns, decoder
bench).

34. The sense stage drawing current through SAE
================================================

In a column whose RBL stays high, the sense nfet (2.0/0.15) fought the load
pair (2.5/0.15) for the whole SAE pulse: 52 uA a column at tt, 1.2 V
(a one-stage deck of rbl_sense), an estimated 0.5 pJ a read over the eight
such columns of a checkerboard read.
The nfet is now 0.8/0.15 and the load pair 1.0/0.15, in the same ratio, so
the current is 40 % of what it was. Energy at tt fell from 6.72 to 6.39 pJ
(energy bench); access time at ss 0 C rose from 9.66 to 10.11 ns, SAE to Q
from 1.35 to 1.66 ns (access bench), and RBL margin at ff fell from 447 to
427 mV (rbl_margin bench).

35. A wake read lost in one of five mismatch seeds
==================================================

The wake bench was run once at ss, 0 C with five fixed mismatch seeds
(outside CI). In seed 1 the bench's kit buffer brought SLEEP to the pin
late, the first read's clock followed it by 2.58 ns at the pins, inside the
2.5 ns timing rule, and the timer still registered that clock as one in
sleep: the read never launched, and READY came 16 ns later with nothing to
start. Seeds 2 to 5 had 2.87 to 3.18 ns at the pins and read. The write
clock gate had just taken 16 register loads off CLKI, so CLKI reaches the
timer earlier than before against the buffered SLEEPI. The timing rule is
now 4.5 ns from SLEEP falling to the first clock at the pins, the bench
clocks its first read 5.5 ns after SLEEP at the stimulus, and the wake
measure refuses a run whose first clock comes less than 4.5 ns after SLEEP
at the pins. The operation waits for READY in any case; in the four seeds
that read under both rules the wake time rose by 0.2 to 0.5 ns, to 24.5 to
24.8 ns (Wake under mismatch).

36. A retention sleep too short to settle
=========================================

To cut run cost, the retention bench's sleep was shortened from 1,200 to
700 ns (retention bench, ff, sf and fs, one run each). VDDA was then still
discharging into VRET when the measure took its settled window: VRET sank
35 nA at sf and 75 nA at fs, 0 C, and the retention current at ff read
13.0 nA against 9.07 nA with the full sleep. The bench keeps 1,200 ns.

37. Sleep currents inflated by the trapezoidal rule
===================================================

The retention figures moved with the largest step even at 1 ns: the
retention current at ff read 9.07 nA with a 1 ns cap and 4.11 nA with
250 ps, while Gear integration gave 3.74 nA with both a 1 ns and a 5 ns cap
(retention deck at ff, one run each, Simulation accuracy, section 3). The
trapezoidal rule leaves a ringing capacitor current in the settled average.
At sf it had even turned the sign: VRET sank 3.6 nA (VDDA 0.14 mV above VRET)
where the trapezoidal run showed it sourcing 1.9 nA. The retention decks now
integrate with Gear and a 5 ns cap through the sleep, which also halves
their sleep cost. The earlier figures of this list and of the previous
releases' records (9.07 nA, 9.0 nA, 9.3 nA) came from the 1 ns trapezoidal
runs.

38. Looser tolerances that lost a write
=======================================

To cut run cost, the energy deck was run at tt, cut to 170 ns, with reltol
2e-3 and, separately, with trtol 20. reltol 2e-3 saved 27 % of the run but
made the write pulse's twelve-stage delay line 1.2 ns short in the first
write, so WWL_EN opened for 1 ns and WWL0 never rose: the word kept its old
data. With trtol 20 no Q bit moved in the whole run. A reference with a 10 ps cap
shows the line's true delay (Simulation accuracy, section 1). The benches
keep ngspice's default tolerances.

39. A butted tap split over the mirror line
===========================================

The first tap of the redrawn cell was centred on the shared VSS boundary, so
each cell's p-select reached onto the mirrored neighbour's n-diffusion, and
Magic's hierarchical GDS output reported 352 problems, one for every shared
boundary. The tap now lies wholly inside each cell, and mirrored neighbours
join their halves into one tap.

40. A poly contact against the p-diffusion
==========================================

With the n-to-p gap cut to 0.60 um, the poly contact in the left gap sat
0.230 um from the p-diffusion, where licon.9 with psdm.5a needs 0.235 um. The
contact moved 0.005 um toward the n side.

41. A strap pad beside the RBLR strap
=====================================

A VSS strap's metal 2 landing pad at the bottom rail came 0.135 um from the
RBLR strap (met2.2 needs 0.14 um). The pad and its via moved up the rail.

42. A VSS strap on the read bitline's track
===========================================

A VSS strap on the RWL contact track added 1.3 to 2.3 fF, up to about 25 %,
to the read bitlines of four columns, so those columns read slower than the
rest in the extracted array. The VSS straps moved to the WWL contact track of
other columns, and every RBL is now 8.9 to 9.2 fF.

43. RWLR coupled into RBLR
==========================

RWLR's route over the replica read bitline and its metal 2 pieces beside it
coupled 1.66 fF into RBLR, so the replica's wordline edge kicked its own
bitline. The metal 3 run moved to the VDDA tie track and only the first
replica column carries the RWLR piece, which leaves 0.84 fF.

44. A C2MOS slave too slow at ss
================================

The first shared register had a clocked-CMOS slave, and its Q fell 1.7 ns
after the clock at ss (register bench), because the slave's output rose
through two series pfets near threshold. The slave is now a pair of NAND2
gates of the clock with the master's outputs, feeding a NAND set-reset
latch, so every output edge comes through one pfet or an nfet stack.

45. A decode replica that led the lines
=======================================

The first dummy row path raised DEC_DONE 7 ps before the real predecoder
lines had settled at ss (decoder bench), because the dummy register's outputs
were unloaded while each real address output drives two predecoder inputs.
The dummy outputs now carry real predecoder-input loads, and one more such
load on the dummy line keeps DEC_DONE about a gate behind at sf and ff
(row decoder_select_settle).

46. A late DEC_DONE fall under mismatch
=======================================

With a 0.42 um clear pfet in the register, the dummy register's QB took
2.2 ns to rise at ss, so DEC_DONE fell 7.4 ns after CLK and the bench's
enables held row 0 into the next cycle. The clear pfet and the clear
inverter's pfet were widened to 0.84 um.

47. A relaunch with a long clock-high phase
===========================================

With CLK high for 18 ns at fs, the timer relaunched four times (timer
bench), because DEC_DONE fell only after the eight-gate dummy clear. DEC_DONE
is now gated by CLKI, so it falls two gates after CLK, and the dummy clear
runs from the clock's fall until its own line falls.

48. RWLR ahead of RWL
=====================

Once the enables gated the four PB lines, the replica's enable line PRR
drove one row driver input against four on a real PR line, and RWLR rose
0.15 ns before RWL at ss. Three NAND2 input loads on PRR bring the skew to
0.045 ns.

49. A register bench that counted its own clear
===============================================

The register bench sampled Q 4 ns after a clock edge while its first CLR
pulse had already begun, so three of ten samples counted as capture errors.
The samples are now taken 3 ns after the edge and the clear starts at 72 ns.

50. A bench enable too weak for its new load
============================================

The decoder bench's kit buffer stood in for the timer's enable driver and
gave a 1.4 ns RWL_EN edge into the five inputs the enable now drives. The
bench now ends each enable in an inverter of the timer's own output sizes
(3.36/1.26 and 8/4 um).

51. A replica latch that copied the faster write
================================================

SAE first ended when a replica latch had been written with a 1, but the
sense block bench showed that writing a 0 (QN rising through two series
pfets) is slower at every corner: at ss Q came 1.71 ns after SAE against
1.05 ns, so SAE could end before a 0 was latched. The replica latch now
copies the write of a 0.

52. A replica latch reset that restarted SAE
============================================

SAE is the replica stage's output ANDed with the replica latch's output, and
the stage's output stays high until RBLR recovers past the trip. Resetting
the replica latch when precharge returned would have opened SAE again. The
reset now waits for the replica stage's output to fall, and the latch's hold
is released by the same signal.

53. RWLR overloaded in the column decks
=======================================

The column decks kept sixteen candidate replica cells on RWLR together with
the decoder's pad for the old four-cell replica, which slowed RWLR so far
that the replica trailed the data bitline by 0.13 ns at ss with eight
stacks. Unused candidates now sit on a grounded wordline, so RWLR's load
follows k.

54. Unequal trim steps
======================

The three trim units first shared minimum-size plate inverters, so the
four-unit step came out smaller than the one- and two-unit steps together,
and the step from code 3 to code 4 was negative at every corner (trim
table). The plate inverters are now weighted 1, 2 and 4 like their units.

55. Read reset slack after SAE widened
======================================

Once SAE followed the replica latch, the read reset slack fell to 0.24 ns at
ss over 10 samples (timer bench). The enable NAND4's 0.84 um reset pull-up
drove 12 um of drivers, and the reset NOR was slow. A NAND4 with a 3.36 um
reset pull-up (timer_nand4r), a wider NOR and a faster replica latch reset
brought the slack back to 1.19 ns.

56. VDSAT read before the operating point
=========================================

The column deck first read the stack's VDSAT at the first time point of its
uic transient and got 269 mV against 319 mV, because the device had no
operating point there yet. The deck now reads the last time point, and the
access bench reads it where its own trip ramp passes the switching level.

57. Energy still above the limit with a static periphery
========================================================

With the shared static register, NAND decode and the static sense stage, the
energy bench gave 6.16 pJ a pair at tt against 4 pJ, down from 6.39 pJ. The
sense stages' loads stay open for the whole precharge release and carry
about 19 uA in every column whose bitline stays high, and the write drivers
and decoder still take 1.29 and 1.12 pJ a pair (Energy by block). No fix is
in the design yet. A weaker load would lower the RBL level at the sense
switch, where headroom_at_switch has 0.32 phiT to spare.

58. Model bitline integral short of the path run
================================================

The first model took each bitline's time as C times the integral of dV/I
from VDD to the trip, with the stack at full wordline. Against the path run
of its own block simulations it came out 39 to 48 % short on a data bitline
and 60 to 68 % short on the replica at ss and tt. The wordline takes 0.54 ns
(10 to 90 %) to rise at ss and the stack conducts little until it passes the
read nfet's threshold, RBL starts about 25 mV above VDD from the precharge
release, and RWLR is still at 93 to 97 % of VDD while RBLR falls. The model
now steps the bitline in time through a table of stack current against RBL
and wordline level, driven by the wordline waveforms of the path run and
started from the bitline's own level. It then agrees with the path run
within 5 % on both bitlines (Read-path model, section 3).

59. Trim step read from SAE
===========================

The model bench first took the transistors' trim step as SAE's shift
between code 1 and code 0, and one read at tt gave -26 ps while the others
gave 8 to 13 ps. The replica stage, NAND and driver vary by up to 30 ps from
read to read in the same run, more than a step. The step is now read where
the trim acts, as the shift of RBLR's trip, which is 4.7 to 5.1 ps at every
read.

60. Wordline fault lost by a short path run
===========================================

The planted wordline-driver fault first drew the pull-up 1.5 um long. At ss
the wordline then never reached half supply, and with 0.6 um it reached it
11.3 ns after the clock, so the model's 18 ns path run ended before the
bitline fell and stopped the block simulations with an error rather than a
figure. The path run now lasts 36 ns with no second
clock, so a slow wordline is measured to its end (the model then gives
18.1 ns at ss with the 0.6 um fault), and the fault uses 0.6 um.

61. Self-test bench that passed a reversed element
==================================================

The first fault list of the RTL bench missed the planted fault that runs the
fourth March element upwards, because the checkerboard background covered
the couplings on even bits only. Every word-to-word coupling is now injected
on an even and an odd bit, and the planted fault fails two cases. With the
model's default 25 ns wake, a controller that ignored READY also passed, so
one scenario wakes the model in 90 ns.

62. Controller hold at the macro's inputs
=========================================

With 1 ns of hold required at the macro's inputs, the flow could not repair
the data outputs at the fast corner (0.000 to 0.07 ns). No bench measures the
macro's input hold, so the constraint is an estimate either way. It is now
0.5 ns, from the two-gate clock buffer that delays CLKI behind the pin at
the fast corner, and the pins' set-up and hold stay on the pending list.
