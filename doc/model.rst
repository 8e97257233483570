.. ===========================================================================
.. model.rst : read timing and bit-failure model
.. ===========================================================================

====================
Read-path model
====================

1. Equations
============

The model (resumeram/model.py) times one read from the CLK pin at 50 % and
decides, for each cell, whether its bitline reaches the sense trip before the
latches close. Every input comes from block simulations at the same corner
(section 2), so the model holds no fitted constant.

The read wordline RWL and the replica wordline RWLR are taken as the
decoder drives them into their loads, as waveforms. A data bitline starts at
the level where its wordline begins to rise and falls as

    C_RBL dV/dt = -( s I_stack(V, V_RWL(t)) + I_other(V) )

where I_stack is the read stack's current against the bitline and wordline
levels, s scales it for a cell's mismatch and I_other is the rest of the
column (15 unselected cells and the sense stage with its keeper). C_RBL is the
extracted wire capacitance of RBL plus the column's device capacitance. The
cell trips when V reaches the stage's DC trip V_T plus its column's offset.
The replica bitline falls in the same way with k = 8 stacks on RWLR, its own
other current and C_RBLR(c), which adds the capacitance of trim code c. The
equations are stepped by Heun's method in 2 ps steps.

The replica's trip starts SAE through the replica stage, a NAND and a
driver, and the latches close as SAE falls:

    t_SAE   = t_trip,R + t_R-SAE + d_chain
    t_close = t_SAE + t_SAE,width

A read of 1 gives Q at the later of t_SAE + t_SAE-Q,rise and the cell's own
trip plus the stage and latch delays (t_stage + t_SO-Q, a late cell). A read
of 0 gives Q at t_SAE + t_SAE-Q,fall. The access time is the later of the
two.

A cell that holds 1 misreads when t_trip(s, dV_col) + t_stage > t_close. The
cell's current is lognormal, s = exp(sigma_ln z), the column offset dV_col is
normal with the trip's sigma, and each die draws the replica stacks' mean,
exp(sigma_ln z_R / sqrt(k)), and the SAE chain's delay d_chain. The chain's
sigma is measured from RBLR crossing the nominal trip, so it holds the replica
stage's own offset. A cell that holds 0 misreads when the column's leakage
(15 cells holding 1) brings RBL to the trip before the latch closes.

The probability that a die of 256 cells holds a misreading cell integrates
the cell, the column offset and the two die variables by Gauss-Hermite
quadrature. For the trim search and the Vmin record one die is drawn with a
fixed seed, and March C- (w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0;
r0) runs on a memory whose misreading cells return their precharged value.
Hold failures draw each cell's SNM from the mean and sigma of the seeded hold
runs at a VRET; a cell below zero falls into a random state when the memory
sleeps after each March element.

The model leaves out write and decode failures, mismatch of the unselected
cells' leakage, the resistance of the row and bitline wires (their
capacitance is lumped) and the two dummy-row cells on each data bitline.

2. Inputs
=========

The model bench runs `python3 -m resumeram.model_inputs` through signoff,
which writes the decks of benches/model with the corner's header and netlist
and runs them on one thread each. The table below lists what each deck gives.

=============== ==========================================================================
Deck            Inputs
=============== ==========================================================================
dc_currents     I_stack at RWL = VDD, I_other of a column reading 1 and of one reading 0,
                the replica's k stacks and its other cells and stage, and the DC trip V_T
dc_wordline     I_stack against RBL at 45 wordline levels from 0 to VDD
mismatch_dc     sigma of ln I_stack at (VDD + V_T)/2 and of the trip, 24 seeded instances each
charge          device capacitance of a column and of RBLR, and the trim load at codes 0 to 7,
                from the charge of a ramp from VDD to V_T with the static current taken out
path            the decoder and timer as in the macro with the array's loads at code 0:
                RWL and RWLR waveforms, t_R-SAE, t_SAE,width, t_SAE-Q (rising and falling
                into a kit inv_1 and 20 fF), t_stage and t_SO-Q, and the bitline start levels
sae_chain       sigma of the replica stage, NAND and driver delay, 16 seeded copies
hold            mean and sigma of the hold SNM at each VRET, 24 seeded cells (make sweeps)
=============== ==========================================================================

The wire capacitances of RBL[0], RBLR, RWL[0] and RWLR are summed from the
extracted array in the netlist. The kit's high and low capacitance corners
do not reach these extracted values, so they are equal at every corner.

3. Agreement with the transistors
=================================

The model bench also runs the access bench's deck on the whole macro with
the extracted array, at the trimmed code and the code below, and compares
each segment. The table below gives the run of `signoff sim signoff/resumeram.toml
model --corner tt` on the release's netlists. Each error is a share of the
transistors' access time, against the split of the 15 % given to the model
(decode 4, bitline 6, trim step 3, latch and Q 2).

.. include:: model_agreement.inc

4. Trim search
==============

`make trim` and the trim bench run March C- on the model at codes 0 to 7 for
the die drawn with seed 1 and take the smallest passing code plus one guard
step, at most 7. The record and its transistor checks are in the Production
trim record. At every corner of the release every code passes on the model.
The latches close 1.1 (ff) to 4.3 ns (ss) after the replica's trip, SAE's
delay and width together, and 1.0 to 4.2 ns after a nominal cell's trip,
while a cell 4.4 sigma weak in current with a 4.4 sigma sense offset trips
only 0.05 to 0.15 ns after a nominal one. The search therefore picks code 1
everywhere and no code can be shown to fail (Read trim table, section 4).
