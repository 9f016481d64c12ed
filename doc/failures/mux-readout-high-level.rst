Slow readout of outp near 0.84 V at ss_cold
===========================================

The test-mode testbench read ``outp`` at 0.836 V in the held amplify of the gain readout,
and ``atest`` was still 52.6 mV low at the end of its 30 us window at ss_cold and 1.1 V. At
that level the channel's lvt NMOS has about 0.26 V of gate drive, below its threshold, and
the PMOS of W = 0.42 um, L = 4 um carried the reading alone: the pad settled with a time
constant of about 22 us, so 1 mV would have taken some 150 us.

We widened the channel rather than lengthen the readout, since a readout long enough for the
old channel would have made the production test four times longer. A first try at
W = 1.2 um, L = 4 um settled in 21 us, but raised the worst leakage to 0.70 nA at ff_hot and
1.57 nA at the crossed corner fs_hot at 1.3 V. The output channels' PMOS are now W = 3.6 um,
L = 12 um. The long channel leaks less for its W/L, so a scratch run of the mux alone (5 pF
pad from 0.6 V, ``outp`` at 0.84 V, ss_cold) settles to 1 mV in 24 us against 30 us in the
window, and the worst leakage is 0.46 nA at ff_hot (0.51 nA before) and 0.72 nA at fs_hot
and 1.3 V (0.80 nA before).

Seen in ``signoff sim signoff/stage.toml testmode --corner ss_cold`` (``read_gain_outp`` =
-52.6 mV).
