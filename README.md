# resumeram

resumeram is a 16-word by 16-bit 8T SRAM hard macro on SKY130 for a
power-management chip. It keeps sequencing and configuration state through
sleep on a 0.7 V retention supply (VRET), wakes onto VDD and returns the first
correct read within tens of nanoseconds. A replica bitline times every read,
and a 3-bit trim sets its delay. This release is the first cut of the whole
macro at transistor level: every block is a schematic, nothing is drawn yet.

## 1. Block diagram

```
            CLK CE WE SLEEP TRIM[2:0]                  A[3:0]
                 |                                        |
         +-------v--------+  RWL_EN WWL_EN  +-------------v------------+
         |     timer      |---------------->|  decoder (address regs, |
         | control regs,  |<----------------|  predecode, 33 drivers, |
         | launch, replica|    DEC_DONE     |  dummy row path)        |
         | sense, trim,   |                 +----+----------+----+----+
         | SAE, write     |                  RWL[15:0]  WWL[15:0] RWLR
         | pulse, reset   |                      |          |      |
         +--+---+---+--+--+              +-------v----------v------v--+
   READY    |   |   |  |    RBLR <-------|  array: 16 x 16 8T cells   |
  +------+  |   |   |  +---------------->|  + replica column (k = 4)  |
  |header|<-+   |   |                    +--+------------------+---+--+
  | VDD  |  PREB SAE WEN                   RBL[15:0]     WBL/WBLB[15:0]
  | VRET |      |   |   |                     |                   |
  +--+---+  +---v---v---|---------+   +-------|-------------------v--+
     |      | rbl_sense x 16      |<--+       |   write_driver x 16  |
    VDDA    | precharge, keeper,  |           |   data regs, D[15:0] |
  (array)   | skewed inv, latch   |---> Q[15:0]                       |
            +---------------------+           +-----------------------+
```

The array runs on the virtual rail VDDA. In active mode the VDD header ties
VDDA to VDDM, and in sleep the VRET header ties it to VRET. The periphery
stays on VDD and holds every wordline low in sleep.

## 2. Results

The table below gives each row of the specification and of the project with
its worst figure and the corner that gave it. Every figure comes from the
schematic netlists with estimated wire loads, because no layout is drawn yet,
so rows that the specification sets on an extracted core are judged on the
schematic. The figures were made by one `.ci/run` in a fresh clone on this
machine. Rows marked "recomputed" were taken from that run's waveforms with
the current measurement code, because the code changed after the run (the wake
deck gained VRET in its data, the retention current now counts both supply
pins by magnitude, and the active VRET current became a row of its own). Unmet rows and parts not built stay in `signoff/pending`
with their reasons.

| Row | Limit | Figure | Unit | Corner | Bench | State |
|---|---|---|---|---|---|---|
| function_typical | at most 0 | 0 |  | tt | checkerboard | met |
| function_corners | at most 0 | 0 |  | all five | checkerboard_short | met |
| access_time | at most 12 | 14.349 | ns | ss temp=0 | access | missed |
| hold_snm | at least 60 | 184.2 | mV | ff temp=0, 3sigma of 40 samples | hold_snm | met |
| rbl_margin | at least 150 | 408.6 | mV | ff | rbl_margin | met |
| retention_current | at most 400 | 10.3 | nA | ff | retention | met (recomputed) |
| wake_time | at most 100 | 18.0 | ns | ss | wake | met (recomputed) |
| energy_pair | at most 4 | 4.4017 | pJ | tt | energy | missed |
| model_access | at most 15 |  | % |  | model | not built |
| periphery_leakage | no limit | 2955.2 | nA | ff | retention | measured (stretch) |
| wake_time_stretch | at most 40 | 18.0 | ns | ss | wake | met, stretch (recomputed) |
| hold_snm_0v6 | at least 40 | 135.03 | mV | ff temp=0 vret=0.6, 3sigma of 40 samples | hold_snm | met (stretch) |
| bist_bench | at most 0 |  |  |  | bist_rtl | not built |
| bist_reset | at most 0 |  |  |  | bist_rtl | not built |
| bist_setup_slack | at least 0 |  | ns |  | bist_flow | not built |
| bist_hold_slack | at least 0 |  | ns |  | bist_flow | not built |
| bist_route | at most 0 |  |  |  | bist_flow | not built |
| headroom | at least 4 | -6.524 |  | ss | headroom | missed |
| headroom_retention | at most 0.25 | 0.12209 |  | ff vret=0.7 | headroom | met |
| read_column_mismatch | at least 0 |  | mV |  | column_read | not measured |
| hold_snm_skewed | at least 60 | 138.55 | mV | sf temp=0, 3sigma of 40 samples | hold_snm | met |
| retention_skewed | at most 400 | 1.2939 | nA | fs temp=70 | retention | met |
| retention_sf_readback | at most 0 | 0 |  | sf | retention | met |
| retention_sf_drop | at most 7 | 0.118 | mV | sf | retention | met (recomputed) |
| vret_active | at most 20 | 0.075 | nA | ff | retention | met (recomputed) |
| wake_readback | at most 0 | 0 |  | ss | wake | met (recomputed) |
| wake_vdda_at_rwl | at least 0.9 | 1.00 |  | ss | wake | met (recomputed) |
| read_cycle_recovery | at most 20 | 944.29 | mV | ss temp=0 | access | missed |
| sense_slack | at least 0 | 1.1949 | ns | ss temp=70 | access | met |

The trimmed code is 1 at every corner (trim/codes.sp). The retention current
at ff, 70 C is 2.8 nA from VRET plus 7.6 nA that VDDM sinks through the VDD
header's gate leakage. The periphery draws 2.96 uA from VDD in sleep at ff,
70 C. At ss, 0 C a read runs past the 20 ns cycle, which is why access time
and read-cycle recovery miss there.

## 3. Getting started

The project needs the machine's ngspice, xschem, the sky130A kit under
`PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command
`signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off; a
`SIGNOFF OPEN` run still has rows on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

| Command            | What it does                                                                 |
|--------------------|------------------------------------------------------------------------------|
| `make typ`         | Netlists the schematics, then writes and reads a checkerboard and its inverse over all 16 words at typical (`make typ VDD=1.2` sets the supply). Exits non-zero on any read error |
| `make test`        | Netlists, runs the pytest suite, then `signoff run` on each configuration in `signoff/` |

Other targets:

| Command                  | What it does                                                         |
|--------------------------|----------------------------------------------------------------------|
| `make char CORNER=ss`    | Sweeps the read-stack, replica and header devices on the kit's models and prints m0, the DIBL coefficient and the subthreshold slope |
| `make sizing`            | Runs `make char` at ss, ff and sf and prints the inversion-coefficient sizing table (doc/sizing.rst) |
| `make stimulus`          | Regenerates the bench stimulus in benches/stim from resumeram/stimulus.py |
| `signoff sim signoff/resumeram.toml BENCH --corner ss` | Runs one bench at one corner while designing |

`.ci/run` installs the Python packages, chooses signoff's `-j` from free
memory (4.4 GB a slot, against a measured peak of 4.1 GB for a whole-macro ngspice run), runs `make test` and
prints `signoff/pending`.

## 4. Pins

The macro has the pins below. Inputs are sampled at the rising edge of CLK.

| Pin       | Dir    | Description                                                   |
|-----------|--------|---------------------------------------------------------------|
| CLK       | in     | Clock, a rising edge starts one read or write                 |
| CE        | in     | Chip enable, high for an operation                            |
| WE        | in     | High for write, low for read                                  |
| A[3:0]    | in     | Word address                                                  |
| D[15:0]   | in     | Write data                                                    |
| Q[15:0]   | out    | Read data, held until the next read                           |
| TRIM[2:0] | in     | Replica delay code, 0 shortest, 7 longest                     |
| SLEEP     | in     | High selects retention, asynchronous                          |
| READY     | out    | High once the array is back on VDD after a wake               |
| VDD       | supply | Periphery, 1.1 to 1.3 V                                       |
| VDDM      | supply | Array supply in active mode, through the VDD header           |
| VRET      | supply | Retention supply, 0.7 V                                       |
| VSS       | ground | Common ground                                                 |

The timing rules below hold at every corner.

| Rule                            | Value                                                                   |
|---------------------------------|-------------------------------------------------------------------------|
| Cycle                           | 20 ns at least                                                          |
| SLEEP rise                      | at least 20 ns after the last operation starts (the later of its clock edge and READY rising) |
| Clock while SLEEP is high       | ignored                                                                 |
| First clock after SLEEP falls   | 2 ns after it at the earliest; the operation is deferred until READY rises |
| Second clock after SLEEP falls  | at least 20 ns after the later of the first clock and READY rising      |
| Supply order                    | VDD and VDDM before VRET at power-up, VRET removed last                 |

## 5. Design

The blocks are xschem schematics in `xschem/`, one leaf block a file, with the
reason for each size beside the device. The array (`spice/array.spice`) and
the top cell (`spice/resumeram.spice`) are SPICE netlists above them. The read
stack, the replica and the headers are sized by inversion coefficient from
`make char`, as doc/sizing.rst shows. The plan's review findings and their
tests are in doc/design_review.rst, and the failures met while designing are in
doc/failures.rst.

The benches in `benches/` are plain ngspice decks. Inputs come through kit
buffers on a supply of their own, each Q drives a kit inverter and 20 fF, and
every time is taken from the macro's CLK pin at half supply. The
whole-macro benches write their waveforms and `resumeram/measure.py` turns them
into figures; its tests are in `tests/`.

The production trim record is `trim/codes.sp`, one code per process corner.
Its codes are provisional, chosen from access runs at each corner, until the
model's trim search exists.

## 6. Run cost

The figures below are the ngspice analysis times of that CI run (KLU, one
thread a run, five runs at once on 8 cores), which replace the estimates of
the plan. Set-up adds about 20 s to each run.

| Bench                | Runs per pass                        | Simulated ns | Minutes per run    |
|----------------------|--------------------------------------|--------------|--------------------|
| `checkerboard`       | 1 (tt)                               | 1,290        | 24.1               |
| `checkerboard_short` | 5 corners                            | 2,380        | 9.3 to 13.1        |
| `access`             | 2 (ss, 0 and 70 C), 3 runs in each   | 3 x 90       | 1.5 to 2.1         |
| `rbl_margin`         | 1 (ff)                               | 30           | 6.6                |
| `retention`          | 3 (ff, fs at 70 C, sf)               | 1,600        | 11.0               |
| `wake`               | 1 (ss)                               | 2,410        | 24.6               |
| `energy`             | 1 (tt)                               | 650          | 15.9               |
| `headroom`           | 3 (ss, ff at two VRET)               | DC           | about 4            |
| `hold_snm`           | 480 samples                          | DC           | 0.011 (0.64 s)     |
| `column_read`        | 80 samples                           | 25           | about 0.2          |
| fault `vret_gate_inverted` | 1 (retention at ff)            | 1,600        | about 11           |

The whole CI run took 65 minutes, 55 of them in the spec check and 10 in the planted fault. A whole-macro run peaks at 3.7 to
4.25 GB, so CI runs at most five at once.
