.. ===========================================================================
.. design_review.rst : findings of the architecture review and their tests
.. ===========================================================================

===============
Design review
===============

1. Findings
===========

The architecture was reviewed before any circuit was designed. The table below
keeps every finding by its number, with its failing case, severity, the fix or
the reason for none, and the test or run that covers it. The state is one of
passes, fails (the test exists and shows the fault still open) or later (the
test comes with a part that is not built yet). The states were set from the
runs named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 24 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - Write wordline open while address and data registers settle, so the
       previous row is written with passing data
     - serious
     - One launch edge from the decoder's dummy row path (DEC_DONE). The
       write wordline is a self-timed pulse, and the drivers release the
       bitlines only after it falls
     - checkerboard_short at every corner, words 0, 5, 10, 15 and back to 0,
       errors and wl_glitch_mv
     - passes (errors 0 at all five corners; wl_glitch_mv 22 to 40 mV from
       5 ns on, the coupling of a row's own write and read wordlines in
       the redrawn array)
   * - 2
     - Replica path tracks neither the row decode nor the keeper
     - serious
     - RWLR has a row driver equal to an RWL driver on the same enable, and
       RBLR has the same precharge, keeper and skewed inverter as a data
       column
     - access, sense_slack_ns at the trimmed code and one below; the trim
       bench once the model exists
     - passes (sense slack 1.19 ns at the trimmed code at ss)
   * - 3
     - The model's inputs set only a third of the access time
     - serious
     - The model bench measures every segment at its corner
     - model bench; the planted wordline-driver fault, caught by
       model_access_slow
     - passes (access error 5.1 % at tt, each segment within its share;
       the fault's 0.6 um pull-up moves the model's decode and its access
       at ss to 18.1 ns)
   * - 4
     - A read clocked during the wake ramp fails for a weak cell
     - serious
     - READY holds an early operation until the header has switched, and an
       operation clocked before READY starts at READY
     - wake, errors and vdda_at_rwl for reads 2, 5, 10 and 25 ns after
       SLEEP falls (rows wake_readback and wake_vdda_at_rwl)
     - passes (errors 0, VDDA 1.00 VDD at RWL rise, from the CI waveform)
   * - 5
     - The first read after wake outlasts the cycle
     - serious
     - Timing rules for the second clock and for SLEEP rising (section 3)
     - wake, wake, read, read, sleep, wake, read, with every RBL checked in
       sleep (rbl_sleep_min_pct)
     - passes (errors 0, RBL at least 99 % of VDD in sleep)
   * - 6
     - Data lost in sleep at the skewed corners
     - serious
     - Cell pull-ups L 0.5 um, pull-downs 1.0/0.15; 2 us of sleep in
       checkerboard_short
     - function_corners at sf and fs; hold_snm_skewed
     - passes (function_corners errors 0 at sf and fs; hold_snm_skewed 139 mV)
   * - 7
     - A committed trim table goes stale
     - serious
     - The trim bench reruns the model search in CI
     - trim bench, trim_record at every corner
     - passes in part (trim_mismatch 0 at all five corners); a halved unit
       load would not change the code, because every code passes
       (finding 43), so the planted model fault is the wordline driver
   * - 8
     - CPU budget set per bench rather than per run
     - serious
     - Per-run costs measured and recorded in the README; an explicit
       minutes on every whole-macro bench
     - README run-cost table, from the CI run
     - passes (README section 6)
   * - 9
     - Hold SNM budget took the nominal SNM as the mean
     - serious
     - Nominal S0 at least 60 mV plus 2.61 sigma of one lobe
     - hold_snm prints both lobes for every sample
     - passes (hold_snm 184 mV at worst)
   * - 10
     - The headroom rule cannot fail where it was placed
     - moderate
     - VDS minus VDSAT of the read stack at its trip point, and the VRET
       header drop against phiT/4. A header is a switch in triode, where
       VDS is below VDSAT by design, so its drop is held to phiT/4 instead
     - headroom bench (row headroom), retention_drop bench (row
       headroom_retention) and retention.vret_drop_mv
     - passes (read stack 22.0 phiT at ss by the revised rule; header drop
       0.063 phiT at ff)
   * - 11
     - VRET powered before VDD back-powers the chip
     - moderate
     - Supply order in the timing rules
     - power-up run, outside CI (Power-up and power-down)
     - passes (the VRET header's junction is never forward-biased; the
       VDD header's drain reaches 430 mV at power-down at ss)
   * - 12
     - Energy counted the bench's own parts
     - minor
     - Bench buffers and loads on a supply of their own
     - energy integrates only VDD, VDDM and VRET of the macro
     - passes (4.40 pJ, over the 4 pJ limit, is listed as pending)
   * - 13
     - Skewed corners set the wrong way round
     - serious
     - sf hot at 1.3 V, fs cold at 1.1 V
     - every row at those corners
     - passes
   * - 14
     - A read loses its data during the self-reset
     - serious
     - SAE is a pulse, and the reset path is two gates longer than the SAE
       path
     - checkerboard and access check Q just before the next clock
     - passes (checkerboard errors 0 at tt)
   * - 15
     - No budget covered the rest of the read cycle
     - serious
     - Read cycle budget; replica precharge sized for the largest trim load
     - access, two reads 20 ns apart at code 7 (row read_cycle_recovery and
       repeat_spread_pct)
     - passes (0.005 mV at ss 0 C, code 7)
   * - 16
     - Header wells not stated
     - moderate
     - VDD header well on VDDM, VRET header well on VDDA
     - retention and retention_readback, rows vret_active (ff) and
       vret_active_sf (sf), the VRET current in active idle by magnitude
     - passes (0.075 nA at ff, from the CI waveform)
   * - 17
     - Bench edges and access direction
     - moderate
     - Times from the macro's CLK pin, every column set opposite first, both
       Q directions
     - tests/test_measure.py and tests/test_waves.py
     - passes
   * - 18
     - Retention current and hold at fs and 70 C
     - serious
     - Longer cell pull-ups
     - rows hold_snm_skewed and retention_skewed
     - passes (retention_skewed 1.14 nA and hold_snm_skewed 130.7 mV in
       this release's CI)
   * - 19
     - SLEEP falling in a clock-high phase opens a wordline
     - serious
     - The timer registers CE with SLEEP at each edge; every enable comes
       from that state
     - wake, a write and a read clocked in sleep with SLEEP falling 3 ns into
       the high phase, then every word read back
     - passes (from the CI waveform, errors 0)
   * - 20
     - Replica margin does not cover 3 sigma of a data cell
     - serious
     - Read stack sized by IC for 22 uA at ss; k = 4 replica cells
     - column_read with 40 seeds (row read_column_mismatch)
     - passes (every sample launched; 569 mV at ff, mean minus 3 sigma)
   * - 21
     - Benches that could pass a broken macro
     - serious
     - Retention averages only once VDDA has settled, then reads words 0
       and 1 (every word at sf, retention_readback). Every latch starts set,
       every measure is checked
     - tests/test_measure_benches.py; the planted fault
       tests/faults/vret_gate_inverted.patch, now aimed at the header
       bench's active VRET current (row header_vret_active)
     - passes (unit tests; the fault run is in the CI record)
   * - 22
     - Whole-macro runs exhaust memory together
     - serious
     - .ci/run derives signoff's -j from free memory
     - ngspice_peak_mb printed by every whole-macro bench
     - passes (peak 4.25 GB, five runs at once)
   * - 23
     - Default solver and a fine step miss the CPU budget
     - serious
     - KLU, a coarse tran step, cells set by .ic where a bench does not
       write them
     - ngspice_seconds printed by every whole-macro bench
     - passes (every whole-macro run under its row's bound)
   * - 24
     - Read-stack mismatch needs its own run
     - serious
     - Read stack 0.79/0.30 by IC sizing
     - row read_column_mismatch, 40 seeds at ss and ff
     - passes (same run as finding 20)
   * - 25
     - Energy split had no line for the clocked registers
     - minor
     - Energy split with a register line
     - energy
     - passes (energy measured; the split is not yet)
   * - 26
     - SLEEP rises in the middle of a write and corrupts the word being saved
     - serious
     - Timing rule: SLEEP rises at least 20 ns after the last operation
       starts, the later of its clock edge and READY rising
     - checkerboard_short and wake raise SLEEP exactly 20 ns after the last
       write or read
     - passes (checkerboard_short errors 0 at all corners)
   * - 27
     - The VRET header was never checked at sf and 70 C
     - serious
     - VRET header sized at sf 70 C (IC 0.057)
     - rows retention_sf_readback and retention_sf_drop (retention_readback
       bench, all 16 words)
     - passes (sf in this release's CI: errors 0; VDDA 0.14 mV above VRET,
       and VRET sinking 3.6 nA)
   * - 28
     - The second clock after wake overwrites a deferred operation or reads
       unrecovered bitlines
     - serious
     - Timing rule: the second clock comes at least 20 ns after the later of
       the first clock and READY rising
     - wake clocks its second operation at that limit after a deferred read
       and after a deferred write, and checks the rule from the READY it
       measures
     - passes (from the CI waveform, errors 0 with the rule checked)

   * - 29
     - The launch flop goes metastable at ss, so 3 of 40 column reads never
       launch
     - serious
     - A reset-dominant launch latch set by DEC_DONE with the registered
       operation; nfet-written registers clocked by CLK only
     - rows timer_launch (10 samples at ss) and read_column_launch (40
       samples at ss and ff); the timer bench with 40 samples at ss, run
       once outside CI
     - passes (timer bench, 40 samples at ss: every operation launches
       once)
   * - 30
     - Access time misses at ss (14.35 ns)
     - serious
     - CLK buffered inside the macro (CLKI), level launch, nfet sense stage
     - access at ss 0 and 70 C, which prints the split of the access
       budget; rows access_time and decoder_clk_to_dec_done
     - passes for access time (10.1 ns at ss 0 C); the decode share
       fails its 2.5 ns budget at 3.6 ns
   * - 31
     - The sense trip sits near ground at ss, set by a weak pfet
     - serious
     - An nfet on RBL against a pfet load opened in the read; the nfet's
       threshold sets the trip (0.83 V at ss, access bench)
     - headroom (revised rule, at the DC trip of the stage), access prints
       RBL where the data sense output switches
     - passes at the trip (22.0 phiT); the data sense output switches only
       in SAE, when RBL has fallen to about 0.01 V at ss, so RBL at that
       moment is below the stack's VDSAT
   * - 32
     - The trim sets little, so a trim search finds nothing
     - serious
     - MOS-capacitor units on RBLR with driven plates, no series switch
     - trim table at every corner for a nominal and a 4.4 sigma cell
       (Read trim table, section 3)
     - fails: the replica's own detection delay (about 1.9 ns at ss)
       exceeds the weak cell's extra bitline time (0.15 ns), so no code
       fails and the step is 0.006 to 0.014 ns
   * - 33
     - READY is a delay, not a detector
     - serious
     - READY follows a replica of the VDDA ramp: a 1/32 header pfet
       charging a MIM capacitor of four times its share from 0 V
     - rows header_ready (40 samples at ss, sf and ff, 0 and 70 C),
       wake_vdda_at_rwl at ss 0 and 70 C and at sf; the wake bench with
       five mismatch seeds at ss 0 C, outside CI (Wake under mismatch)
     - passes (margin over VDDA at 0.9 VDD at least 1.8 ns at ff, 11 ns
       at ss, header bench); the five-seed run lost one read under the
       former 2.5 ns first-clock rule and reads in every seed under the
       4.5 ns rule (Design failures, 35)
   * - 34
     - Block benches are never run
     - moderate
     - Every block bench carries a project row at the corner that
       stresses it
     - the block rows of signoff/resumeram.toml
     - passes, except decoder_clk_to_dec_done (pending)
   * - 35
     - Energy misses with no split
     - serious
     - Energy split by supply and by read and write cycle; by block from a
       diagnostic run with a 0 V source in each block's VDD branch; the
       write-data registers clocked in writes only (WCLK); the sense stage's
       nfet and load pair narrowed
     - energy
     - fails after three attempts (6.75, 6.72, then 6.39 pJ at tt; Design
       failures, 33 and 34); pending with its best figure
   * - 36
     - CI takes 65 minutes
     - moderate
     - Benches start without an operating point from .ic presets, decks
       save only what they measure, faults aim at the header bench; device
       bypass, steps of up to 5 ns through the sleeps of checkerboard_short
       and wake, preset latches in the column decks, a three-word wake
       readback, the longest rows listed first; the 16-word retention
       readback at sf alone, Gear through the retention sleeps, pins in
       groups, a 1 us checkerboard_short sleep
     - run-cost rows (every whole-macro run within 900 s of analysis, the
       checkerboard aside) and the README's record of the CI time
     - passes: 41 minutes 5 seconds in a fresh clone (49 minutes 25 seconds
       and 76 minutes for the previous releases)
   * - 37
     - The launch latch fires again after its reset
     - serious
     - Reset-dominant latch; the self-reset clears the registered
       operation too
     - rows timer_launch_held (DEC_DONE held high at ff), timer_relaunch,
       wordline_pulses_max at every corner
     - passes (one pulse per operation)
   * - 38
     - SLEEP near a clock edge registers an operation
     - serious
     - SLEEP rising clears the latch and the registered operation; a
       set-up rule for SLEEP falling before the first clock
     - rows timer_sleep_window and timer_sleep_clears (10 samples at ss)
     - passes
   * - 39
     - A top code at 3 sigma saturates the trim
     - moderate
     - Code 6 sized for 4.4 sigma of one cell
     - trim table
     - fails with finding 32
   * - 40
     - The replica did not fit the tiling
     - moderate
     - Four replica columns at one edge of a 16 by 22 grid, drawn
     - LVS of the drawn array (signoff/array.toml)
     - passes (DRC clean, LVS match)
   * - 41
     - Removing VRET last forward-biases the VDD header
     - moderate
     - Supply order: VRET removed first or with VDD and VDDM
     - power bench at ff 70 C and ss 0 C, outside CI (Power-up and
       power-down, section 2)
     - passes (largest forward bias 217 mV at ff, 70 C and 426 mV at ss,
       0 C, both at power-down)
   * - 42
     - A read's self-reset reaches into the next read
     - serious
     - Delay lines back at rest two gates after their input falls; the
       reset clears through nfets alone
     - rows timer_reset_slack and timer_rblr_slack (10 samples at ss),
       read_cycle_recovery at ss 0 and 70 C
     - passes (reset slack at least 1.98 ns at ss)
   * - 43
     - The replica lags the data bitline and its detector adds 1.9 ns, so
       every trim code passes a 4.4 sigma cell
     - serious
     - Eight replica stacks on RBLR, the data column's own sense stage in
       the replica, SAE two gates after the replica stage, binary MOS
       capacitor trim units
     - trim_table at every corner and both temperatures, rows
       trim_code0_fails and trim_code6_covers
     - fails (the weakest column still has +0.41 to +1.60 ns of slack at
       code 0; replica stage to SAE is 1.5 to 1.8 ns at ss)
   * - 44
     - The data sense stage is ratioed and decides only at SAE
     - serious
     - A skewed nfet-input stage with a DC trip whose output switches at
       the trip, its load open from the launch until precharge returns,
       and a latch that follows while SAE is high
     - column_read at ss and ff (40 samples), Q at SAE fall; energy split
     - passes for the read (Q at least 0.998 VDD at SAE fall), fails for
       the energy (the load stays open until precharge returns)
   * - 45
     - SAE width does not follow the latch
     - moderate
     - SAE ends once a replica latch has been written with a 0, the slower
       write
     - column_read at ss and ff, row read_column_q_swing
     - passes (SAE 2.3 ns wide at ss and 0.56 ns at ff)
   * - 46
     - Energy is not out of reach, the periphery is ratioed and oversized
     - serious
     - Static master-slave registers (one shared cell), NAND decode, a
       decode replica that swings no full-size load, drivers sized to
       their loads
     - energy_pair, split by block from a diagnostic run
     - fails (6.16 pJ at tt)
   * - 47
     - Decode misses its budget through three pfet-rising edges
     - moderate
     - NAND predecode and select, clock buffer at a fan-out of four, DEC_DONE
       gated by CLKI
     - row decoder_clk_to_dec_done at ss, access split
     - passes for CLK to DEC_DONE (2.42 ns at ss), fails for DEC_DONE to
       RWL (2.46 ns at ss against 1.5)
   * - 48
     - The replica sits in the edge row, in one orientation
     - serious
     - Dummy rows at the top and bottom, replica rows 7 and 8 as a mirrored
       pair
     - LVS of the 18 by 22 array, array_rbl on row 8 and row 15
     - passes (LVS match, 560 and 558 ps at tt)
   * - 49
     - The drawn core cannot be placed
     - moderate
     - Abutment box, every pin on metal at the edge, VDDA and VSS straps,
       LEF abstract
     - signoff/array.toml drc, lvs and lef checks
     - passes
   * - 50
     - A tap column costs 15 % of the cell width
     - minor
     - Tap butted to the read stack's ground source
     - signoff/array.toml drc and lvs, README area
     - passes (5.28 by 2.59 um, 13.68 um2)
   * - 51
     - One replica lead cannot suit every corner behind a slow detector
     - serious
     - The data column's own stage in the replica, SAE within 0.3 ns of it
     - trim_table, column_read (replica stage to SAE)
     - fails (1.5 to 1.8 ns at ss, four gate delays of the kit at that
       corner)
   * - 52
     - A clocked single-ended stage has no defined trip
     - serious
     - Skewed stage with a DC trip, measured at every corner and used by
       the margins and the slack
     - block_rbl_sense at every corner, rbl_margin at ff
     - passes (trip 0.81 V at ss to 0.94 V at ff; margin 378 mV at ff)
   * - 53
     - Switching off replica stacks gives unequal steps
     - serious
     - Binary-weighted MOS capacitor units with plate drivers weighted
       like the units
     - trim_table step at every corner
     - fails (steps monotonic but 1.5 to 8.2 ps, and the largest 1.2 to 4.0
       times the smallest)
   * - 54
     - Offsets larger than a step were left out of the coverage
     - serious
     - The weakest column adds its own and the replica's sense offsets and
       the replica stacks' mean to the 4.4 sigma cell
     - trim_table (Read trim table, section 2)
     - passes for the offsets; the SAE chain's mismatch is not included
   * - 55
     - The model cannot rank the trim codes
     - serious
     - Model takes the replica's discharge and stage-to-SAE delay from
       block simulations
     - model bench and trim record
     - fails (the model takes the replica's discharge and the
       stage-to-SAE delay from block simulations, but every code passes on
       the model at every corner, so the trim record shows no failing code;
       finding 43)
   * - 56
     - The energy shares did not add up by supply branch
     - moderate
     - Shares rebalanced in the plan
     - energy_pair and its split (Energy by block)
     - fails (decoder 1.12 and write drivers 1.29 pJ a pair against 0.5
       and 1.0)

Findings 26 to 28 came from a second reading of the plan and the
specification, after the first review. Findings 29 to 42 came from the runs
of the first release and from a reading of the revised plan, and findings 43
to 56 from the runs of the second release and a reading of the plan revised
after them.

2. States from the runs
=======================

The states of findings 2 to 28 were set from the first release's `.ci/run`
on the schematic netlists, except those of findings 18 and 27, which come
from the second release's `.ci/run` (41 minutes 5 seconds in a fresh clone).
Those of findings 29 to 42 come from the single `signoff sim` runs of the
second release (one run a bench and corner, with the drawn array extracted
in every whole-macro bench), and that of finding 36 from that release's
`.ci/run`. The states of findings 1 and 43 to 56 come from the third
release's `.ci/run` (27 minutes 25 seconds in a fresh clone), and for the k
sweep and the energy split from single runs outside CI that the Read trim
table and Energy by block documents name. The states of findings 3, 7 and
55 come from this release's `.ci/run`, with the model bench, the trim bench
and the planted wordline-driver fault in it, and that of finding 11 from the
power bench's runs that Power-up and power-down names. A failing test stays
in CI and its row stays on the pending list.
