.. ===========================================================================
.. block_crossings.rst : block benches at the corner crossings
.. ===========================================================================

==================================
Block benches at the crossings
==================================

1. Runs
=======

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow: slow and cold (ss, 1.1 V, 0 C), fast and
hot at low supply (ff, 1.1 V, 70 C), and the skewed corners at both ends of
the temperature range (sf at 1.3 V and fs at 1.1 V, each at 0 and 70 C). The
tables below were written by `make crossings` from one `signoff sim` run of
each bench and crossing, on the schematic blocks with the extracted bitcell,
and a figure of none means the bench printed no such figure there. The
shared register has no table of its own, because its bench has only a
mismatch row and so no nominal run at a crossing; it runs at each crossing
inside the decoder, timer and write driver benches.

2. Results
==========

.. include:: block_crossings.inc
