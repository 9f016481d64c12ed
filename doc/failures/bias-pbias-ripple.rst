Phase changes kick pbias by 4% at ff_hot
========================================

In the first full sign-off run the startup row read 52.5 us at ff_hot against 20 us, while
the other corners read 1.7 to 6 us. The bias had started within a few microseconds, but
``pbias`` never stayed within 1% of its final source-gate voltage. Every phase change swings
the drains of the 18 current sources on ``pbias`` (opamp tail, output sources, replica tail),
and their gate-drain capacitance kicked the high-impedance diode node by about 20 mV peak to
peak at ff_hot, 4% of its 0.46 V source-gate voltage. The same kick modulates every bias
current in the stage.

A 2 pF cap_mim_m3_1 from ``pbias`` to ``vdd`` in the bias cell now holds the node. The start-up
is unaffected: the startup testbench reads 0.34 us at tt and 3.1 us at ff_hot, and the bias
block testbench 0.41 us at ss_cold.
