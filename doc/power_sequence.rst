.. ===========================================================================
.. power_sequence.rst : power-up and power-down in the stated supply order
.. ===========================================================================

==============================
Power-up and power-down
==============================

1. Run
======

The power bench (benches/power.sp) starts the whole macro, extracted core,
from 0 V on every node. VDD and VDDM rise in 20 ns from 10 ns, VRET 100 ns
later, and at power-down VRET falls first at 300 ns and VDD and VDDM at
400 ns. Every input is held low through a kit buffer on the bench supply, so
the macro powers up in active mode with SLEEP low. It was run once at each
corner below with `signoff sim signoff/resumeram.toml power --corner ss,ff`,
outside CI, on the netlists of this release.

2. Results
==========

The table gives the VRET current once settled (250 to 295 ns) and the largest
forward bias of a junction at VDDA over the whole run: the VDD header's drain
into its well on VDDM, and the VRET header's source on VRET into its well on
VDDA.

=========== ================ ===================== ======================
Corner      I(VRET) settled  VDD header drain bias VRET header source bias
=========== ================ ===================== ======================
ff, 70 C    -0.075 nA        222 mV                0 mV
ss, 0 C     0.005 nA         430 mV                0 mV
=========== ================ ===================== ======================

Both forward biases occur at power-down, when VDD and VDDM fall while VDDA
still holds its charge, and both stay under half a volt.
The VRET header's junction is never forward-biased in the stated order.
