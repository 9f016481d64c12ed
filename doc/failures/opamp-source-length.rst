Longer output sources left the common mode 96 mV low
====================================================

To raise the second stage's common-mode gain, the output current sources went from W = 4 um,
L = 3 um to W = 8 um, L = 6 um (the same W/L, less output conductance). The step testbench then
read the output common mode 73 to 170 mV low at every corner.

A longer pfet_01v8_lvt carries less current at the same gate voltage (reverse short-channel
effect), about 1.76 times less here. The sources are balanced against the second stage with
``cmfb`` near ``pbias``, so ``cmfb`` had to fall 19 mV, which the VG-CMFB loop can only get by
lowering the virtual ground: it ended reset at 174 mV instead of 200 mV.

The sources were returned to W = 4 um, L = 3 um. The cascodes on their own nfet diode already give
42 dB or more of common-mode gain at every corner, the skew corners included.

Seen in ``signoff sim signoff/stage.toml step --schematic`` with a scratch copy that saves the
virtual grounds, ``cmfb`` and ``pbias``.
