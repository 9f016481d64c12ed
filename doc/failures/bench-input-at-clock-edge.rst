Step input changed at the clock edge leaked into the sample
===========================================================

The first step and function testbenches changed the input at the rising edge of ``clk``,
at the start of amplify. The stage samples when ``ph1e`` falls, which comes a gate and RC
delay after that edge (about 10 ns at tt and close to 90 ns at ss_cold). Part of the new
input reached ``x`` through the divider before the sampling instant, so the sampled value
was neither the old nor the new level. The step testbench read a gain error of -0.44% at
tt, -1.77% at ss_cold and -0.71% at ss_hot, while a period in which the input did not
change read -0.09% at ss_cold.

The inputs now change at the falling edge of ``clk``, at the start of reset, so they are
steady for the whole reset phase and the sample. The step testbench then reads -0.07% at
tt and -0.09% at ss_cold (``signoff sim signoff/stage.toml step``).
