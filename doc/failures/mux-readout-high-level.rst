Slow readout of outp near 0.84 V at ss_cold
===========================================

The test-mode testbench read ``outp`` at 0.836 V in the held amplify of the gain readout,
and ``atest`` was still 52.6 mV low at the end of its 30 us window at ss_cold and 1.1 V. At
that level the channel's lvt NMOS has about 0.26 V of gate drive, below its threshold, and
the PMOS of W = 0.42 um, L = 4 um carried the reading alone: the pad settled with a time
constant of about 22 us, so 1 mV would have taken some 150 us.

The output channels' PMOS are now W = 1.2 um, L = 4 um. A scratch run of the mux alone
(5 pF pad from 0.6 V, ``outp`` at 0.84 V, ss_cold) settles to 1 mV in 21 us against 30 us in
the window, and the worst leakage at ff_hot and 70 C rises from 0.51 to 0.70 nA, under the
1 nA limit. We widened the channel rather than lengthen the readout, since a readout long
enough for the old channel would have made the production test four times longer.

Seen in ``signoff sim signoff/stage.toml testmode --corner ss_cold`` (``read_gain_outp`` =
-52.6 mV).
