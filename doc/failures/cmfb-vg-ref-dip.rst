C4 plate collapsed vg_ref at every reset
========================================

With the virtual ground raised to ``vcm / 3`` and C3 doubled, C4 was 26 units of 4 um with its
plate switched between ``vg_ref`` and ``vss``. The step testbench read the output common mode still
rising at the end of amplify (about 4 mV in the last 0.2 us at ss_hot), and the spread from tt to
ss_hot was 40 mV.

Saving ``vg_ref`` showed the cause. When reset starts, the plate comes back from ``vss`` and shares
its charge with ``vg_ref``, which has only the ladder behind it (about 420 kohm at the tap). The
node fell to 10 to 30 mV and was back to only 195 mV (tt) and 189 mV (ss_hot, high resistors) when
reset ended. The replica's gates sit on the same node, so the common-mode loop chased a reference
that moved every period, and the error depended on the resistor corner.

The plate now takes its reset level from ``vcm``, which the converter drives through 1 kohm, and
C4 is a third of its earlier size (C4 vcm = 2 C3 (0.6 V - vg)). ``vg_ref`` feeds only the replica
gates. The output common mode then settles within amplify (flat over the last 0.5 us) and the
differential settling at ss_cold fell from 1.58 us to 1.24 us.

Seen in scratch copies of the step testbench on the schematic that save ``vg_ref``, the virtual
grounds, ``cmfb`` and ``tail`` (``signoff sim signoff/stage.toml step --schematic``).
