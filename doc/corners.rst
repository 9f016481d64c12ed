Crossed corners
===============

The stage's sign-off corners tie slow transistors to a 1.1 V supply and to high resistors
and capacitors, and fast transistors to 1.3 V and to low ones. The specification allows
more than that: any supply from 1.1 to 1.3 V, any temperature from 0 to 70 C, and any of
the kit's process, resistor and capacitor corners. Several blocks rely on two of these
moving together. The constant-gm bias sets its current by a res_high_po resistor and the
mobility of its transistors, the clock generator sets its non-overlap gap by an RC beside
gate delays, and the input pair's headroom is the virtual ground plus the VSG of a
pfet_01v8_lvt, less the VGS of an nfet_01v8_lvt load. We therefore ran every block
testbench at nine corners that pull these apart.

Corners
-------

=================  ===========  ======  ======  ===================
Corner             Transistors  vdd     temp    Resistors, caps
=================  ===========  ======  ======  ===================
ss_rclow_cold      ss           1.1 V   0 C     low
ss_rclow_hot       ss           1.1 V   70 C    low
ff_rchigh_cold     ff           1.3 V   0 C     high
ff_rchigh_hot      ff           1.3 V   70 C    high
sf_cold            sf           1.1 V   0 C     nominal
sf_hot             sf           1.1 V   70 C    nominal
fs_cold            fs           1.1 V   0 C     nominal
fs_hot             fs           1.1 V   70 C    nominal
ff_1v1_hot         ff           1.1 V   70 C    low
=================  ===========  ======  ======  ===================

Note the direction of the kit's skewed corners. In its model files sf has fast nfets and
slow pfets (the pfet_01v8_lvt threshold 149 mV larger in magnitude), and fs has slow
nfets (threshold 27 mV higher) and fast pfets (the pfet_01v8_lvt threshold 155 mV smaller
in magnitude, which is further than the ff corner's 90 mV).

Runs
----

The configuration ``signoff/crossed.toml`` holds these corners, the cells of
``signoff/stage.toml`` and the seven block testbenches. It does not include the locked
limits, whose corners are the five sign-off ones. Each testbench was run once at all nine
corners, outside CI, with two ngspice runs at a time::

    signoff sim signoff/crossed.toml blk_bias --samples 0 -j 2 --out build/signoff/crossed.sim.blk_bias

and the same for ``blk_clockgen``, ``blk_cmfb``, ``blk_divider``, ``blk_mux``,
``blk_opamp`` and ``blk_sampler``. A testbench took 5 s (sampler) to 217 s (clockgen) for
the nine corners. For comparison the same testbenches were run at the locked corners::

    signoff sim signoff/stage.toml BENCH --samples 0 -j 2 --out build/cross/locked.BENCH

Every figure below comes from those runs unless it names another, on the schematic
netlists with the kit's SPICE models and no mismatch.

The cases that failed are kept as rows of the configuration (see below), so
``signoff run signoff/crossed.toml`` reruns the opamp and cmfb testbenches at those rows'
corners only. That takes about 6 s and ends in SIGNOFF OPEN, with the failing rows listed in the open items of ``signoff/pending``. Note that
the ``signoff`` target of the Makefile runs every configuration in ``signoff/``, this one
included.

Results
-------

Bias
~~~~

==============  ================  =============  ==========
Corner          ``t_startup_us``  ``i_unit_ua``  ``idd_ua``
==============  ================  =============  ==========
ss_rclow_cold   1.60              1.26           2.50
ss_rclow_hot    2.09              1.46           2.89
ff_rchigh_cold  1.15              0.74           1.46
ff_rchigh_hot   3.47              0.87           1.71
sf_cold         1.95              0.81           1.63
sf_hot          2.40              0.97           1.94
fs_cold         2.58              1.02           2.01
fs_hot          5.67              1.18           2.32
ff_1v1_hot      3.23              1.26           2.49
==============  ================  =============  ==========

The bias starts within 5.7 us of the end of the ramp everywhere, against 20 us. Its unit
current goes as one over mobility and the square of the resistor, so it spreads further
than at the locked corners: 0.74 to 1.46 uA here against 0.83 to 1.31 uA. The stage's
current follows it (29.4 uA at ff_1v1_hot in the step run below). The specification
limits supply current at 1.2 V and 27 C only, so this is no miss.

Clock generator
~~~~~~~~~~~~~~~

==============  ===================  ================  ==============  ===================  ===========
Corner          ``t_nonoverlap_ns``  ``t_gap_max_ns``  ``t_early_ns``  ``t_clk_to_ph2_ns``  ``hold_ok``
==============  ===================  ================  ==============  ===================  ===========
ss_rclow_cold   32.5                 39.0              17.8            57.7                 1
ss_rclow_hot    24.8                 26.3              11.1            40.0                 1
ff_rchigh_cold  26.2                 26.9              10.4            37.8                 1
ff_rchigh_hot   24.4                 25.6              8.8             34.2                 1
sf_cold         34.3                 43.1              22.5            64.3                 1
sf_hot          24.9                 26.9              13.7            41.9                 1
fs_cold         36.5                 37.4              12.4            51.9                 1
fs_hot          32.8                 33.5              9.7             45.2                 1
ff_1v1_hot      19.1                 20.1              7.2             28.1                 1
==============  ===================  ================  ==============  ===================  ===========

Every gap lies between 19.1 and 43.1 ns, inside the window of 10 ns to 0.1 us (the locked
corners give 14.9 to 58.1 ns). ``ph1e`` falls at least 7.2 ns ahead of ``ph1``, and the
held phases are right at every corner.

Common-mode feedback with the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============  ===============  =================  ===============  ==================  ==============
Corner          ``vg_reset_mv``  ``vg_amplify_mv``  ``vocm_err_mv``  ``gain_error_pct``  ``t_ready_us``
==============  ===============  =================  ===============  ==================  ==============
ss_rclow_cold   2.92             -0.85              -5.7             -0.11               22.5
ss_rclow_hot    -1.93            -4.98              -9.5             -0.15               12.5
ff_rchigh_cold  -0.85            1.94               12.5             -0.10               17.5
ff_rchigh_hot   -2.44            -0.46              -1.5             -0.25               12.5
sf_cold         -1.29            -1.92              9.3              -0.12               22.4
sf_hot          -3.99            -5.57              -6.3             -0.17               12.5
fs_cold         3.01             3.74               11.0             -0.28               22.5
fs_hot          8.63             5.83               -3.2             **-1.09**           45 (never)
ff_1v1_hot      -2.92            -5.67              -10.4            -0.35               12.5
==============  ===============  =================  ===============  ==================  ==============

In this testbench, whose opamp, sampler and cmfb are schematics, the output common mode stays
within 12.5 mV of 0.6 V, against 30 mV. The gain error is within 0.35% except at fs_hot,
where it is -1.09% against 0.5%. There the virtual grounds also end reset 8.6 mV above
``vg_ref``, so the stage never counts as ready (45 us is the testbench's mark for that). At
the cold crossings ``t_ready_us`` reads 22.5 against 17.5 at ss_cold. That figure has no
limit, and the power-up precharge lasts 30 us.

The whole stage does not hold the common mode so well. The re-centred design (below), run in
its step testbench on the extracted core, misses 30 mV at ss_rclow_cold (+35.7 mV, the common
mode high) and at ff_rchigh_hot (-32.9 mV, low), where the passives are crossed against the
transistors (``signoff sim signoff/crossed.toml step --samples 0 -j 2 --corner
ss_rclow_cold,ff_rchigh_hot``, 2026-12-21; gain error +0.069% and +0.035%, settling 0.83 and
1.66 us, both met). The output common mode rests on the C4 trim and on the ratio of MIM to
gate and wiring capacitance; at the sign-off corners transistors and passives move together,
and here they are pulled apart. The specification names no such corner, so no row binds
there.

Divider
~~~~~~~

==============  ===========  ==========  ============  =====================
Corner          ``ratio_r``  ``s1_ohm``  ``tau_x_ns``  ``short_residue_pct``
==============  ===========  ==========  ============  =====================
ss_rclow_cold   0.3111       135         126           3.80
ss_rclow_hot    0.3113       163         131           1.09
ff_rchigh_cold  0.3108       83          219           0.11
ff_rchigh_hot   0.3109       100         227           0.08
sf_cold         0.3110       110         169           4.25
sf_hot          0.3111       134         176           0.90
fs_cold         0.3110       132         170           0.43
fs_hot          0.3111       157         176           0.34
ff_1v1_hot      0.3111       128         135           0.38
==============  ===========  ==========  ============  =====================

S1 stays under 200 Ohm. The slowest recovery of ``x`` is 227 ns at ff_rchigh_hot (213 ns
at ss_cold), which still leaves about eleven time constants in a reset phase and a residue
below 0.002%, well inside the 0.01% share of the gain-error budget. The input short leaves
at most 4.25% of the difference, at sf_cold, against the 5% that the architecture allows
(2.9% at ss_cold).

Test mux
~~~~~~~~

The output channels' PMOS are W = 3.6 um, L = 12 um (they were 0.42 um by 4 um when the
other blocks were run here; the mux was run again after the change).

==============  =============  ================  =============  ================
Corner          ``r_on_kohm``  ``r_on_vg_kohm``  ``i_leak_na``  ``i_leak_vg_pa``
==============  =============  ================  =============  ================
ss_rclow_cold   579            18.3              0.005          1.1
ss_rclow_hot    131            21.0              0.083          2.0
ff_rchigh_cold  4.0            7.9               0.012          1.3
ff_rchigh_hot   3.9            10.0              0.461          3.9
sf_cold         109            13.4              0.010          1.1
sf_hot          40             15.9              0.341          4.6
fs_cold         487            18.6              0.015          1.1
fs_hot          138            21.1              0.707          1.8
ff_1v1_hot      46             15.8              0.443          3.6
==============  =============  ================  =============  ================

The interlock holds at every corner. ``r_on_kohm`` is the output channel at 0.6 V, where
both of its devices are weak at the slow corners; a DC reading into a high-impedance tester
accepts that, and the test-mode testbench shows the readouts settling within their windows at
ss_cold. The worst leakage is at fs_hot, 0.71 nA against 1 nA, more than at ff_hot
(0.46 nA), because the fs corner's pfet_01v8_lvt is the fastest in the kit and the PMOS
devices on the ``atest`` side sit at VSG = 0 when ``atest`` is at the supply. A run at 1.3 V
and 70 C gives 0.72 nA at fs, 0.36 nA at sf and 0.46 nA at ff with high resistors
(``signoff sim signoff/crossed.toml blk_mux --samples 0 -j 1 --corner
fs_hot,sf_hot,ff_rchigh_hot --at vdd=1.3``). The mux leakage row of the specification is
held at tt, ss_hot and ff_hot, so this worst case is only seen here. Leakage into the
virtual grounds stays under 5 pA, against 20 pA.

Opamp
~~~~~

==============  ===============  ==============  ==============  ===================  ==================  ================
Corner          ``pair_vsd_mv``  ``dc_gain_db``  ``cm_gain_db``  ``ugf_amplify_mhz``  ``pm_amplify_deg``  ``pm_reset_deg``
==============  ===============  ==============  ==============  ===================  ==================  ================
ss_rclow_cold   352              77.0            43.8            1.72                 73.9                58.6
ss_rclow_hot    295              **74.9**        40.4            1.53                 73.1                57.0
ff_rchigh_cold  285              80.0            41.3            1.45                 81.2                70.5
ff_rchigh_hot   227              77.0            **40.0**        1.24                 80.0                70.1
sf_cold         443              77.6            48.2            1.53                 78.1                65.8
sf_hot          387              76.3            41.8            1.39                 77.0                64.5
fs_cold         159              **70.1**        **36.0**        1.41                 77.0                63.2
fs_hot          **109**          **56.5**        **26.3**        0.93                 77.8                61.2
ff_1v1_hot      196              **70.6**        **36.9**        1.46                 73.7                57.4
==============  ===============  ==============  ==============  ===================  ==================  ================

Phase margins hold everywhere, at least 73.1 degrees in amplify and 57.0 in reset. The
pair's headroom, the DC gain and A2cm fail where the pfet_01v8_lvt is fast against the
nfets: fs at both temperatures, and ff at 1.1 V and 70 C. The ff_rchigh_hot A2cm of
39.97 dB is the same figure that the locked ff_hot gives in this testbench.

Sampler
~~~~~~~

==============  ==============  ===============  ==============  ==================  ===============
Corner          ``q_reset_fc``  ``q_ground_fc``  ``q_cross_fc``  ``gain_error_pct``  ``vocm_err_mv``
==============  ==============  ===============  ==============  ==================  ===============
ss_rclow_cold   0.32            0.34             0.25            -0.005              0.41
ss_rclow_hot    0.35            0.36             0.27            -0.005              0.44
ff_rchigh_cold  0.37            0.32             0.25            -0.005              0.48
ff_rchigh_hot   0.39            0.34             0.26            -0.005              0.50
sf_cold         0.33            0.31             0.24            -0.005              0.41
sf_hot          0.34            0.33             0.25            -0.005              0.44
fs_cold         0.28            0.29             0.21            -0.005              0.36
fs_hot          0.30            0.30             0.22            -0.005              0.38
ff_1v1_hot      0.39            0.38             0.30            -0.005              0.50
==============  ==============  ===============  ==============  ==================  ===============

Switch charge stays within the locked corners' range (up to 0.49 fC at ff_hot), and the
sampler works at every crossing.

What failed
-----------

Four rows of ``signoff/crossed.toml`` hold the cases that missed, each at its own corners
only. All four fail today.

======================  ===========================  ======  ==============================================
Row                     Figure                       Limit   Result
======================  ===========================  ======  ==============================================
opamp_pair_vsd_fs_hot   ``blk_opamp.pair_vsd_mv``    168 mV  109 mV at fs_hot
opamp_dc_gain_crossed   ``blk_opamp.dc_gain_db``     75 dB   74.9 (ss_rclow_hot), 70.1 (fs_cold),
                                                             56.5 (fs_hot), 70.6 dB (ff_1v1_hot)
opamp_cm_gain_crossed   ``blk_opamp.cm_gain_db``     40 dB   39.97 (ff_rchigh_hot), 36.0 (fs_cold),
                                                             26.3 (fs_hot), 36.9 dB (ff_1v1_hot)
core_gain_error_fs_hot  ``blk_cmfb.gain_error_pct``  0.5%    -1.09% at fs_hot
======================  ===========================  ======  ==============================================

The limits are those of the specification and of the architecture's budgets: the pair's
VSD of 4kT/q + 50 mV at 70 C, 75 dB for the finite-gain share of the gain error, and an
A2cm of 40 dB at every corner.

At fs_hot all four rows fail for one cause. The pair's sources sit at the virtual ground plus
the pair's VSG, and its drains at the VGS of the nfet loads. The second stage's cascode has
its gate on ``tail``, so its source sits at ``tail`` less the cascode's VGS. Both margins
are a pfet VSG less an nfet VGS, which is exactly what the skewed corners move.
The operating point of a copy of the opamp testbench's fs_hot run, run in ngspice with the
node voltages and each device's gds printed after ``op``, gives ``tail`` at 0.530 V and the
first-stage outputs at 0.421 V, so the pair has 109 mV, and the cascode's source is at
64 mV in reset and 70 mV in amplify. The second stage's lower device then leaves
saturation (gds of 17.1 uS against 1.77 uS at tt), and the pair's devices have 1.88 uS
against 0.25 uS. Both the differential gain and A2cm collapse. fs_cold and ff_1v1_hot are
milder cases of the same thing.

We found no small fix inside one block. The pair's VSD spans 109 mV (fs_hot) to 443 mV
(sf_cold), and at sf_cold ``tail`` already sits at 0.857 V, only 0.24 V below the supply,
so the operating point cannot simply be raised. Copies of the opamp testbench's run
folders with a weaker pair in the opamp, run in ngspice, show this (the cmfb replica was
left as it is):

==============================  ========  ===============  ==============  ==============  ===================
Pair devices (8 a side)         Corner    ``pair_vsd_mv``  ``dc_gain_db``  ``cm_gain_db``  ``ugf_amplify_mhz``
==============================  ========  ===============  ==============  ==============  ===================
W = 5 um, L = 1 um (schematic)  fs_hot    109              56.5            26.3            0.93
W = 5 um, L = 1 um (schematic)  sf_cold   443              77.6            48.2            1.53
W = 5 um, L = 1 um (schematic)  tt        297              78.3            41.3            1.50
W = 2.5 um, L = 2 um            fs_hot    189              63.8            36.3            0.81
W = 2.5 um, L = 2 um            sf_cold   506              78.8            45.5            1.16
W = 2.5 um, L = 2 um            tt        369              79.4            42.1            1.12
W = 2.5 um, L = 3 um            fs_hot    226              66.3            37.8            0.74
W = 2.5 um, L = 3 um            sf_cold   535              78.4            37.1            0.98
W = 2.5 um, L = 3 um            tt        403              79.5            42.7            0.97
==============================  ========  ===============  ==============  ==============  ===================

A weaker pair restores the headroom at fs_hot but not the gain, costs a quarter to a third
of the unity-gain frequency at tt and takes A2cm at sf_cold below 40 dB. The fix needs the
opamp's operating point re-centred between sf and fs (the pair, its replica in ``cmfb``,
and a cascode bias that tracks the nfets rather than ``tail``), together with the drawn
core.

Three more attempts were run the same way, each as a copy of the opamp testbench's fs_hot
run folder with the opamp's netlist edited and its corner changed (files under
``build/``, not kept):

=============================================  ==========  ===============  ==============  ==============  ===================  ================
Attempt                                        Corner      ``pair_vsd_mv``  ``dc_gain_db``  ``cm_gain_db``  ``ugf_amplify_mhz``  ``pm_reset_deg``
=============================================  ==========  ===============  ==============  ==============  ===================  ================
Schematic as drawn                             fs_hot      112              57.1            25.7            0.94                 60.2
A: cascodes W = 160 um (from 40)               fs_hot      111              60.3            34.9            1.00                 68.2
A                                              tt          301              78.3            41.3            1.51                 63.4
B: as A, loads 192 um and second stage 318 um  fs_hot      153              66.6            34.3            1.15                 42.5
B                                              tt          344              79.1            40.7            1.44                 45.2
C: as A, pair W = 2.5 um, L = 2 um             fs_hot      192              64.5            37.8            0.82                 72.1
C                                              tt          373              79.3            42.0            1.12                 67.3
C                                              fs_cold     233              72.1            39.5            1.04                 70.6
C                                              ff_1v1_hot  281              72.5            39.0            0.98                 68.9
=============================================  ==========  ===============  ==============  ==============  ===================  ================

Wider cascodes give the second stage's lower device its headroom back (185 mV across it at
fs_hot in C, against 68 mV) and lift A2cm by 9 dB, but not to 40 dB. Wider loads give the
pair 40 mV more and cost the reset phase margin (42.5 deg at fs_hot), because the second
stage that mirrors them grows too. The weaker pair meets the pair's headroom at fs_hot, yet
the gain stays at 64.5 dB and the unity-gain frequency at tt falls by a quarter, which the
settling at ss_cold cannot spare. After these attempts the DC gain and A2cm at fs remain out
of reach within the present topology. The cascode bias from ``tail`` is the common cause, and
a bias branch that tracks the nfets needs current that the 24 uA limit no longer leaves
(23.6 uA at tt). None of the attempts was adopted, so the drawn core is unchanged.

The ss_rclow_hot gain is 0.1 dB short. Low resistors lower the common-mode sense resistors
that load the first stage. At 74.9 dB the finite-gain share of the gain error is 0.096%,
still inside its 0.10%. A copy of the opamp testbench's run with those resistors (XRCP
and XRCN, res_high_po_0p35) at L = 1700 um instead of 1500 um gives 75.12 dB at ss_rclow_hot and
78.53 dB at tt, with the margins unchanged within 0.2 degrees. The same resistors set how
fast the first-stage common mode settles within a phase, so such a change needs the hold
and step testbenches and the drawn core again.

To see the failures at the level of the stage, the step testbench was run at four of these
corners from a scratch copy of the configuration with the step bench added, by
``signoff sim COPY step --samples 0 -j 2 --corner fs_hot,ff_rchigh_cold,sf_cold,ff_1v1_hot``
(717 s):

==============  ==================  ===============  ===============  ==========
Corner          ``gain_error_pct``  ``t_settle_us``  ``vocm_err_mv``  ``idd_ua``
==============  ==================  ===============  ===============  ==========
fs_hot          **-1.21**           1.61             -4.5             26.4
ff_rchigh_cold  -0.10               1.39             -14.5            17.5
sf_cold         -0.12               1.44             8.8              18.9
ff_1v1_hot      -0.31               0.94             -18.9            29.4
==============  ==================  ===============  ===============  ==========

The stage misses the gain error at fs_hot as the block testbench does, and settles within
2.2 us at all four. These runs are not kept in the configuration.

Re-centred opamp
----------------

The tables above are the first design's. The opamp was then re-centred (architecture,
fourth revision): the cascodes take their gate from ``ncasc``, a diode of their own, the
virtual ground sits at ``vcm / 3`` (0.2 V), and the loads and second stage are 1.5 times as
wide. ``signoff run signoff/crossed.toml`` on 2026-12-20 gives, for the opamp testbench on the
schematic:

==============  ===================  ===============  ==============
Corner          ``pair_vsd_mv``      ``dc_gain_db``   ``cm_gain_db``
==============  ===================  ===============  ==============
ss_rclow_hot                         74.75
fs_cold                              74.00            44.37
fs_hot          **163.1**            **67.57**        42.01
ff_rchigh_hot                                         46.96
ff_1v1_hot                           **72.90**        42.80
==============  ===================  ===============  ==============

A2cm is now 42 dB or more at every crossed corner, so that row is closed. The pair keeps
163 mV at fs_hot (109 mV before) and the gain there is 67.6 dB (56.5 dB before), both still
short of the opamp's own budget, and the core in the cmfb block testbench reads -0.52% of gain
error at fs_hot. These rows stay open.

The configuration also runs the stage's own step testbench on the extracted core at the
four skew corners, held to the specification's limits:

==============  ==================  ===============  ===============  ==========
Corner          ``gain_error_pct``  ``t_settle_us``  ``vocm_err_mv``  ``idd_ua``
==============  ==================  ===============  ===============  ==========
sf_cold         +0.058              1.61             +22.3            16.7
sf_hot          +0.007              1.06             +15.7            20.0
fs_cold         +0.014              1.48             +16.0            19.6
fs_hot          -0.208              1.28             -9.6             22.6
==============  ==================  ===============  ===============  ==========

Every figure is met, the gain error at fs_hot included: the divider and the sampling network
take 0.2% from an opamp gain that the block testbench gives as 67.6 dB. The reset
common-mode recovery (``reset_cm_settle_us``, the time from the start of reset until the
output common mode stays within 1 mV of its level at the end of reset) is 2.46 us at sf_cold
and 2.43 to 2.44 us at the other three, so the common mode in reset is still moving by about
a millivolt when reset ends. That figure has no limit.

Not run
-------

sf and fs were run at 1.1 V only (the mux also at 1.3 V and 70 C). ss with low resistors
and capacitors was not run at 1.3 V, nor ff with high ones at 1.1 V. No mismatch was
drawn. The stage's step testbench runs on the extracted core at the four skew corners, and
was run once at ss_rclow_cold and ff_rchigh_hot (above); the block testbenches run on the
schematics, and no other stage testbench was run at these corners.
