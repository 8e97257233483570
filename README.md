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

The table below gives each row of the specification and of the project, as
measured by the run named in section 6. Every figure comes from the schematic
netlists (no layout is drawn yet), with estimated wire loads.

RESULTS_TABLE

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

RUN_COST
