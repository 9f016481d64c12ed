Halved sense resistors cost the core's gain at ss_hot
=====================================================

The common-mode sense resistors went from 1500 um to 750 um to speed the first stage's
common mode. The first extraction of the redrawn core then read 73.6 dB of open-loop gain at
ss_hot in ``signoff/core.toml`` (row core_dc_gain, at least 74 dB), because each resistor
loads its first-stage output differentially. With 1050 um (1 Mohm) the row reads 74.3 dB. The
shorter resistors had not visibly sped up the output common mode in the step testbench.

The layout's sense block holds both resistors, each half of its segments, so the segment
length is L / 15 (70 um for 1050 um). A first redraw used L / 30 and LVS reported 525 um
against 1050 um.

Seen in ``signoff run signoff/core.toml``.
