Reset capacitors on the first-stage outputs slow the common-mode loop
=====================================================================

Second attempt at the noise row. The opamp went to eight tail units (8 uA), a pair of sixteen
devices at the replica's current density, loads of 64 um, a 25 um Miller capacitor and three
30 um reset capacitors a side, switched in from the first-stage outputs so that the nulling
resistor no longer widens the reset-phase noise band. The estimate read 208.3 uV at ss_hot
(141.5 uV reset, 152.8 uV amplify) with phase margins of 75 degrees in amplify and 51 in reset.

The output common mode then ended amplify 37 mV low at ss_cold and 12 mV high at ff_cold. In
reset the reset capacitors hang 5.4 pF a side on the outputs in common mode, because the
first-stage common mode is held by the loads. The common-mode loop in reset fell to 144 kHz at
ss_cold, the outputs were still coming down when reset ended, and the virtual grounds were
sampled 16 mV above ``vg_ref``. The sampling network turns that into four times as much output
error (vocm = 5 vg(amplify) - 4 vg(reset) + 0.45 V). A holding capacitor seven times larger
raised the loop only to 184 kHz, so the loop is limited by the load on the outputs, not by the
divider onto ``cmfb``.

The opamp keeps the eight-unit tail, the sixteen-device pair, the wider loads and the larger
Miller capacitor, and has one reset capacitor a side again, on the Miller node, which is the
third attempt.

Seen in scratch copies of the step bench at ss_cold that save ``vgp``, ``vgn``, ``tail``,
``cmfb``, ``pbias``, ``vg_ref`` and ``tail_ref``, and in scratch stability runs.
