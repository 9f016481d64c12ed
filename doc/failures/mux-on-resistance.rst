Output channel on-resistance at ss_cold
=======================================

The leakage limit at ff_hot forces the PMOS of each output channel to be narrow and long (W = 0.42 um, L = 4 um, about 0.11 nA at VSG = 0). With an lvt NMOS of W = 8 um, L = 0.5 um beside it, the channel has 18.6 kohm at 0.6 V at tt and 4 kohm at ff, but 587 kohm at ss_cold and 135 kohm at ss_hot, where both devices are below threshold at 0.6 V on a 1.1 V supply. A PMOS much wider would bring the worst leakage at ``atest`` (0.51 nA at ff_hot) over 1 nA.

This was left at first, because a DC reading through 587 kohm still works into a high-impedance tester. The readout of ``outp`` near 0.84 V, where the PMOS carries the reading alone, later made us change the PMOS to W = 3.6 um, L = 12 um (``mux-readout-high-level.rst``).

Seen in ``signoff sim signoff/stage.toml blk_mux`` at ss_cold (``r_on_kohm`` = 587) and ff_hot (``i_leak_na`` = 0.51).
