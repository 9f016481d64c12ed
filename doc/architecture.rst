Architecture
============

The stage samples an electrode or photodiode channel at 200 kS/s and gives the 10-bit SAR
converter twice the input, settled to 0.1% by the end of the amplify phase. It runs from
a 1.1 to 1.3 V battery rail on SKY130, so no switch sits at mid-rail on a node that
swings. We use the reset-opamp techniques of Sin, U and Martins (Generalized Circuit
Techniques for Low-Voltage High-Speed Reset- and Switched-Opamps, Sections II to IV):
virtual-ground common-mode feedback (VG-CMFB) with output common-mode error correction
(O-CMEC), the cross-coupled passive sampling interface and voltage-controlled level
shifting through the divider ratio.

Operation
---------

A period is 5 us. ``clk`` low is reset (ph1), ``clk`` high is amplify (ph2), and the
converter samples the outputs at the falling edge of ``clk``.

In reset the opamp sits in unity gain through NMOS switches from each output to its
virtual ground, so both rest near 0.2 V. C1 has its top plate on the virtual ground and
its bottom plate on the divider node ``x``, which follows the input because the divider
carries no current. C2 has its bottom plate on ``vss``. The reset switches open on
``ph1e``, an early copy of ph1, so their charge injection does not depend on the signal.

In amplify S1 closes at the foot of each divider, so ``x`` falls to r times the input,
and the bottom plate of C2 moves to the opposite side's ``x``. With C1 = C2 = 2 Cf::

    vod  = (C1/Cf) vid[ph1] - ((C1 - C2)/Cf) r vid[ph2] = 2 vid[ph1]
    vocm = vg + (2 - 4 r) vicm

With vg = 0.2 V, vicm = 0.6 V and r = 1/3 the output common mode in amplify is 0.6 V.
Every switch in the signal path sits between 0 and 0.25 V and is an NMOS.

The opamp's PMOS input pair doubles as the common-mode detector: its tail sits at
vg + \|VGS1\|. An eighth-size replica with its gates on ``vg_ref`` (a third of ``vcm``)
gives ``tail_ref``. A switched-capacitor network holds ``cmfb - tail`` at
``pbias - tail_ref``, and ``cmfb`` drives the second stage's PMOS sources. The O-CMEC
branch (C3 from each output to ``cmfb``, C4 from ``cmfb`` to a plate at ``vcm`` in reset and
``vss`` in amplify) supplies the step of ``cmfb`` between the phases. It passes no charge
when C4 vcm = 2 C3 (0.6 V - vg), which holds at C4 = 8 units for C3 = 6 units a side. A
trim unit of 2.95 um on top supplies the second stage's own shift between the phases.

Cells
-----

Leaf cells are xschem schematics in ``cells/``, netlisted by the Makefile. The opamp, the
sampling network and the CMFB are drawn together as one cell, ``core`` (``cells/core.spice``,
hand-written, joins the three). The top level ``cells/stage.spice`` is hand-written SPICE with
estimated wire loads for the routing outside the core.

========  ==========================================================================
Cell      Ports
========  ==========================================================================
bias      vdd vss pbias nbias
opamp     vdd vss vgp vgn outp outn tail cmfb pbias ph1 ph1b
cmfb      vdd vss tail cmfb outp outn pbias vg_ref precharge ph1 ph1b ph2 ph2b
          q1 q1b q2 q2b vcm
sampler   vss vgp vgn outp outn xp xn ph1 ph1e ph2
core      vdd vss vgp vgn oap oan outp outn xp xn tail cmfb pbias vg_ref
          vcm precharge ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
vgref     vss vcm vg_ref
divider   vdd vss inp inn xp xn ph2 short_inputs
mux       vdd vss outp outn vgp vgn atest mux_en mux_sel0 mux_sel1 ph1e
clockgen  vdd vss clk hold_reset hold_amplify ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
========  ==========================================================================

The opamp has a tail of eight units, a pair of sixteen pfet_01v8_lvt devices (W = 5 um,
L = 1 um, half a unit each, the replica's density), nfet_01v8_lvt loads of W = 96 um,
L = 2 um with 1 Mohm common-mode sense resistors, a cascoded second stage of W = 159 um with
six source units a side, 31.5 um Miller capacitors with 40 um nulling resistors, and one 40 um
reset capacitor a side on the Miller node. The cascodes take their gate from ``ncasc``, an
nfet_01v8 diode (W = 1 um, L = 4 um) fed by a quarter unit and held by a 10 um MOS capacitor.
The sampling units are 23.5 um (1.1 pF at tt), and C3 and C4 are six units a side and eight
units of 4 um plus the trim unit.

``pbias`` is the gate voltage at which a pfet_01v8_lvt of W = 4 um, L = 3 um carries one unit,
0.86 uA at the typical corner. The bias core's own devices (pfets W = 6 um, L = 9 um, nfets
W = 2 and 8 um, L = 6 um) have four times the area of the first design's, so the spread of the
unit, which every current source copies, is halved. The stage draws 19.9 uA at tt.

Stage pins
----------

=================================  =========  ================================================
Pin                                Direction  Level
=================================  =========  ================================================
vdd, vss                           supply     1.1 to 1.3 V
inp, inn                           input      0.6 V common mode, plus or minus 0.25 V
                                              differential full scale, 1 kOhm source a side
vcm                                input      0.6 V from the converter, 1 kOhm source; the
                                              C4 plate and the ``vg_ref`` ladder draw 0.3 uA
outp, outn                         output     amplify: 0.6 V common mode, plus or minus 0.5 V
                                              differential; reset: about 0.2 V; 2 pF a side
clk                                input      200 kHz, 50% duty, 2 ns edges
precharge                          input      from the sequencer, high for six clock periods
                                              after power-up only
hold_reset, hold_amplify,          input      from the sequencer, low in normal operation
short_inputs, mux_en,
mux_sel0, mux_sel1
atest                              output     test mux output to a pad
=================================  =========  ================================================

Departures from the plan
------------------------

The plan was changed in these places, each for the reason given.

Precharge only at power-up.
  The plan precharged the CMFB capacitors while ``hold_reset`` was high. That ties
  ``cmfb`` to ``pbias`` and ``tail`` to ``tail_ref``, which stops the only loop on the
  output common mode while the tester reads the held reset state. A 1% current mismatch
  in the second stage then moves the outputs and virtual grounds by tens of millivolts.
  Precharge now has its own stage pin, which the sequencer raises only after power-up.

Free-running refresh phases.
  The VG-CMFB refresh capacitor is switched by ``q1`` and ``q2``, copies of ph1 and ph2
  that ignore the hold inputs, so the loop keeps its reference during a long held reset.
  The O-CMEC plate still follows ph1 and ph2, because it must step with the outputs.

Mux interlock.
  A virtual ground in amplify is a floating charge node. Connecting a pad to it would put
  the pad's charge on Cf and drive the output into a rail. The mux closes the ``vgp`` and
  ``vgn`` channels only while ``ph1e`` is high, so a virtual ground is read only in held
  reset, where the opamp drives it.

Low-threshold current sources.
  A pfet_01v8 of W = 4 um, L = 3 um needs about 1.15 V of source-gate voltage for 1 uA
  at the typical corner, and at ss and 0 C it cannot carry 1 uA from a 1.1 V supply at
  all. Every PMOS current source is therefore a pfet_01v8_lvt, which needs about 0.6 V
  at tt and 0.7 V at ss_cold.

Cascoded second stage.
  The lvt sources have a lower output resistance, and a plain common-source stage at
  L = 3 um gave only 35 dB of A2cm and 65 dB of open-loop gain. The second stage is an
  nfet_01v8_lvt at L = 2 um with an lvt cascode. The first design biased the cascode
  from ``tail``, which at fs_hot left the lower device 68 mV and the opamp 56.5 dB. The
  cascode gates now sit on ``ncasc``, a diode of their own, which is kept apart from every
  gate that sets a current because the cascodes move about 70 fC at each phase edge. The
  loads are wide (W = 96 um, L = 2 um for four units), which keeps their VGS low and gives
  the pair more VSD. The second stage (W = 159 um) is sized so that it balances its six
  source units with ``cmfb`` close to ``pbias`` at the 0.2 V reset level.

vg_ref ladder in a cell of its own.
  The resistor ladder that makes ``vg_ref`` from ``vcm`` takes no part in matching, and is
  4 mm of res_high_po. It is the schematic cell ``vgref`` beside the drawn core, so the
  core's layout stays compact. It feeds only the replica's gates: the C4 plate once took its
  reset level from it and pulled it down by up to 190 mV at every reset.

No ``ibias_cmfb`` or ``nbias`` load in the core.
  The replica's tail is a PMOS unit on ``pbias`` like the opamp's tail, so the bias cell
  needs no separate current output for the CMFB.

Settling reference.
  Settling is measured against the same step with the amplify phase stretched to 10 us
  in the same run, not against the output at the end of a normal amplify phase. A slow
  tail would otherwise hide behind its own reference.

Noise estimate
--------------

ngspice has no periodic noise analysis, so ``benches/noise.py`` estimates the input-referred
noise from ``.noise`` at the operating point of each phase. At the end of reset the reset
switches open and freeze the charge on each virtual ground, which is what the output shows in
amplify. The reset term is therefore the noise of that charge: the sum of C (v(vg) - v(plate))
over every capacitor on the virtual ground, divided by Cf, taken differentially. The amplify
term is the output noise at the amplify operating point. Both are referred to the input by the
signal gain C1/Cf = 2 and added as powers.

Each source is counted once. Every device, switches and resistors included, stays in the reset
integral and no kT/C is added on top. The passive share (switches, divider, the 1 kOhm
sources and the input short) is printed beside it from ngspice's per-device contributions, as
the kT/C part. At ss_hot it reads 83 uV against 96 uV for kT(C1 + C2 + Cf)/Cf^2 by hand,
because the C2 ground switch's noise reaches the frozen charge only through the reset loop's
bandwidth and not its own much wider one.

The estimate leaves out the input pair's gate capacitance on the virtual grounds (about 0.7%
of their capacitance) and adds the reset and amplify terms as independent, while the output
in fact sees their difference at low frequency.

Drawn core
----------

The core (``layout/core.tcl``, one Magic script, ``make layout``) places the opamp above the
sampling array and the CMFB below it. The sampling units of both sides are one
common-centroid array of two rows of five with a ring of dummies, top plates on the virtual
grounds. The input pair is a common-centroid array over two rows (A B B A A B B A and its
mirror) with end dummies, and the tail units sit in one row with end dummies. The halves are
mirror images about the vertical axis. The virtual grounds run on met5 from the array to the
pair's gates, away from the phase lines, and each output is two nets with a pin each: ``oap``
and ``oan`` on the opamp side, ``outp`` and ``outn`` on the network side, joined in ``stage``
and through the loop-gain probe in the stability testbench.

``signoff/core.toml`` checks the core and its three sections for DRC (Magic's full rules and
the kit's KLayout deck) and LVS, extracts capacitance, and holds the core's open-loop gain
(row core_dc_gain). ``signoff/stage.toml`` gives ``core`` its layout, so every stage row runs
on the extracted core. Magic's extraction adds about 4.4% to every MIM unit (the met4 over
met3 overlap inside the device), the same on all units, so the capacitor ratios hold.

Crossed corners
---------------

Besides the five sign-off corners, every block testbench was run once at nine crossed
corners (ss with low resistors and capacitors, ff with high ones, sf and fs at 1.1 V, ff at
1.1 V and 70 C). ``doc/corners.rst`` has the figures. The stage's step testbench runs on the
extracted core at sf and fs, hot and cold, and meets gain error, settling and output common
mode there. The opamp alone still falls short of its own gain budget at fs and 70 C
(67.6 dB against 75 dB) and keeps 163 mV of pair VSD there; those cases are open rows of
``signoff/crossed.toml``.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is a small state machine on sky130_fd_sc_hd, clocked
by ``clk``. After ``rst_n`` it holds ``precharge`` high until six whole periods have passed
since the first rising edge, 30 to 35 us after the reset ends, which covers the bias's
20 us start-up limit at every corner. On ``test_request`` it runs the production test as
a fixed program of slots of eight periods:

==============  ======  ==========  ============  ============  ==================
Slot            Length  hold_reset  hold_amplify  short_inputs  mux reads
==============  ======  ==========  ============  ============  ==================
read vgp        8       1           0             1             vgp
read vgn        8       1           0             1             vgn
offset, outp    8       0           1             1             outp
offset, outn    8       0           1             1             outn
sample          1       0           0             0             nothing
gain, outp      8       0           1             0             outp
gain, outn      8       0           1             0             outn
==============  ======  ==========  ============  ============  ==================

``short_inputs`` rises with the slot that starts the held reset, eight periods before
``hold_reset`` falls, because with C1 = C2 only the input at the end of reset counts. The
held amplify on the shorted inputs then shows the offset at the normal output common mode.
The sample slot is one normal period, so the stage takes the tester's input, and the gain
slots hold its amplified value. The mux is enabled from the second period of a slot to the
start of its last, so no selection or phase change meets an open channel, and ``vgp`` and
``vgn`` are only selected while the reset is held.

Every output is a register. ``hold_reset`` alone is clocked on the falling edge of
``clk``: raised on the rising edge it would follow ``clk`` by a clock-to-output delay and
leave a runt amplify phase at the start of each held reset, so it moves while ``clk`` is low
and falls after ``hold_amplify`` has risen. ``rst_n`` must come from the chip's reset
synchroniser (asserted at any time, released on ``clk``), because the flow times its release
as an input on ``clk``.

The function and startup testbenches run the sequencer's gate netlist (Yosys on the slow
Liberty view) at every corner, co-simulated in Icarus through ngspice's d_cosim with
standard-cell buffers on the stage supply at its outputs, so the stage powers up through the
sequencer's precharge. The test-mode testbench runs the same netlist as SPICE on the kit's
cells (written by ``rtl/spice.py``) through the whole production program at ss_cold and
1.1 V. ``benches/logic.py``
runs the self-checking testbench around the model and the reset tests in Icarus, and
``benches/flow.py`` runs the kit's stock OpenROAD flow (``flow/``) and times the routed
result at ss_n40C_1v28 and ff_n40C_1v95 with a 5% derate, the kit having no Liberty view
below 1.28 V.

Model
-----

``model/stage.sv`` is a real-number model of the stage. In reset both outputs rest at the
reset level, at the start of amplify it takes the input difference (times the share that the
input short leaves, when ``short_inputs`` is high), and in amplify each output moves from the
reset level toward vocm +/- (gain x sample + offset)/2 with one time constant. Its mux
follows the same interlock as the circuit, with a first-order readout into the pad. The
``model`` command bench (``benches/model.py``) takes the gain, offset, time constant, reset
level and common mode from a run of the stage at zero and a quarter of full scale at each
corner, runs the model on the same clock and input in Icarus, and compares the settled
differential outputs at half and full scale, both signs.
