Reset-opamp sample-and-hold-and-gain stage
==========================================

The stage sits between an electrode or photodiode channel and the 10-bit SAR converter of a
wearable patch chip. It samples the channel at 200 kS/s and hands the converter twice the
differential input, settled to 0.1% by the end of each amplify phase, from a 1.1 to 1.3 V
battery rail on SKY130. It draws about 19.9 uA at 1.2 V. A fully differential reset opamp
with virtual-ground common-mode feedback keeps every switch near ground, so the stage needs
no bootstrapped or mid-rail switch at 1.1 V. A small sequencer on sky130_fd_sc_hd powers it
up and runs its production test, and a real-number SystemVerilog model stands in for it in
long system simulations.

::

     inp, inn ---> divider ---> sampler (C1, C2, Cf) ---> opamp ---> outp, outn ---> SAR
     (1 kOhm)      r = 5/15        virtual grounds          |          (2 pF)
                                                            |
     vcm ---> vg_ref ---> cmfb (VG-CMFB, O-CMEC) <----------+
     clk ---> clockgen ---> phases          bias ---> pbias
     sequencer ---> hold_reset, hold_amplify, short_inputs, precharge, mux ---> atest

Pins
----

================  =========  ==========================================================
Pin               Direction  Function
================  =========  ==========================================================
vdd, vss          supply     1.1 to 1.3 V
inp, inn          input      channel, 0.6 V common mode, full scale +/-0.25 V
                             differential, from 1 kOhm a side
vcm               input      0.6 V reference from the converter, through 1 kOhm
outp, outn        output     to the converter's sampling capacitors (2 pF a side)
clk               input      200 kHz, 50% duty; low is reset, high is amplify
precharge         input      from the sequencer, at power-up only
hold_reset        input      from the sequencer, holds the reset phase
hold_amplify      input      from the sequencer, holds the amplify phase
short_inputs      input      from the sequencer, ties the divider nodes together
mux_en            input      from the sequencer, enables the test mux
mux_sel0,         input      from the sequencer, mux selection: 00 outp, 01 outn, 10 vgp,
mux_sel1                     11 vgn (the virtual grounds only in reset)
atest             output     test mux output, to a pad
================  =========  ==========================================================

The sequencer (``rtl/sequencer.sv``) has these pins of its own:

================  =========  ==========================================================
Pin               Direction  Function
================  =========  ==========================================================
clk               input      the stage's clock
rst_n             input      reset, asserted at any time, released on ``clk`` (from the
                             chip's reset synchroniser)
test_request      input      starts the production program when high at a rising edge
                             of ``clk`` after the power-up precharge and while no
                             program runs (Production test)
precharge ...     output     the seven control lines of the stage, each a register
test_busy         output     high while the production program runs
================  =========  ==========================================================

Operating conditions
--------------------

================================  ===========================================
Supply                            1.1 to 1.3 V (1.2 V typical)
Temperature                       0 to 70 C
Clock                             200 kHz, 50% duty, edges of 2 ns
Input common mode                 0.6 V
Input full scale                  +/-0.25 V differential (+/-0.5 V at the output)
Source impedance                  1 kOhm a side (included in the gain)
Load                              2 pF a side (cap_mim_m3_1), in both phases
Test pad and tester               5 pF on ``atest``, high impedance (no DC load)
================================  ===========================================

Operation
---------

A period of 5 us has two phases. While ``clk`` is low (reset) the opamp sits in unity gain,
both outputs rest near 0.2 V, and the sampling capacitors follow the input. The input is
sampled at the rising edge of ``clk``, when the reset switches open. While ``clk`` is high
(amplify) the outputs move to 0.6 V +/- the input difference, and the converter samples them
at the falling edge of ``clk``. On the extracted core the output is settled to 0.1% of full
scale 1.1 us after the rising edge at tt and 1.7 us at ss_cold, against the 2.5 us of the
phase (settling row below). Under mismatch at ss_cold two of ten samples need up to 2.46 us
(settling_mismatch, open).

Gain error is taken before trim and includes the divider's ratio and the 1 kOhm sources. The
output common mode in amplify is held at 0.6 V by the virtual-ground CMFB and its output
common-mode correction, and depends on ``vcm`` (the output common mode is three times
``vg_ref``, a third of ``vcm``, and the correction's plate takes ``vcm`` itself).

Power-up
--------

The chip's reset (``rst_n``) holds the sequencer while the supply ramps. Once it is released,
the sequencer raises ``precharge`` until six whole clock periods have passed since the first
rising edge of ``clk``. The precharge presets the CMFB capacitors while the bias starts (at
most 15.0 us after a 5 us ramp, at ff_hot, startup row below).

Start-up is timed from the end of the supply ramp until vdd - pbias stays within 1% of its
final value (its value at 69.9 us in the startup testbench). The bias current takes longer to
come within 1% after a fast ramp, more than 20 us at ss_hot: after a 1 us ramp the start-up
kick drives the unit's current to twice its final value, and 20 us after the ramp it is still
2.3% above it (1.6% 20 us after the 5 us ramp). In normal clocking it also moves by about 0.7%
peak to peak within each period. Timed on vdd - pbias, a 1 us ramp gives 17.5 us at ss_hot,
15.3 us at ff_hot and 15.2 us at tt. These figures come from copies of the startup testbench's
runs on the extracted core (``signoff sim signoff/stage.toml startup --samples 0 --corner
ss_hot,ff_hot,tt``, 2026-12-21), with the voltage across the unit's resistor saved and the
ramp shortened, run in ngspice outside the sign-off; the other corners were not run this way.

The C4 plate is preset to its reset level, ``vcm``, so ``cmfb`` leaves the precharge about
30 mV from its reset charge, and the refresh removes that over several periods. In the startup
testbench of the run below, where ``precharge`` falls at 37.5 us, the virtual grounds end the
first reset after it 7 to 49 mV from ``vg_ref`` and 0.5 to 13 mV from it six periods later
(67.5 us). At ss_hot they are within 5 mV of ``vg_ref`` from 52.5 us on. At the other corners
they stay further away, at ss_cold because the clocked virtual ground settles 13 mV above
``vg_ref`` there (the output common mode is held by the C4 trim, not by that level). The
function testbench starts its staircase at 47.5 us and meets 0.135% at every corner.

Results
-------

.. include:: results.rst

The figures are from ``signoff run signoff/stage.toml`` on 2026-12-20, and the table is
written from its ``spec/values.csv`` by ``doc/results.py`` (``make datasheet``). The core
(opamp, sampling network and CMFB) is its extracted layout in every stage row. The bias,
clock generator, divider, ``vg_ref`` ladder and mux are schematics with junction areas and
estimated wire loads. The sequencer is its gate netlist, co-simulated in the power-up
testbenches and as SPICE on the kit's cells in the test-mode testbench. The logic rows come
from the gate netlist in Icarus and the flow rows from the routed sequencer. "Least" and
"worst" are over the row's corners (tt, ss_cold, ss_hot, ff_cold and ff_hot unless the row
names fewer). The startup row is timed on vdd - pbias (Power-up). The rows below the
specification's own are the project's: the virtual ground in a long held reset, the mux
readouts, the production test and the model's gain.

The noise figure is an estimate, since ngspice has no periodic noise analysis: the reset term
is the charge frozen on the virtual grounds when the reset switches open, taken from
``.noise`` at the reset operating point with every device in it, and the amplify term is the
output noise at the amplify operating point. Both are referred to the input by the gain of 2.
The parts at ss_hot, from the same run:

==========================================  ==========  ===========
Part (uV rms, input-referred)               Reset term  Amplify term
==========================================  ==========  ===========
First-stage loads                           77.3        94.3
Input pair                                  49.3        60.5
Second stage and its cascode bias           55.8        43.6
Nulling resistors                           46.2        27.7
Common-mode sense resistors                 7.7         9.3
Sampling network (switches, divider, 1k)    83.1        16.9
Everything else                             9.4         1.0
Phase total                                 143.9       124.9
==========================================  ==========  ===========

The total is 190.5 uV against 200 uV. The Miller capacitors (31.5 um) set the amplify noise
band as far as settling allows (``doc/failures/noise-miller-settling.rst``).

Five rows are open, each with its reason in ``signoff/pending``: the output common mode under
mismatch at tt (31.9 mV against 30 mV, after three recorded attempts), the slowest mismatch
samples' settling at ss_cold, and the three held-state rows of the production test (the
virtual ground after a long held reset, and the common mode and a readout of the held
amplify).

At the kit's skew corners (sf and fs, 1.1 V, 0 and 70 C) the stage's step testbench on the
extracted core meets the gain error (-0.21% at worst, fs_hot), settling (1.61 us) and output
common mode (+22.3 mV, sf_cold). The opamp's own open-loop gain there stays below its 75 dB
budget (67.6 dB at fs_hot), which ``doc/corners.rst`` records.

Production test
---------------

A high ``test_request`` at a rising edge of ``clk`` after the power-up precharge starts a
fixed program of slots. A request while ``precharge`` is high (the 30 to 35 us after
``rst_n`` is released) or while ``test_busy`` is high is ignored, so a tester that pulses the
request just after power-up sees no program run. A request still high when the program ends
starts it again one period later. The mux is enabled from the second period of a slot to the
start of its last, so it reads for 30 us in each eight-period slot.

================  =======  ==========  ============  ============  ===========
Slot              Periods  hold_reset  hold_amplify  short_inputs  mux reads
================  =======  ==========  ============  ============  ===========
read vgp          8        1           0             1             vgp
read vgn          8        1           0             1             vgn
settle            2        0           0             1
offset, outp      8        0           1             1             outp
offset, outn      8        0           1             1             outn
sample            1        0           0             0
gain, outp        8        0           1             0             outp
gain, outn        8        0           1             0             outn
================  =======  ==========  ============  ============  ===========

``hold_reset`` follows its slots half a period late, on the falling edge of ``clk``, so that
entering and leaving the held reset never makes a short phase. The tester reads the
virtual grounds in the held reset, the offset in the held amplify on shorted inputs, and the
gain in a held amplify on its own input after one normal period. The two normal periods
before the offset readout bring the virtual grounds back from the held reset. In the held
amplify the free-running refresh removes the share of the ``cmfb`` step that the C4 trim
unit supplies in normal clocking, so the held common mode sits 90 mV low at ss_cold and the
outputs are still drifting when the gain readout ends (both open). The gain the tester reads
is then 2.9% low.

The test-mode testbench runs the whole program at ss_cold and 1.1 V with the sequencer's gate
netlist and a full-scale input from the tester. In ``signoff run signoff/stage.toml`` on
2026-12-20 it gave:

=============================================  ==========================
Figure                                         ss_cold, 1.1 V
=============================================  ==========================
Input difference left by the short             4.15% (limit 5%)
``short_inputs`` ahead of ``hold_reset``        82.5 us
Held amplify on shorted inputs                 vod 19.8 mV, common mode
                                               -90.6 mV from 0.6 V (open)
Readout window                                 30 us
Readout error at the end of each window        vgp 0.003 mV, vgn 0.006 mV,
                                               outp 0.32 mV, outn 0.03 mV
                                               (offset); outp 2.68 mV at
                                               0.857 V (open), outn 0.003 mV
                                               (gain)
Gain as the tester reads it                    1.942
=============================================  ==========================

The offset reading contains twice the input difference that the short leaves, so the tester
should hold its two inputs as close as it can during the offset readout.

The readout figures above are for a tester with no DC load on ``atest``. The output channel's
on-resistance is high at the slow corners: at ss_cold and 1.1 V it is 565 kOhm at the gain
readout's 0.857 V (580 kOhm at 0.6 V), so a 100 MOhm tester reads ``outp`` 4.7 mV low there
and a 10 MOhm meter 53 mV low. These figures are from DC operating points of the mux
schematic with ``outp`` at 0.857 V and the load on ``atest``, on the models and temperature
of the mux block testbench's ss_cold run (2026-12-21), run in ngspice outside the sign-off.

Model
-----

``model/stage.sv`` (module ``stage_model``) is a real-number model for Icarus and other
simulators with ``real`` ports. In reset both outputs rest at the reset level. At the start of
amplify it takes the input difference (times ``SHORT_LEFT`` while ``short_inputs`` is high),
and in amplify each output moves from the reset level toward
``VOCM +/- (GAIN x sample + OFFSET)/2`` with the time constant ``TAU``. Its mux follows the
circuit's interlock and charges the pad with ``READ_TAU``.

The ``model`` command bench takes the parameters from a run of the stage at zero and a
quarter of full scale at each corner, runs the model on the same clock and input, and
compares the settled differential outputs at half and full scale, both signs. The
parameters that ``signoff run signoff/stage.toml`` took on 2026-12-20, on the extracted core:

========  ======  ========  =========  ========  =========  ============
Corner    GAIN    TAU (ns)  V_RESET    VOCM      OFFSET     Model error
                            (V)        (V)       (mV)       (mV, vod)
========  ======  ========  =========  ========  =========  ============
tt        2.0023  197.2     0.1962     0.6147    -0.57      0.084
ss_cold   2.0024  255.1     0.2159     0.5915    -0.47      0.173
ss_hot    2.0017  248.6     0.2059     0.5859    -0.47      0.318
ff_cold   2.0029  147.1     0.1921     0.6233    -0.65      0.032
ff_hot    2.0023  144.3     0.1887     0.6132    -0.64      0.052
========  ======  ========  =========  ========  =========  ============

The model agrees on the differential output within 0.32 mV (ss_hot) against the 2 mV limit.
Its common mode is simpler than the circuit's, which still moves by a few mV at the end of
amplify and depends slightly on the signal: single outputs differ by up to 2.6 mV (tt). Use
the model for the differential signal (long records, linearity, system timing) rather than
for the output common mode.

Curves
------

Each plot is written by ``doc/plots.py`` (``make plots``) from the run named on it, on the
extracted core.

.. figure:: plots/step.png

   Step response to a full-scale step at tt and ss_cold, with the 0.1% band.

.. figure:: plots/spectrum.png

   Output spectrum of the 64-point SFDR record at tt.

.. figure:: plots/noise.png

   Output noise density of each phase at ss_hot.

.. figure:: plots/loopgain.png

   Differential loop gain in amplify at tt.

.. figure:: layout/core.png

   Layout of the core: opamp above, sampling array in the middle, CMFB below.
