nfet plate switches do not pass vcm at the slow corners
=======================================================

Once the C4 plate took its reset level from ``vcm`` (0.6 V), the output common mode read -59 mV
at ss_cold, -36 mV at ss_hot and -52 mV at fs_hot, against +22 mV at tt and ff_cold. The corners
with slow nfets were the low ones.

The plate's path to its reference was two minimum nfet_01v8_lvt devices in series (``ph1`` and
``precharge_b``). With 1.1 V on the gates and 0.6 V on the source, they have about 0.5 V of gate
drive less a threshold raised by body effect, so at ss_cold the plate was still short of ``vcm``
when reset ended and C4 delivered less charge than it should.

Each of the two devices now has a pfet_01v8_lvt (W = 1 um, L = 0.35 um) beside it, on ``ph1b``
and ``precharge``. The spread over all nine corners, the skew corners included, fell from 88 mV to
21 mV on the schematic.

Seen in ``signoff sim signoff/stage.toml step --schematic`` and ``signoff sim
signoff/crossed.toml step --schematic`` at seven corners, before and after.
