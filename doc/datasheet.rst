.. ===========================================================================
.. datasheet.rst : resumeram 16 x 16 retention SRAM macro datasheet
.. ===========================================================================

==================================================
resumeram: 16-word by 16-bit retention SRAM macro
==================================================

1. Description
==============

resumeram is a synchronous 16-word by 16-bit SRAM hard macro on SKY130 for a
power-management chip. It keeps sequencing and configuration state through
sleep on a 0.7 V retention supply (VRET), and a read clocked as soon as
4.5 ns after wake returns correct data within 25 ns of SLEEP falling at the
slow corner. The array uses an 8T cell, whose decoupled two-nfet read stack
never disturbs the stored value. A replica bitline of eight read stacks times
every read, and a 3-bit trim pin adds capacitance to it.

The array runs on the virtual rail VDDA. In active mode a PMOS header ties it
to VDDM, and in sleep a second header ties it to VRET. The periphery stays on
VDD and holds every wordline low in sleep. READY falls in sleep and rises
once VDDA has reached VDD after a wake. The block diagram below shows the six
blocks and their main signals.

::

        CLK  CE WE TRIM[2:0]                 A[3:0]
         |    |  |     |                        |
     +---v----v--v-----v---+  RWL_EN   +--------v------------+
     | timer: registers,   |---------->| decoder: clock      |
     | launch, replica     |<----------| buffer, address     |
     | stage, trim, SAE,   | DEC_DONE  | registers, NAND     |
     | write pulse, reset  |<-- CLKI --| predecode, drivers  |
     +--+----+----+----+---+           +--+------+------+----+
        |    |    |    | RBLR          RWL[15:0] WWL  RWLR
  READY |PREB|SAE |WEN +<------+      +--v------v------v----+
  +-----+--+ |    |    |        +------| array 18 x 22, drawn|
  | header | |    |    |               | 16 data, 4 replica, |
  | VDD and| |    |    |               | dummy rows, columns |
  | VRET   | |    |    |               +--+---------------+--+
  +---+----+ |    |    |              RBL[15:0]    WBL, WBLB[15:0]
      |   +--v----v----|------+       +---|---------------v--+
    VDDA  | rbl_sense x 16    |<------+   | write_driver x 16   |
          | precharge, keeper,|--> Q      | data registers, D   |
          | sense stage, latch|           +---------------------+
          +-------------------+

Every figure in this datasheet names the run that made it and its netlist:
the extracted core (the drawn array, capacitance only, with the schematic
periphery), the schematic, or the model (the Python read-path model fed by
block simulations at the corner).

2. Pins
=======

The macro has the pins below. Inputs are sampled at the rising edge of CLK.
The input capacitances come from the pins bench at tt in the release's
`.ci/run` (extracted core), as the charge each pin draws over a 0.5 ns rising
edge and the 2.5 ns after it.

=========== ====== ====================================================== ===========
Pin         Dir    Description                                            Capacitance
=========== ====== ====================================================== ===========
CLK         in     Clock, a rising edge starts one read or write          7.4 fF
CE          in     Chip enable, high for an operation                     1.5 fF
WE          in     High for write, low for read                           3.9 fF
A[3:0]      in     Word address                                           1.6 fF
D[15:0]     in     Write data                                             1.7 fF
Q[15:0]     out    Read data, held until the next read
TRIM[2:0]   in     Replica delay code, 0 shortest, 7 longest              5.6 fF
SLEEP       in     High selects retention, asynchronous                   11.0 fF
READY       out    High once VDDA has reached VDD after a wake
VDD         supply Periphery, 1.1 to 1.3 V
VDDM        supply Array supply in active mode, through the VDD header
VRET        supply Retention supply, 0.7 V
VSS         ground Common ground
=========== ====== ====================================================== ===========

3. Timing rules
===============

The rules below hold at every corner, at the pins, except where a rule
names its corner or node. Set-up and hold of CE, WE, A and D about CLK, and
the hold of Q after CLK, are not characterised; the self-test controller's
flow takes 4 ns, 0.5 ns and 1 ns as estimates. At ss, an address change
0.5 ns after CLK at the pin raises two wordlines in that cycle (decoder,
timer and write drivers with their top-level lines and wire loads,
schematic, 1.1 V, 0 C, run outside CI), so A must be held longer than the
0.5 ns estimate.

=============================== ==========================================================================
Rule                            Value
=============================== ==========================================================================
Cycle                           20 ns at least
SLEEP rise                      at least 20 ns after the last operation starts (the later of its clock
                                edge and READY rising)
SLEEP about a CLK rise          at ss, an operation is taken when SLEEPI (SLEEP after the header's buffer)
                                falls more than 2.2 ns before CLK at the pin, and never when it falls less
                                than 1.3 ns before (40 samples of the timer's sleep bench, schematic, run
                                outside CI). At ff, 1.3 V, 70 C an operation is taken even when SLEEPI
                                falls less than 1.3 ns before CLK (decoder and timer, schematic, run
                                outside CI). SLEEP rising clears any registered operation
Clock while SLEEP is high       ignored
First clock after SLEEP falls   4.5 ns after it at the earliest; its operation is deferred until READY rises
Second clock after SLEEP falls  at least 20 ns after the later of the first clock and READY rising
Supply order                    VDD and VDDM before VRET at power-up with SLEEP low; VRET removed first or
                                with VDD and VDDM
TRIM                            held static; the production code of each corner is in section 6
=============================== ==========================================================================

4. Operating conditions
=======================

The macro is specified over the conditions below. The sign-off corners
combine them as given in the last rows, and every CI run is at one of them.

=================== ====================================================
Condition           Range
=================== ====================================================
VDD, VDDM           1.1 to 1.3 V
VRET                0.7 V (hold is also shown at 0.6 V)
Temperature         0 to 70 C
tt                  typical, 1.2 V, 27 C
ss                  slow nfet and pfet, 1.1 V, 0 C, wires high
ff                  fast nfet and pfet, 1.3 V, 70 C, wires low
sf                  fast nfet, slow pfet, 1.3 V, 70 C
fs                  slow nfet, fast pfet, 1.1 V, 0 C
=================== ====================================================

5. Characteristics
==================

The table below gives each figure of the specification with its worst value
over the corners that it is judged at, from the release's `.ci/run` in a
fresh clone (`signoff run`, one ngspice run a bench and corner).

.. include:: datasheet_results.inc

The model's access time at each corner, at the recorded trim code, comes
from the trim bench of the same run. The transistors' access time is judged
at ss alone (9.02 ns at 0 C, 6.64 ns at 70 C); the access curves of
section 8 give tt and ss over the whole supply and temperature range.

.. include:: datasheet_model.inc

6. Production trim
==================

TRIM sets the replica's load in seven steps of one MOS-capacitor unit. The
production code of each corner comes from `make trim`, which runs March C-
on the model at codes 0 to 7 for a die drawn with a fixed seed, takes the
smallest passing code plus one guard step, and confirms that code and the
one below on transistors in the trim table's weakest column (the Production
trim record gives every run). The benches read the code from trim/codes.sp
by the corner's process index, and the trim bench reruns the search at
every corner in CI. The table below gives the codes.

.. include:: datasheet_trim.inc

Note that the trim does not set the read timing in this release. SAE rises
1.5 to 1.8 ns after the replica's trip at ss, while a 4.4 sigma cell trips
well inside that time, so every code from 0 to 7 reads the weakest column of
99 % of dice at every corner, code 1 is chosen everywhere, and no code can be
shown to fail (Read trim table, section 4).

7. Area
=======

The core is drawn; the periphery is not. The table below gives the areas.

================ ========================= ==================================================
Item             Area                      Source
================ ========================= ==================================================
Bitcell          13.68 um2 (5.28 x 2.59)   pitch of the drawn cell; sign-off measures 17.16 um2,
                                           the bounding box with its shared wells and implants
Core             5,550 um2 (116.66 x 47.57) abutment box of the drawn 18 x 22 array
Periphery        about 2,800 to 4,200 um2  estimate, not drawn: 2,217 transistors at the kit's
                                           standard-cell density (0.87 um2 a transistor over
                                           inv, nand, nor, buf, dfxtp, dfrtp, dlxtp and mux
                                           cells) at 70 % utilisation, and scaled by 1.5 for
                                           the periphery's wider devices in the upper figure
Macro            about 8,300 to 9,700 um2  core plus the periphery estimate
================ ========================= ==================================================

The drawn array's replica corner is shown below (`make layout-picture`).

.. image:: layout_core.png

8. Curves
=========

The curves below are drawn by `make plots` and `make sweeps` (Characteristic
curves, Vmin and failure-rate record). Each names its bench, corners and
netlist. On the model, March C- passes down to 0.9 V at tt, 1.1 V at ss and
1.0 V at fs at the 20 ns cycle, and fewer than 1 % of dice lose a cell in
sleep down to a VRET of 0.35 V at tt and 0.45 V at ss (Vmin and
failure-rate record).

.. image:: plots/access_time.png

Access time against VDD at ss and tt, at 0, 27 and 70 C (access bench,
extracted core).

.. image:: plots/wake.png

The first read after wake at ss, 1.1 V, 0 C (wake bench, extracted core).
VDDA stands at 0.80 V, not at VRET, when SLEEP falls in this bench, because
its sleeps last 300 ns. READY follows a replica ramp that starts from 0 V, so
the wake time is set by READY rather than by VDDA's start.

.. image:: plots/butterfly.png

Hold butterfly at VRET 0.7 and 0.6 V (hold_snm bench, extracted bitcell,
nominal).

.. image:: plots/retention_current.png

Retention current from VRET with the VDD header's leakage, against
temperature at ff and tt (retention bench, extracted core). Only the filled
points are leakage (ff at 50 and 70 C, tt at 70 C). At the open points VDDA is
still discharging into VRET at the end of the bench's sleep, and the figure
is that charge (Characteristic curves, section 5).

.. image:: plots/failure_rate.png

Probability that a die of 256 cells holds a misreading cell, against trim
code at each corner's own supply (model).

9. Self-test and behavioural model
==================================

rtl/resumeram_model.sv is a behavioural SystemVerilog model of the macro's
pins, with injectable stuck-at, transition and coupling faults, for
integrators' simulations. rtl/bist_march.sv is a synthesisable March C-
controller that drives the macro at its 20 ns cycle, waits for READY after a
wake and reports pass or fail with the first failing address and bit (March
C- self-test controller). Its RTL bench and Icarus reset test pass, and the
kit's OpenROAD flow closes it at the slow and fast corners with a 5 %
derate, 1.57 ns of setup and 0.21 ns of hold slack at 20 ns. The kit has no
standard-cell Liberty at 1.1 to 1.3 V, so those corners are its 1.28 V slow
and 1.56 V fast ones, and the macro's input set-up and hold in the
constraints are estimates (section 3).

10. Open items
==============

The figures below are not met in this release and stay on the pending list
that CI prints.

- Energy of a write and read pair is 6.16 pJ against 4 pJ (tt, extracted
  core).
- Code 0 of the trim does not fail the weakest column at any corner
  (section 6).
- The trim's steps are 1.5 to 8.2 ps and not equal, DEC_DONE to RWL is
  2.46 ns at ss against a planned 1.5 ns, SAE follows the replica stage by
  1.5 to 1.8 ns against a planned 0.3 ns, and the sense stages' loads close
  when precharge returns rather than as SAE falls.
- The pins' set-up and hold are not characterised (section 3).
