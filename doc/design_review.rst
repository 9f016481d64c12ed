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

Fourth revision: the operating point at 1.1 V
---------------------------------------------

The built design was read again as at a tapeout review (DR-19 to DR-25), the plan's answer
was reviewed (DR-26 to DR-30), and a schematic trial disproved its noise lever (DR-31). The
fix column says what the stage now has; the figures are from ``signoff run
signoff/stage.toml`` and ``signoff run signoff/crossed.toml`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-19
     - The output common-mode rows saw full-scale steps only. At ss_hot zero input read
       -22.3 mV and the mismatch samples reached -57.3 mV (mean and three sigma).
     - hides a miss of output_cm under mismatch
     - The step testbench has periods at zero and a tenth of full scale and reads the common
       mode in every normal period; output_cm_mismatch runs at tt and ss_hot. The C4 plate
       takes its reset level from ``vcm`` through transmission gates, and the replica is
       doubled. output_cm is met (25.8 mV worst); output_cm_mismatch is open at 31.9 mV (tt, ss_hot
       -30.0 mV just inside) after three recorded attempts.
     - step ``vocm_err_mv`` and ``vocm_small_mv`` at every corner and over mismatch;
       ``tests/test_step.py`` (worst in a small-signal period)
   * - DR-20
     - Supply current was held at the typical model only: 9 of 20 mismatch samples above
       24 uA, 27.4 uA on the fast process at 1.2 V.
     - misses supply_current on real parts
     - Bias core at four times its area and half a unit a branch, unit at 0.86 uA: 19.9 uA at
       tt, 21.9 uA mean and three sigma, 23.07 uA on the fast process. Settling under mismatch
       at ss_cold is a row of its own, open at 2.46 us.
     - step ``idd_ua`` (supply_current, supply_current_mismatch, supply_current_process);
       step ``t_settle_us`` over ten samples at ss_cold (settling_mismatch)
   * - DR-21
     - At fs_hot the cascode gates on ``tail`` left the lower device 68 mV: A2cm 26 dB, gain
       56.5 dB, core gain error -1.09%.
     - misses gain_error at a skew corner
     - Cascode gates on ``ncasc``, a diode of their own. A2cm is 42.0 dB or more at every
       crossed corner (row opamp_cm_gain_crossed met); the opamp reads 67.6 dB at fs_hot and
       the stage's gain error there is -0.21%.
     - ``signoff/crossed.toml``: blk_opamp rows and the step testbench's skew rows at sf_cold,
       sf_hot, fs_cold and fs_hot
   * - DR-22
     - The noise record named only more first-stage current as a lever.
     - the row stood open on a reason that was not true
     - Miller capacitors of 31.5 um and reset capacitors of 40 um (current sources beside the
       loads were dropped, DR-31). The estimate reads 190.5 uV at ss_hot, met.
     - noise ``vn_input_uv`` with its parts by device group (``reset_*_uv``,
       ``amplify_*_uv``); ``tests/test_noise.py``
   * - DR-23
     - ``make -j 4 typical`` read the flow rows as not measured, because make's jobserver
       flags reached the stock flow.
     - breaks the main job for a new user
     - ``flow/run.sh`` clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow.
     - ``make -j 4 typical`` from a fresh clone
   * - DR-24
     - The model holds one common mode, so each output misses the transistors by up to
       13.9 mV at ss_hot.
     - degrades the model's use for the common-mode range
     - Later work: the model will take the common mode's signal dependence from the same
       corner runs and be held to 2 mV output by output.
     - none yet; the model bench prints ``single_ended_error_mv``
   * - DR-25
     - Only the core is drawn, so every stage row is labelled "met on the schematic".
     - the binding rows are not judged after extraction
     - Later work: the bias, divider, vgref, mux and clock generator drawn, each with its
       layout key and a row of its own.
     - none yet
   * - DR-26
     - The draft put the cascodes' gates and the new current sources on one node; the
       cascodes' 70 fC at each phase edge would have moved the sources' current.
     - misses output_cm
     - ``ncasc`` is a branch of its own (a quarter unit into an nfet_01v8 diode, a 10 um MOS
       capacitor), and no current-setting gate sits on it. Its extracted coupling is 0.55 fF
       to ``pbias`` and 0.08 fF to each first-stage output.
     - step ``vocm_err_mv`` at every corner; the core's extraction
   * - DR-27
     - The draft's 20.8 uA becomes about 24.1 uA on the fast process with low resistors.
     - hides a miss on fast dies
     - 19.9 uA at tt; 23.07 uA on the fast process at 1.2 V and 27 C.
     - supply_current_process
   * - DR-28
     - No load option gives the pair 168 mV at fs; wider loads with a wider second stage once
       cost 18 to 26 degrees of reset phase margin.
     - misses phase_margin_reset if taken unchecked
     - Virtual ground at ``vcm / 3`` (0.2 V), r = 5/15, C4 re-derived for the plate on
       ``vcm``; loads 96 um and second stage 159 um. Reset phase margin in the opamp
       testbench on the schematic: 79.0 deg at tt, 83.0 deg at fs_hot and 72.8 deg at
       ff_hot; on the extracted core 78.6 deg or more at every sign-off corner. The pair keeps
       163 mV at fs_hot (open crossed row).
     - stability ``pm_reset_deg``; blk_opamp ``pm_reset_deg`` and ``pair_vsd_mv``
   * - DR-29
     - Mirror errors of the planned sources reach the output stage multiplied, and the reset
       edge at sf_cold leaves the loads short of current.
     - degrades supply_current_mismatch and settling under mismatch
     - The sources were dropped (DR-31). The output stage's spread is inside the supply
       current's 0.71 uA sigma at tt. The reset common-mode recovery is printed
       (``reset_cm_settle_us``).
     - supply_current_mismatch; step ``reset_cm_settle_us`` at sf_cold
   * - DR-30
     - The draft's extra runs came to about 45 minutes of CI.
     - degrades CI time
     - Small-signal levels inside the existing periods, ten samples at ss_cold, and the step
       testbench's steps at up to 20 ns, which halves its run time.
     - CI wall time
   * - DR-31
     - Current sources beside the loads added as much noise as they removed in the kit's
       models, and the reset operating point latched.
     - the lever misses noise and adds a latch-up state
     - Not used. Noise comes down by the Miller and reset capacitance instead, within the
       settling budget (``doc/failures/noise-miller-settling.rst``).
     - noise at ss_hot with its parts by device group
   * - DR-32
     - Documents left start-up untimed, said every test request is taken, gave the tester's
       load as 5 pF only, and extended the cmfb testbench's crossed-corner common mode to
       the stage.
     - misleads users
     - Each stated where read.
     - runs named there
