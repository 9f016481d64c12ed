Half-period port budgets into a falling-edge register
=====================================================

Once ``hold_reset`` moved to a falling-edge register, the routed sequencer missed setup by
3.94 ns at ss_n40C_1v28 and 0.59 ns at ff_n40C_1v95. The constraints gave every input and
output half a period. ``rst_n`` arrives half a period after the rising edge and must release
the falling-edge register before that same falling edge (a recovery check), and
``hold_reset``, launched at the falling edge, had only the time up to its own launch to leave.

The inputs now get a quarter period and ``hold_reset`` the quarter period before the next
rising edge. Setup slack is 1242 ns at the slow corner and hold slack 0.15 ns at the fast one.

Seen in ``signoff sim signoff/stage.toml flow`` (``setup_slack_ns`` = -3.94, path from
``rst_n`` to the recovery check of ``hold_reset``'s register).
