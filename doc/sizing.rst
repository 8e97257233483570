.. ===========================================================================
.. sizing.rst : inversion-coefficient sizing of the read stack and headers
.. ===========================================================================

=============================================
Sizing by inversion coefficient
=============================================

1. Method
=========

At 1.1 V and 0 C on the slow corner the read stack and the header pfets work
near threshold, so their widths are set by inversion coefficient (IC) rather
than by overdrive. The rule is equation 10 of the reference paper on design
rules for subthreshold MOS Gilbert-cell decoders (Section III.C)::

    W/L = IDSMAX / (2 IC n u0Cox phiT^2),   n = 1 + m0

with the specific current of its equation 4, IS = 2 n u0Cox (W/L) phiT^2, and
IC = IDS / IS (equation 5). The paper fixes VSB = 0 so that n = 1 + m0
(equation 8) and the DIBL shift is a plain -gamma VDS (equation 9). In the read
stack only the lower device has VSB = 0; the upper device is characterised with
its source raised and keeps its own n.

2. Characterisation
===================

``make char CORNER=<corner>`` (``mk/char.mk``) runs ``char/read_stack.sp`` and
``char/pfet_header.sp`` on the kit's models at the corner's temperature and
VDD (ss 0 C 1.1 V, tt 27 C 1.2 V, ff and sf 70 C 1.3 V, fs 0 C 1.1 V). Each
device is swept in ID against VGS at VDS = 50 mV and VDS = VDD (VRET for the
VRET header). ``resumeram/char.py`` reads ``build/char/<corner>/*.txt`` and
extracts:

- the subthreshold slope S, the steepest dVGS/dlog10(ID) of the saturated curve,
  and n = S / (phiT ln 10), m0 = n - 1;
- DIBL, the VGS shift between the two curves at the current of that steepest
  point, in mV/V, positive when a higher VDS lowers the barrier; the low-VDS
  curve is first divided by 1 - exp(-VDS/phiT) so that only the barrier shift
  is counted;
- IS and VT0 from a least-squares fit of the charge-based saturated current
  IS ln^2(1 + exp((VGS - VT0) / (2 n_fit phiT))) over the top four decades of
  the sweep, and u0Cox = IS / (2 n (W/L) phiT^2) per equation 4.

Operating points can be cross-checked from a DC sweep in an ngspice control
block, as shown in "Designing in the Subthreshold Region with NGSPICE".

The kit's pfet_01v8 has a second, shallower subthreshold region above about
10 nA per um: the steepest slope gives n near 1.4, but between 10 nA/um and
moderate inversion the fitted n is near 2.4. Its u0Cox is therefore a fitting
figure that makes equation 10 reproduce the simulated current, not a hole
mobility.

The table below is the slow corner, from ``make char CORNER=ss`` (the replica
stack row is two read devices in series, L counted as twice the device L).

============== ====== ===== ===== ======== ===== ========= ===== ======== ========
Device         W um   L um  VSB V S mV/dec m0    DIBL mV/V VT0 V IS nA/sq IC @ VDD
============== ====== ===== ===== ======== ===== ========= ===== ======== ========
read_lower       0.84  0.30  0.00     79.2 0.460      18.5 0.682    557.2     31.9
read_upper       0.84  0.30  0.10     77.9 0.437      18.9 0.707    557.8     28.8
replica_stack    0.84  0.60  0.00     79.2 0.460      18.5 0.634    402.3     41.9
header_vdd     128.00  0.18  0.00     74.0 0.366      33.8 1.029   1488.8      1.0
header_vret      7.60  0.18  0.00     76.9 0.419      36.3 1.040   1536.5      0.9
pfet_lmin       10.00  0.15  0.00     83.2 0.534      90.6 0.916    973.3      2.7
============== ====== ===== ===== ======== ===== ========= ===== ======== ========

3. Choice of L
==============

The lengths follow from the measured DIBL and slope:

- Header pfets, L 0.18. At minimum length 0.15 the pfet's DIBL is 91 mV/V at
  ss and 195 mV/V at ff 70 C, with a slope of 172 mV/dec there; at 0.18 they
  fall to 34 and 67 mV/V and 98 mV/dec. A 10 um pfet at ff 70 C with 0.6 V
  across it leaks 7.8 nA at L 0.15 and 0.07 nA at L 0.18, while its ss on
  current drops only from 33 to 24 uA. L 0.18 keeps the 128 um VDD header well
  inside its 20 nA off-leakage share; longer L buys no more leakage and costs
  width.
- Read stack, L 0.30. At 0.30 um the read device's DIBL is 18.5 mV/V and its
  slope 79 mV/dec at ss, so the stack current barely depends on the RBL level
  above the trip point. A shorter device would need less width but would put
  the gate area, and so the read-current sigma, back in the steep mismatch
  range below 1.0/0.15.

4. Targets and sizes
====================

The targets are:

- Read stack, 22 uA per stack at ss 1.1 V 0 C with both gates at VDD. The
  data bitline holds about 32 fC above the trip point at ss (the rbl_sense
  block bench), and it must reach the trip in 1.9 ns, the 2.5 ns budget less
  the RWL rise, for a cell 3 sigma (about 24 %) weak. IC is that of the stack,
  the replica-stack current per square at VGS = VDD over each device's IS.
  The replica uses the same device.
- VDD header, 300 uA at a 50 mV drop at ss 1.1 V 0 C: 16 read stacks (about
  100 uA) and 16 cells writing against their pull-ups (about 160 uA). IC is
  read from the 50 mV curve at VSG = VDD.
- VRET header, 300 nA at a drop below phiT/4. In weak inversion the triode
  current at VDS = phiT/4 is (1 - exp(-1/4)) of the saturated current, so
  IDSMAX = 1.36 uA saturated at VSG = VRET = 0.7 V. It is sized at sf 70 C,
  where the slow pfet gives the weakest hot gate drive, and checked at ff.

The sizing table below is printed by ``python3 -m resumeram.sizing`` after
``make sizing`` (``make char`` at ss, ff and sf).

=========== ====== ========= ====== ===== ======= ====== =====
Device      Corner IDSMAX uA IC     n     W/L     W um   L um
=========== ====== ========= ====== ===== ======= ====== =====
read_lower  ss        22.000 15.14  1.460   2.608   0.79  0.30
read_upper  ss        22.000 15.12  1.437   2.608   0.79  0.30
replica     ss        22.000 15.14  1.460   2.608   0.79  0.30
header_vdd  ss       300.000  0.285 1.366 707.6   127.37  0.18
header_vret sf         1.356  0.057 1.403  42.16    7.59  0.18
=========== ====== ========= ====== ===== ======= ====== =====

The bitcell draws both read devices at 0.79/0.30, the replica column uses the
same cell, and the header schematic draws the VDD header at 128 um (16
fingers) and the VRET header at 7.6 um (2 fingers), both at L 0.18. The read
stack was characterised at 0.84/0.30, where the two-device stack carries
23.6 uA at ss.

5. Checks
=========

``tests/test_char.py`` runs the extraction on synthetic exponential and
charge-based sweeps of known slope, DIBL and IS, and on missing, empty,
truncated and garbled files. ``tests/test_sizing.py`` checks equation 10
against a hand-computed case. The header bench ``benches/blocks/header.sp``
measures the drop and leakage that the header sizes were chosen for.
