Leak testbench reads integration ringing as leakage
===================================================

The leak testbench drives every mux terminal straight from a PWL source and reads the current 10 ns before the end of each 1 us state. With the default trapezoidal integration, the current into the junction and overlap capacitance of a driven terminal does not die away after an edge. It flips sign on every time step and decays by only about 15% in 1 us, so at the end of the state it is still close to the edge current (the terminal capacitance times 1.2 V in 10 ns). On ``outn``, where the lvt output NMOS of W = 8 um sits, this reads as 2.1 nA.

The mux itself leaks far less. The same deck with Gear integration gives 0.17 nA at tt, 0.08 nA at ss_hot and 0.50 nA at ff_hot, all at 70 C, and 2 to 4 pA into ``vgp`` and ``vgn``. The mux block testbench, which averages each state over 0.5 us, agrees within 1%. The fix belongs in the testbench (``option method=gear`` ahead of ``tran``). Shrinking the switches to cut their capacitance would only trade on-resistance for a numerical figure.

Seen in ``signoff sim signoff/stage.toml leak --corner tt --at temp=70`` (``i_leak_na`` = 3.91, with ``i(voutn)`` alternating in sign between time points from 1.2 us to 2 us), against 0.17 nA for the same run with Gear integration.
