Gate delays spread too far for the non-overlap window
=====================================================

The non-overlap gap must be at least 10 ns at ff_cold and at most 0.1 us at ss_cold. The delay cells of sky130_fd_sc_hd slow down by a factor of 9 to 11 between ff at 1.3 V, 0 C and ss at 1.1 V, 0 C (clkdlybuf4s50_1 from 0.81 ns to 8.4 ns, dlymetal6s6s_1 from 0.44 ns to 4.0 ns), because their hvt PMOS devices sit close to threshold at 1.1 V. A chain long enough for 10 ns at ff_cold lands at 0.1 us or more at ss_cold. The dlygate4sd3_1 cell does not simulate at ss at all, since its L = 0.5 um pfet_01v8_hvt falls into a model bin that ngspice rejects (negative Pclm).

The gap is now set by an RC of res_high_po_0p35 (280 um) and a 5 x 5 um MIM capacitor in each phase path, which moves by much less over the corners. The gap is 15.6 ns at ff_cold and 50 to 58 ns at ss_cold.

Seen in a scratch delay run of single cells at ff (1.3 V, 0 C) and ss (1.1 V, 0 C).
