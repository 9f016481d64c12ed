# seabed-hold: reset-opamp sample-and-hold-and-gain stage

A 1.2 V fully differential sample-and-hold-and-gain stage on SKY130 for the 10-bit SAR
converter of a wearable patch. It samples an electrode or photodiode channel at
200 kS/s and hands the converter twice the input, settled to 0.1% by the end of each
amplify phase, from about 19.9 uA and a 1.1 to 1.3 V battery rail. No switch sits at
mid-rail: the opamp is reset to a virtual ground near 0.2 V, and virtual-ground
common-mode feedback with output common-mode error correction holds the output common
mode at 0.6 V (Sin, U and Martins, Generalized Circuit Techniques for Low-Voltage
High-Speed Reset- and Switched-Opamps, Sections II to IV). A sequencer on
sky130_fd_sc_hd powers the stage up and runs its production test, and a real-number
SystemVerilog model stands in for it in long simulations. `doc/datasheet.rst` is the
datasheet.

```
            1k   +----------+ xp   . . . . . . core (drawn) . . . . . . . .
  inp  ---/\/\---| divider  |------:-| sampler               |  outp    :
  inn  ---/\/\---| r = 5/15 |------:-| C1 C2 Cf, switches    |-----+----:--> SAR (2 pF)
                 +----------+ xn   : +-----------------------+  outn |    :
                   S1 on ph2       :   vgp | vgn      ^ ^           |    :
                                   :       v          | | oap, oan  |    :
                                   : +-----------------------+      |    :
                                   : | opamp, two-stage      |------+    :
                                   : | Miller, PMOS lvt pair,|           :
                                   : | cascodes on ncasc     |           :
                                   : +-----------------------+           :
                                   :    tail |   ^ cmfb                  :
                                   :         v   |                       :
  vcm --/\/\--> vgref --vg_ref-----:>+-----------------------+           :
  vcm (C4 plate) ------------------:>| cmfb: replica pair,   |<- outp, outn (O-CMEC)
                                   : | VG-CMFB, O-CMEC       |           :
                                   : +-----------------------+           :
                                   . . . . . . . . . . . . . . . . . . . .
  clk, hold_reset, hold_amplify --> clockgen --> ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
  bias (constant gm) --> pbias         mux: outp outn vgp vgn --> atest
```

## Results

The figures below are from `signoff run signoff/stage.toml` on 2026-12-20 (run by `make
signoff`), with the core as its extracted layout inside the stage. The bias, divider, clock
generator, mux and `vg_ref` ladder are schematics, and the sequencer is its gate netlist
(co-simulated in the power-up testbenches, SPICE on the kit's cells in the test-mode
testbench). "Worst" is over the row's corners (tt, ss_cold, ss_hot, ff_cold, ff_hot, or those
the row names), and "tt" is the typical corner at 1.2 V and 27 C. `doc/datasheet.rst` has the
least figures too.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| function_typical, worst sample error | at most 1 % | 0.107 % | tt | 0.107 % | met |
| function_corners | at most 1 % | 0.135 % | ff_cold | 0.107 % | met |
| gain_error | within 0.5 % | +0.141 % | ff_cold | +0.096 % | met |
| settling, 0.1% of full scale | at most 2.2 us | 1.66 us | ss_cold | 1.08 us | met |
| settling_1v0 (stretch) | at most 2.2 us | 2.84 us | ss_cold, 1.0 V | 2.44 us | missed, stretch |
| output_cm, every signal level | within 30 mV | +25.8 mV | ff_cold | +20.6 mV | met |
| output_cm_mismatch, mean and 3 sigma of 20 samples | within 30 mV | 31.9 mV | tt (ss_hot -30.0 mV) | | open |
| phase_margin, amplify | at least 55 deg | 79.2 deg | ff_cold | 80.5 deg | met |
| phase_margin_reset | at least 45 deg | 78.6 deg | ff_cold | 80.7 deg | met |
| phase_margin_cm | at least 45 deg | 74.5 deg | ff_cold | 75.7 deg | met |
| startup, bias (vdd - pbias within 1%) | at most 20 us | 15.0 us | ff_hot | 12.6 us | met |
| sfdr | at least 62 dB | 86.5 dB | tt | 86.5 dB | met |
| noise, input-referred estimate | at most 200 uV | 190.5 uV | ss_hot | | met |
| supply_current | at most 24 uA | 19.89 uA | tt | 19.89 uA | met |
| supply_current_mismatch, mean and 3 sigma of 20 samples | at most 24 uA | 21.91 uA | tt | | met |
| supply_current_process, fast process, low resistors, 1.2 V, 27 C | at most 24 uA | 23.07 uA | ff_hot | | met |
| mux_leakage, 70 C | at most 1 nA | 0.46 nA | ff_hot | 0.17 nA | met |
| model_agreement, settled differential output | at most 2 mV | 0.32 mV | ss_hot | 0.08 mV | met |
| logic_bench, failures | 0 | 0 | | | met |
| flow_setup, slow and fast Liberty, 5% derate | at least 0 ns | 1242 ns | | | met |
| flow_hold | at least 0 ns | 0.15 ns | | | met |
| flow_routed, violations | 0 | 0 | | | met |
| hold_reset_vg, after 60 us of held reset | at most 5 mV | 6.97 mV | ff_hot | 0.32 mV | open |
| hold_reset_readout | at most 1 mV | 0.008 mV | ff_hot | 0.001 mV | met |
| mux_amplify_vg_read | at most 0.5 mV | 0.205 mV | ss_cold | 0.008 mV | met |
| test_short_inputs, input difference left | at most 5 % | 4.15 % | ss_cold | | met |
| test_offset_cm, held amplify on shorted inputs | within 30 mV | -90.6 mV | ss_cold | | open |
| test_readout, each mux readout in its window | at most 1 mV | 2.68 mV | ss_cold | | open |
| settling_mismatch, each of 10 samples | at most 2.2 us | 2.46 us | ss_cold | | open |
| model_gain_error, from the model's parameters | within 0.5 % | +0.147 % | ff_cold | +0.114 % | met |

The rows from hold_reset_vg down are the project's own, from the design review, the
production test and the model. The run also printed, without a row, the noise estimate's
parts at ss_hot (passive share 83.1 uV, reset term 143.9 uV, amplify term 124.9 uV, and each
phase by device group; the first-stage loads give 77.3 and 94.3 uV of them) and the model's
common-mode difference. Five rows are open, each with its reason in `signoff/pending`:
the output common mode under mismatch at tt (after three recorded attempts), the settling of
the slowest mismatch samples at ss_cold, and the three rows of the held states (the virtual
ground after a long held reset, and the common mode and readout of the held amplify), which
the re-centred operating point moved and which no attempt has addressed yet.
`signoff/core.toml` holds the core's DRC, LVS and open-loop gain (74.3 dB at ss_hot, signed
off), and `signoff/crossed.toml` the stage's step testbench at the kit's skew corners (gain
error, settling and output common mode met at sf_cold, sf_hot, fs_cold and fs_hot) and the
opamp's cases that still fail at crossed corners (`doc/corners.rst`).

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, xschem, Magic and the SKY130 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure
is on the list of open items in `signoff/pending`.

Run the stage's testbenches at the typical corner and print the results table:

    make -j 4 typical

Pass the tests (netlists from the schematics, the core's layout, the measurement scripts'
own tests, then `signoff run` on every configuration in `signoff/`):

    make test

Draw the core's layout in `layout/` (Magic in batch, which fails on any error in Magic's
full DRC), and redraw its picture from the GDS (needs `PYTHON_EXE` with the KLayout module):

    make layout
    make layout-png

Run the sequencer's testbench and reset tests, or its stock OpenROAD flow, alone:

    make logic
    make flow

Redraw the datasheet's plots and results table from the data that `signoff run
signoff/stage.toml` leaves in `build/signoff/stage`:

    make datasheet

`.ci/run` installs the Debian packages the tests use and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/*.sch | leaf cells as xschem schematics |
| cells/core.spice | the drawn core: opamp, sampler and cmfb |
| cells/stage.spice | the stage, hand-written SPICE with estimated wire loads outside the core |
| benches/*.sp | stage testbenches, plain ngspice decks |
| benches/blocks/*.sp | block testbenches used while designing |
| benches/post/ | measurement scripts: settling and gain, loop gain, FFT, ngspice logs |
| benches/noise.py | noise estimate from .noise, on the charge frozen on the virtual grounds |
| benches/model.py | the model's parameters from the stage at each corner, and the model against it |
| benches/logic.py, tests/logic/ | the sequencer's testbench around the model and its reset tests, in Icarus |
| benches/flow.py, flow/ | the sequencer's stock OpenROAD flow, its slack and routed violations |
| benches/testmode.sp | the production program on the stage at ss_cold, sequencer as gate netlist |
| benches/cosim/ | the sequencer's gate netlist co-simulated in the power-up testbenches |
| rtl/sequencer.sv | power-up and production-test sequencer (SystemVerilog, sky130_fd_sc_hd) |
| rtl/synth.py, rtl/spice.py | the sequencer's synthesis and its SPICE gate netlist for the testbenches |
| model/stage.sv | real-number model of the stage |
| layout/core.tcl | the core's layout: opamp, sampler and cmfb sections and their wiring |
| layout/picture.py | the layout picture in doc/layout/ |
| signoff/stage.toml | every stage row, on the extracted core, at the five corners |
| signoff/core.toml | the drawn core: DRC, LVS, extraction, its open-loop gain, the layout fault |
| signoff/crossed.toml | block testbenches at crossed corners, with the rows that fail there |
| signoff/pending | the open items |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/datasheet.rst | the datasheet, with its results table (doc/results.py) and plots (doc/plots.py) |
| doc/ | architecture, design review, crossed corners, design failures, layout picture |
