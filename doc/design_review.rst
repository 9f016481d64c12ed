Design review
=============

The plan was reviewed twice before and during the first circuit. The first review worked
concrete cases through the plan by hand and led to its second revision. The second review
read the revised plan and the specification. Each finding below has the case that breaks
the design, its severity, what was done, and the testbench and figure that cover it. The
figures named here are printed by ``signoff run signoff/stage.toml``; their values from
the latest run are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - From reset (0.15 V) to amplify (0.6 V) ``cmfb`` must step by 0.45 V/A2cm, and the
       proportional CM loop turns that into about four times as much output error:
       40 to 52 mV at A2cm = 45.
     - misses output_cm
     - Second stage cascoded (an lvt cascode biased from ``tail``), which gives A2cm of
       40 to 44 dB at every corner; C4 at about 7.2 C3 so the O-CMEC branch supplies the
       nominal step of ``cmfb``.
     - step ``vocm_err_mv`` at every corner and over mismatch; stability ``cm_gain_db``
   * - DR-2
     - With the pair's n-well on its source, pair and load in weak inversion leave the
       pair 0.05 V of VSD at ff_hot, and the gain falls to 43 dB.
     - misses gain_error, settling
     - Pair and replica n-wells on ``vdd``, so body effect lifts the tail to 0.55 to
       0.85 V.
     - stability ``pair_vsd_mv`` and ``dc_gain_db`` at every corner
   * - DR-3
     - The settling budget used typical values and left out the Miller capacitor; redone
       at ss_cold it came to 2.28 us.
     - degrades settling
     - Output branches at 6 uA each; budget redone at ss_cold.
     - step ``t_settle_us`` at ss_cold and ss_hot
   * - DR-4
     - In reset the Miller zero and the amplify compensation leave about 20 degrees of
       phase margin with 5.8 pF per output.
     - misses phase_margin_reset
     - Nulling resistors and extra Miller capacitance switched in during reset.
     - stability ``pm_reset_deg`` at every corner; noise ``vn_reset_uv``
   * - DR-5
     - In reset ``x`` recovers through 193 kOhm into 1.74 pF, leaving 0.08% of the same
       sign as the finite-gain error; at L = 1 um the finite gain alone is 0.57%.
     - misses gain_error at ss_hot
     - 10 kOhm divider units; the cascoded second stage and wider loads bring the
       open-loop gain to 74 dB or more at every corner.
     - step ``gain_error_pct`` at every corner
   * - DR-6
     - The divider ratio moves the output common mode by -2.4 V per unit of r; the source
       and S1 resistance and narrow resistor units each move it by several mV.
     - degrades output_cm
     - r counts the 1 kOhm source and S1; S1 is 111 Ohm at tt and 135 Ohm at ss_cold;
       units 0.69 um wide.
     - step ``vocm_err_mv`` at every corner and over mismatch
   * - DR-7
     - With C1 = C2 only the input at the end of reset counts, where an lvt transmission
       gate of W/L 10 leaves half the difference; raised with ``hold_amplify`` the short
       comes too late.
     - blocks the test sequence
     - ``short_inputs`` rises with the held reset, 16 periods before the held amplify of the
       offset readout takes its sample; the divider's gate leaves 2.9% of the difference
       at ss_cold.
     - test-mode testbench at ss_cold, row test_short_inputs; the sequencer testbench checks
       the order (``benches/logic.py``) and the logic fault breaks it
   * - DR-8
     - After power-up the CMFB holding capacitor starts at 0 V and the loop takes 32 to
       70 us to converge, with the outputs clipped.
     - degrades function after power-up
     - Precharge of the CMFB capacitors at power-up; the function staircase starts once
       the stage is ready.
     - startup ``t_ready_us`` at every corner; function from power-up
   * - DR-9
     - A pfet lvt on the ``atest`` side of a T-switch sits near VSG = 0 when ``atest`` is
       near ``vdd`` and leaks 1 to 2 nA for four channels at ff_hot.
     - misses mux_leakage
     - Every terminal counted, NMOS-only or narrow series device on the ``atest`` side.
     - leak ``i_leak_na`` at tt, ss_hot and ff_hot, 70 C

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Gain error and settling are held after extraction, but each drawn cell would get a
       row on its own. A layout that adds 4 fF between ``outp`` and ``vgp`` grows Cf from
       750 to 754 fF and costs 0.53% of gain, which no row would see.
     - misses gain_error after layout
     - The core (opamp, sampler, cmfb) is drawn as one cell, and every stage row, step
       included, runs with its extracted netlist inside the stage (DR-12).
     - step ``gain_error_pct`` and ``t_settle_us`` on the extracted core at every corner
   * - R2-2
     - Settling was measured against the output at the end of amplify, 0.3 us after the
       limit. A tail with a 1 us time constant and 1.9 mV left at 2.2 us reads as settled
       at 2.2 us while it settles at about 3.5 us.
     - hides a settling miss
     - The step testbench stretches two amplify phases to 10 us and measures settling
       against the output at their end. The measurement has a test with exactly this
       tail.
     - step ``t_settle_us``; ``tests/test_step.py``
   * - R2-3
     - Precharge during ``hold_reset`` fixes ``cmfb`` and stops the only output common-mode
       loop; a 1% current mismatch then moves the outputs and virtual grounds by about
       67 mV in the state the tester reads.
     - fails production test
     - Precharge only at power-up, from its own pin; the CMFB refresh runs on free-running
       phases during a held reset. The first long-hold run still read 11 to 15 mV, because
       the second stage balanced away from ``pbias`` at the 0.15 V reset level; the second
       stage, the CM sense resistors and the replica were resized for it.
     - hold ``hold_vg_error_mv`` (row hold_reset_vg) at every corner
   * - R2-4
     - Reading ``vgp`` through the mux in held amplify dumps the pad's charge onto Cf,
       clips the output and loses the sample.
     - fails production test
     - The mux closes a virtual-ground channel only while ``ph1e`` is high.
     - muxread ``vod_shift_mv`` (row mux_amplify_vg_read) and hold
       ``hold_atest_error_mv`` (row hold_reset_readout) at every corner

After the first circuit
-----------------------

The first circuit's netlists, testbenches and sign-off figures were read against the plan,
and a second review read the revised plan. These findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The noise estimate took the reset-phase noise as a voltage on the virtual grounds
       and added kT/C on top; the weak-inversion loads double the pair's noise. The first
       circuit read 386.5 uV at ss_hot.
     - misses noise
     - Estimate on the charge frozen on the virtual grounds; opamp redesigned for noise
       (tail of eight units, sixteen-device pair, larger Miller capacitor, 23.5 um sampling
       units). 212.3 uV at ss_hot on the schematic, 212.5 uV on the extracted core, after
       three recorded attempts; the row
       stays open with its analysis.
     - noise ``vn_input_uv`` at ss_hot; ``tests/test_noise.py``
   * - DR-11
     - At ss_cold the virtual grounds ended every reset 6.4 to 6.5 mV from ``vg_ref``, so the
       startup testbench never saw the stage ready.
     - degrades start-up
     - Cause found: a static 4.4 mV from the tail units' 0.28 V of VSD at 1.1 V and 0 C
       (the sources carry 2.5% more relative to tt) plus the reset-phase CM settling
       residue. With the O-CMEC ratio reset for the output common mode the clocked residue
       is gone; on the extracted core the held error is 4.0 mV at ss_cold and 4.6 mV at ff_hot.
     - startup ``t_ready_us`` and hold ``hold_vg_error_mv`` at every corner
   * - DR-12
     - Estimated wire loads stood in for the core's wiring; 4 fF between an output and its
       virtual ground moves the gain by 0.5%.
     - misses gain_error after extraction
     - Opamp, sampler and CMFB drawn as one cell ``core``; every stage row runs on its
       extracted netlist. Extra coupling from a virtual ground to its output: 0.6 fF.
     - every stage row on the extracted core; ``signoff/core.toml``
   * - DR-13
     - The mux's output channel is about 590 kOhm at ss_cold, too slow for a readout near
       0.86 V.
     - degrades the production test
     - The test-mode testbench read ``outp`` at 0.836 V still 52.6 mV low after the 30 us
       window. The output channels' PMOS went from W/L = 0.42/4 to 3.6/12 um (leakage
       0.46 nA at ff_hot); the window stays six periods.
     - test-mode testbench at ss_cold, row test_readout; mux_leakage
   * - DR-14
     - The revised estimate still counted the sampling noise twice.
     - misses noise
     - One route: every device in the reset integral, no kT/C added, passive share
       printed from the per-device sum (85 uV at ss_hot against 97 uV by hand).
     - noise ``vn_passive_uv``; known-answer test of a switch into a capacitor
   * - DR-15
     - Loads moved to strong inversion would leave the pair no VSD at ff_hot.
     - bounds the noise levers
     - Loads kept in weak inversion (W = 64 um for 4 uA); pair VSD at least 229 mV at
       the sign-off corners. At the crossed corner fs_hot it is 109 mV (open row of
       ``signoff/crossed.toml``).
     - stability ``pair_vsd_mv`` and ``dc_gain_db`` at every corner
   * - DR-16
     - With opamp, sampler and CMFB in one cell the loop-gain probe had no place.
     - phase margin rows cannot run on the extracted core
     - Each output drawn as two nets with a pin each (``oap``/``outp``, ``oan``/``outn``),
       joined in ``stage`` and through the probe; ``tail`` and ``cmfb`` are pins; the
       first-stage outputs and C2 bottom plates are labelled.
     - stability on the extracted core at every corner
   * - DR-17
     - Gain error read at the input pins during amplify is 0.62% off, because S1 loads the
       pins through the source.
     - misreads gain_error
     - The step script reads the pins at the end of reset. A test with pins that sag by
       0.6% in amplify shows the figure unmoved.
     - ``tests/test_step.py``
   * - DR-18
     - Two periods of precharge end as the bias arrives at ss_cold.
     - degrades function after power-up
     - The sequencer holds precharge for six whole periods after the first clock edge
       (37.5 us from the start of the ramp in the testbenches); function and startup run its
       gate netlist, co-simulated, at every corner.
     - function and startup at every corner (``t_precharge_us``, ``t_ready_us``); the
       sequencer testbench checks the six periods
