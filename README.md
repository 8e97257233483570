# resumeram

resumeram is a 16-word by 16-bit 8T SRAM hard macro on SKY130 for a
power-management chip. It keeps sequencing and configuration state through
sleep on a 0.7 V retention supply (VRET), wakes onto VDD and returns the first
correct read within tens of nanoseconds. A replica bitline times every read,
and a 3-bit trim sets its delay. Every block is a transistor-level schematic,
and the bitcell array with its replica columns is drawn in Magic, so the
macro's benches simulate the extracted array with the schematic periphery.

## 1. Block diagram

```
        CLK   CE WE TRIM[2:0]                          A[3:0]
         |     |  |     |                                 |
   +-----v-----v--v-----v---+  RWL_EN WWL_EN  +-----------v--------------+
   |  timer                 |---------------->|  decoder: clock buffer,  |
   |  control registers,    |<----------------|  address registers,      |
   |  launch latch, replica |    DEC_DONE     |  predecode, 33 drivers,  |
   |  sense, trim load, SAE,|<------ CLKI ----|  dummy row path          |
   |  write pulse, reset    |                 +---+--------+--------+----+
   +--+-------+---+----+----+                  RWL[15:0] WWL[15:0] RWLR
      |       |   |    |   RBLR                   |        |        |
 READY|   PREB|SAE|WEN +<-------------+   +-------v--------v--------v---+
  +---+----+  |   |    |              +---|  array: 18 rows x 22 cols   |
  | header |  |   |    |                  |  16 data, 4 replica,        |
  | VDD and|  |   |    |                  |  dummy rows and cols (drawn)|
  | VRET   |  |   |    |                  +--+------------------+-------+
  | SLEEPI +--|---|----|--> periphery     RBL[15:0]     WBL/WBLB[15:0]
  +---+----+  |   |    |                     |                   |
      |    +--v---v----|-------------+   +---|-------------------v---+
     VDDA  | rbl_sense x 16          |<--+   |   write_driver x 16     |
   (array) | precharge, keeper, nfet |       |   data registers, D     |
           | sense stage, latch      |--> Q[15:0]                      |
           +-------------------------+       +-------------------------+
```

The array runs on the virtual rail VDDA. In active mode the VDD header ties
VDDA to VDDM, and in sleep the VRET header ties it to VRET. The periphery
stays on VDD and holds every wordline low in sleep. The clock and SLEEP are
buffered inside the macro (CLKI from the decoder, SLEEPI from the header), so
the pins present only a few fF. The timer gates CLKI with WE into WCLK, which clocks
the sixteen write-data registers in writes only.

## 2. Results

The table below gives each row of the specification and of the project with
its worst figure, the corner that gave it and the netlist it was judged on.
The whole-macro rows and hold_snm run on the extracted array or bitcell with
the schematic periphery ("extracted core"); the block rows run on
schematics. The figures come from the release's `.ci/run` in a fresh clone
(one run a bench and corner, 40 samples where the row has them). Rows not
met and parts not built stay in `signoff/pending`.

| Row | Limit | Figure | Unit | Corner | Netlist | State |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | | tt | extracted core | met |
| function_corners | at most 0 | 0 | | all five | extracted core | met |
| access_time | at most 12 | 9.02 | ns | ss 0 C (6.64 at 70 C) | extracted core | met |
| hold_snm | at least 60 | 176.9 | mV | ff 0 C, 3 sigma of 40 | extracted bitcell | met |
| rbl_margin | at least 150 | 377.5 | mV | ff | extracted core | met |
| retention_current | at most 400 | 4.25 | nA | ff | extracted core | met |
| wake_time | at most 100 | 24.3 | ns | ss | extracted core | met |
| energy_pair | at most 4 | 6.16 | pJ | tt | extracted core | missed |
| model_access | at most 15 | 5.08 | % | tt | model against extracted core | met |
| periphery_leakage | reported | 3,321 | nA | ff (3,548 in the second release) | extracted core | reported |
| wake_time_stretch | at most 40 | 24.3 | ns | ss | extracted core | met (stretch) |
| hold_snm_0v6 | at least 40 | 127.7 | mV | ff 0 C, 3 sigma of 40 | extracted bitcell | met (stretch) |
| hold_snm_skewed | at least 60 | 131.0 | mV | sf 0 C, 3 sigma of 40 | extracted bitcell | met |
| retention_skewed | at most 400 | 1.25 | nA | fs 70 C | extracted core | met |
| retention_sf_drop | at most 7 | -0.244 | mV | sf (VDDA above VRET) | extracted core | met |
| headroom | at least 4 | 20.8 | phiT | ss, at the DC trip | schematic | met |
| headroom_at_switch | at least 4 | 4.32 | phiT | ss 0 C (6.82 at 70 C) | extracted core | met |
| headroom_retention | at most 0.25 | 0.070 | phiT | ff, VRET 0.7 and 0.6 V | extracted core | met |
| read_cycle_recovery | at most 20 | 0.020 | mV | ss 0 C | extracted core | met |
| sense_slack | at least 0 | 1.38 | ns | ss 70 C | extracted core | met |
| read_column_mismatch | at least 0 | 723.8 | mV | ss, 3 sigma of 40 | schematic | met |
| read_column_launch | at least 1 | 1 | | ss and ff, every one of 40 | schematic | met |
| read_column_q_swing | at least 0.9 | 0.998 | VDD | ff, every one of 40 | schematic | met |
| trim_code0_fails | at least 0 | -1.60 | ns | ss 0 C (-0.41 at ff 70 C), all five at 0 and 70 C | schematic | missed |
| trim_code6_covers | at least 0 | 0.43 | ns | ff 70 C, all five at 0 and 70 C | schematic | met |
| wake_readback | at most 0 | 0 | | ss 0 and 70 C, sf | extracted core | met |
| wake_vdda_at_rwl | at least 0.9 | 1.00 | | ss 0 and 70 C, sf | extracted core | met |
| wordline_pulses_max | at most 1 | 1 | | every corner | extracted core | met |
| header_ready | at least 0 | 2.02 | ns | ff 70 C, 40 samples | schematic | met |
| rbl_sense_high_margin | at least 150 | 363.9 | mV | ff | schematic | met |
| timer_launch | at most 0 | 0 | | ss, 10 samples | schematic | met |
| timer_reset_slack | at least 0 | 2.23 | ns | ss, 10 samples | schematic | met |
| timer_wwl_width | at least 3 | 4.96 | ns | fs | schematic | met |
| reg_capture | at most 0 | 0 | | ss, 10 samples | schematic | met |
| decoder_clk_to_dec_done | at most 2.5 | 2.42 | ns | ss | schematic | met |
| decoder_clk_pin | at most 6 | 5.02 | fF | ss | schematic | met |
| model_access_slow | at most 12 | 9.63 | ns | ss 0 C (6.65 at 70 C) | model | met |
| trim_record | at most 0 | 0 | | all five | model | met |
| trim_covered | at least 1 | 1 | | all five | model | met |
| trim_code6_yield | at most 1 | below 1e-12 | % | all five | model | met |
| bist_bench | at most 0 | 0 | | RTL, 46 cases | RTL | met |
| bist_reset | at most 0 | 0 | | Icarus | RTL | met |
| bist_setup_slack | at least 0 | 1.570 | ns | slow Liberty | routed controller | met |
| bist_hold_slack | at least 0 | 0.211 | ns | fast Liberty | routed controller | met |
| bist_route | at most 0 | 0 | | sky130hd | routed controller | met |

Every other project row and its figure is in `signoff/resumeram.toml` and in
the CI record. The datasheet (doc/datasheet.rst) gives the macro's figures for
an integrator, the read-path model is described in doc/model.rst and the
self-test controller in doc/bist.rst.

The access bench splits its slowest read at the trimmed code as below, in ns,
from the same CI run (extracted core, ss, 1.1 V). The trip-to-Q share of the
budget covers the last two segments.

| Segment                  | 0 C  | 70 C | Budget |
|--------------------------|------|------|--------|
| CLK pin to DEC_DONE      | 2.42 | 1.79 | 2.5    |
| DEC_DONE to RWL          | 2.46 | 1.93 | 1.5    |
| RWL to nominal RBL trip  | 0.67 | 0.53 | 1.0    |
| trip to SAE              | 1.86 | 1.38 |        |
| SAE to Q                 | 0.98 | 0.69 | 1.5 with the row above |
| RBL at the sense switch  | 0.420 V | 0.581 V |     |

## 3. Getting started

The project needs the machine's ngspice, xschem, Magic, KLayout with its
Python module, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, the sky130A kit under `PDK_ROOT`, Python 3 with numpy, scipy and
pytest (matplotlib for the plots), and the sign-off command `signoff`. Only a run whose last line is
`SIGNOFF PASS` is signed off; a `SIGNOFF OPEN` run still has rows on the
pending list (`signoff/pending`).

| Command            | What it does                                                                 |
|--------------------|------------------------------------------------------------------------------|
| `make typ`         | Netlists the schematics, draws the core, then writes and reads a checkerboard and its inverse over all 16 words at typical (`make typ VDD=1.2` sets the supply). Exits non-zero on any read error |
| `make test`        | Netlists, runs the pytest suite, draws the core, then `signoff run` on each configuration in `signoff/` |
| `make layout`      | Draws the bitcell and the 18 by 22 array with `layout/core.tcl` into build/layout |
| `make char CORNER=ss` | Sweeps the read-stack, replica and header devices and prints m0, the DIBL coefficient and the subthreshold slope |
| `make sizing`      | Runs `make char` at ss, ff and sf and prints the sizing table (doc/sizing.rst) |
| `make stimulus`    | Regenerates the bench stimulus in benches/stim from resumeram/stimulus.py |
| `make crossings`   | Runs each block bench at the corner crossings and writes doc/block_crossings.inc |
| `make model`       | Runs the model bench at tt (`CORNER=ss` for another): the model's block simulations, the model, and the whole macro on the extracted core, segment by segment; writes doc/model_agreement.inc |
| `make trim CORNER=ss VDD=1.1 T=0` | March C- on the model at codes 0 to 7, the smallest passing code plus one, confirmed on transistors in the trim table bench; rewrites trim/codes.sp, trim/record.json and doc/trim_record.rst (`make trim-all` runs every corner) |
| `make sweeps`      | The Vmin record and the failure rate against trim code and VDD on the model, from block simulations at 0.8 to 1.3 V at every corner; writes doc/sweeps.rst, doc/sweeps and doc/plots/failure_rate.png |
| `make bist`        | The March C- controller's RTL bench and reset test in Icarus |
| `make flow`        | The kit's OpenROAD flow on the controller at the slow and fast corners |
| `make plots`       | Installs matplotlib, runs the access, wake, hold_snm and retention benches at the conditions of each datasheet curve (about 40 minutes, two whole-macro runs at once) and draws doc/plots (doc/plots.rst) |
| `signoff sim signoff/resumeram.toml BENCH --corner ss` | Runs one bench at one corner while designing |

`.ci/run` installs the Python packages, chooses signoff's `-j` from free
memory, runs `make test` and prints `signoff/pending`.

## 4. Pins

The macro has the pins below. Inputs are sampled at the rising edge of CLK.
The capacitances come from the pins bench at tt in the release's `.ci/run`
(the charge each pin draws over a 0.5 ns rising edge and the 2.5 ns after
it, extracted core). WE also feeds the write clock gate, D the data
register's master latch, which stays open outside writes, and each TRIM bit
the plate inverter of its trim unit, weighted 1, 2 and 4.

| Pin       | Dir    | Description                                                   | Capacitance |
|-----------|--------|---------------------------------------------------------------|-------------|
| CLK       | in     | Clock, a rising edge starts one read or write                 | 7.4 fF      |
| CE        | in     | Chip enable, high for an operation                            | 1.5 fF      |
| WE        | in     | High for write, low for read                                  | 3.9 fF      |
| A[3:0]    | in     | Word address                                                  | 1.6 fF      |
| D[15:0]   | in     | Write data                                                    | 1.7 fF      |
| Q[15:0]   | out    | Read data, held until the next read                           |             |
| TRIM[2:0] | in     | Replica delay code, 0 shortest, 7 longest                     | 5.6 fF      |
| SLEEP     | in     | High selects retention, asynchronous                          | 11.0 fF     |
| READY     | out    | High once VDDA has reached VDD after a wake, by a replica of the header's ramp | |
| VDD       | supply | Periphery, 1.1 to 1.3 V                                       |             |
| VDDM      | supply | Array supply in active mode, through the VDD header           |             |
| VRET      | supply | Retention supply, 0.7 V                                       |             |
| VSS       | ground | Common ground                                                 |             |

The timing rules below hold at every corner, at the pins, except where a rule names its corner or node.

| Rule                            | Value                                                                   |
|---------------------------------|-------------------------------------------------------------------------|
| Cycle                           | 20 ns at least                                                          |
| SLEEP rise                      | at least 20 ns after the last operation starts (the later of its clock edge and READY rising) |
| SLEEP about a CLK rise          | at ss, an operation is taken when SLEEPI (SLEEP after the header's buffer) falls more than 2.2 ns before CLK at the pin, and never when it falls less than 1.3 ns before (40 samples of the timer's sleep bench, schematic, run outside CI); at ff, 1.3 V, 70 C an operation is taken even when SLEEPI falls less than 1.3 ns before CLK (decoder and timer, schematic, run outside CI); SLEEP rising clears any registered operation |
| Clock while SLEEP is high       | ignored                                                                 |
| First clock after SLEEP falls   | 4.5 ns after it at the earliest; the operation is deferred until READY rises |
| Second clock after SLEEP falls  | at least 20 ns after the later of the first clock and READY rising      |
| Supply order                    | VDD and VDDM before VRET at power-up with SLEEP low, so the replica cells are written at full wordline drive; VRET removed first or with VDD and VDDM |

## 5. Design

The blocks are xschem schematics in `xschem/`, one leaf block a file, with the
reason for each size beside the device. The top cell (`spice/resumeram.spice`)
is a SPICE netlist above them. The array's schematic (`spice/array.spice`)
is the 18 by 22 grid of bitcells that LVS compares with the drawing, and
`spice/array_wires.spice` holds its wire loads for schematic studies. The read
stack, the replica and the headers are sized by inversion coefficient from
`make char` (doc/sizing.rst). The review findings and their tests are in
doc/design_review.rst, the failures met while designing in doc/failures.rst,
the trim in doc/trim_table.rst, the block benches at the corner crossings in
doc/block_crossings.rst, the power sequence in doc/power_sequence.rst and
the wake bench under five mismatch seeds in doc/wake_seeds.rst and the energy
by block in doc/energy_split.rst.

The periphery is static CMOS but for the read sense stages. Every register is
one shared cell (`xschem/reg.sch`), a clocked-CMOS master and a NAND
set-reset slave clocked by CLKI alone, and one shared inverter
(`xschem/inv.sch`) takes its widths as instance parameters. The decoder
predecodes with NAND2 gates, gates the four PB lines with the enables and
SLEEP, and drives each wordline through a NAND2 and an inverter. Its dummy
row path is one cleared register with the predecoder's input loads, and
DEC_DONE is gated by CLKI, so it falls two gates after CLK.

Each column and the replica use one sense stage: an nfet on RBL against a
pfet load that is open while precharge is released, so the stage's output
switches at a DC trip (0.81 V at ss, 0.94 V at ff). The latch behind it
follows while SAE is high and holds once SAE falls. SAE rises two gates after
the replica stage's output and falls once a replica latch has been written
with a 0, the slower write. The trim adds 1, 2 and 4 units of MOS capacitance
to RBLR, each unit an nfet whose plate its TRIM bit holds at VSS.

The core is drawn by `layout/core.tcl`. One bitcell is tiled with mirroring
over a grid of 18 rows by 22 columns, so that row pairs share their contacts.
A dummy row lies at the top and bottom edge and a dummy column at each side,
all with their wordlines on VSS, and these give every data and replica cell
the same neighbours. Four replica columns sit between data column 15 and the right
dummy column, and their read bitlines are strapped as RBLR. Their read
wordlines in data rows 7 and 8, a mirrored pair, form RWLR, so eight stacks
discharge RBLR. The substrate tap is butted to the read stack's ground
source. The bitcell pitch is 5.28 um by 2.59 um (13.68 um2), and the array's
abutment box is 116.66 um by 47.57 um (5,550 um2). Every port is on metal at
the edge of the box (the row lines on metal 3 at the left, the bitlines, RBLR
and RWLR at the bottom), metal 3 straps carry VDDA and VSS over the array,
and Magic writes a LEF abstract of each cell. DRC is clean in KLayout and
Magic, LVS matches, the abstracts agree with the layout and extraction is
capacitance only (`signoff run signoff/array.toml`). `make layout-picture`
draws the picture below.

![Replica corner of the drawn array](doc/layout_core.png)

The read-path model (`resumeram/model.py`, doc/model.rst) steps each data
bitline and the replica bitline in time through a table of stack current
against RBL and wordline level, driven by the wordline waveforms of the
decoder into its loads, and closes the latches at the replica's trip plus
the SAE chain and SAE's width. Every input comes from block simulations at
the same corner (`benches/model`, run by `resumeram/model_inputs.py`), so
nothing in it is fitted. The model bench compares it with the whole macro on
the extracted core at tt, and the trim bench reruns the production trim
search at every corner against `trim/codes.sp`.

The logic is a March C- self-test controller (`rtl/bist_march.sv`) with a
behavioural model of the macro that takes injected faults
(`rtl/resumeram_model.sv`), a self-checking Icarus bench
(`benches/bist_tb.sv`) and one short script that runs the kit's OpenROAD
flow on it (`flow/run.sh`, doc/bist.rst).

The benches in `benches/` are plain ngspice decks. Inputs come through kit
buffers on a supply of their own, CLK through a kit clock buffer
(sky130_fd_sc_hd__clkbuf_4), each Q drives a kit inverter and 20 fF, and every
time is taken from the macro's CLK pin at half supply. The whole-macro decks
start from presets of the data cells, registers, latches, bitlines and header
nodes instead of an operating point, and save only what their measure reads.
The replica cells write themselves through their ties in the first
nanosecond, with their write wordlines on VDDA at VDD.
`resumeram/measure.py` turns their waveforms into figures; its tests are in
`tests/`.

## 6. Run cost

The table below gives the ngspice analysis time of each whole-macro run in
the release's `.ci/run` (KLU with device bypass, one thread a run, with up
to three other whole-macro runs beside it on the 8 cores). Every whole-macro
run peaks at about 4.44 GB, so CI runs at most four at once. The decks whose
figures are errors and edges (checkerboard_short, wake) take steps of up to
5 ns through their sleeps; the retention decks integrate with Gear and a 5 ns
cap (Design failures, 37); the others keep the step of their `.tran` line
(Simulation accuracy). The run-cost rows hold every whole-macro run to
15 minutes of analysis, the checkerboard aside.

| Bench                | Runs per pass                         | Simulated ns | Analysis seconds per run |
|----------------------|---------------------------------------|--------------|--------------------------|
| `checkerboard`       | 1 (tt)                                | 1,290        | 722                      |
| `checkerboard_short` | 5 corners                             | 1,380        | 176 to 205               |
| `access`             | 2 (ss, 0 and 70 C), 3 runs in each    | 3 x 90       | 41 (last run)            |
| `rbl_margin`         | 1 (ff)                                | 30           | 21                       |
| `retention`          | 2 (ff, fs at 70 C)                    | 1,360        | 51 to 52                 |
| `retention_readback` | 1 (sf)                                | 1,640        | 283                      |
| `wake`               | 3 (ss at 0 and 70 C, sf)              | 2,190        | 209 to 225               |
| `energy`             | 1 (tt)                                | 650          | 374                      |
| `pins`               | 2 (tt, ss)                            | 30           | not printed              |
| `model`              | 1 (tt): block runs, then the access deck's trimmed and lower codes | 2 x 90 | 49 (last run); 170 s for the whole bench |
| `trim`               | 7 (five corners, ss at 0 and 70 C), block runs only | 36 (path run) | 40 to 45 s for the whole bench |
| `bist_flow`          | 1, OpenROAD on two threads            |              | 87 s for the flow and its DRC |

Two `.ci/run`s of this release in a fresh clone on this machine with an
empty HOME took 29 minutes 26 seconds and 34 minutes 11 seconds (27 minutes
25 seconds for the previous release, before the model, trim and self-test
benches), within the 45-minute budget and about the 30-minute aim. In the
shorter run the sign-off's spec check took 27 minutes 19 seconds and the four
planted faults 78 seconds.

