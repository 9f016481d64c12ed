Runt amplify phase at the start of a held reset
===============================================

The first sequencer raised every output on the rising edge of ``clk``. The clock generator
forms amplify as (``clk`` or ``hold_amplify``) and not ``hold_reset``, so a ``hold_reset``
that rises a clock-to-output delay after ``clk`` lets amplify begin and stop again within a
few hundred picoseconds. The stage would take a sample and start an amplify phase that never
settles, at the start of every held reset.

``hold_reset`` is now a register clocked on the falling edge. It rises half a period after its
slot starts, while ``clk`` is low and the stage is in reset anyway, and falls when
``hold_amplify`` is already high, so each held reset ends with one clean start of amplify.

Seen in the sequencer testbench around the model (``benches/logic.py``), which checks that no
phase is shorter than half a period: "amplify phase of 0.000 us" at 62.5 us and 332.5 us.
