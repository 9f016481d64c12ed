NOR pull-up stretches one gap at ss_cold
========================================

The first cut built each phase from a NOR2 of the clock and the other phase, with the NOR driving the RC directly. At ss_cold the series hvt PMOS pull-up of nor2_1 is so weak that the ``ph1`` NOR, which also drives the small RC of the early phase and the ``ph1e`` gate, took 27 ns to rise. The gap from ``ph2`` falling to ``ph1`` rising grew to 90 ns against 67 ns for the other edge, close to the 0.1 us limit.

Each phase now starts from an and2_1 of the inverted clock and the other phase's complement, which is the same function with a single PMOS at the output. Both gaps at ss_cold are now 50 to 58 ns.

Seen in ``signoff sim signoff/stage.toml blk_clockgen --corner ss_cold`` (``gap_ph_fall`` = 89.8 ns with the NOR cut).
