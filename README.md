# seabed-hold: reset-opamp sample-and-hold-and-gain stage

A 1.2 V fully differential sample-and-hold-and-gain stage on SKY130 for the 10-bit SAR
converter of a wearable patch. It samples an electrode or photodiode channel at
200 kS/s and hands the converter twice the input, settled to 0.1% by the end of each
amplify phase, from about 23.6 uA and a 1.1 to 1.3 V battery rail. No switch sits at
mid-rail: the opamp is reset to a virtual ground near 0.15 V, and virtual-ground
common-mode feedback with output common-mode error correction holds the output common
mode at 0.6 V (Sin, U and Martins, Generalized Circuit Techniques for Low-Voltage
High-Speed Reset- and Switched-Opamps, Sections II to IV). A sequencer on
sky130_fd_sc_hd powers the stage up and runs its production test, and a real-number
SystemVerilog model stands in for it in long simulations. `doc/datasheet.rst` is the
datasheet.

```
            1k   +----------+ xp   . . . . . . core (drawn) . . . . . . . .
  inp  ---/\/\---| divider  |------:-| sampler               |  outp    :
  inn  ---/\/\---| r = 5/16 |------:-| C1 C2 Cf, switches    |-----+----:--> SAR (2 pF)
                 +----------+ xn   : +-----------------------+  outn |    :
                   S1 on ph2       :   vgp | vgn      ^ ^           |    :
                                   :       v          | | oap, oan  |    :
                                   : +-----------------------+      |    :
                                   : | opamp, two-stage      |------+    :
                                   : | Miller, PMOS lvt pair |           :
                                   : +-----------------------+           :
                                   :    tail |   ^ cmfb                  :
                                   :         v   |                       :
  vcm --/\/\--> vgref --vg_ref-----:>+-----------------------+           :
                                   : | cmfb: replica pair,   |<- outp, outn (O-CMEC)
                                   : | VG-CMFB, O-CMEC       |           :
                                   : +-----------------------+           :
                                   . . . . . . . . . . . . . . . . . . . .
  clk, hold_reset, hold_amplify --> clockgen --> ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
  bias (constant gm) --> pbias         mux: outp outn vgp vgn --> atest
```

## Results

The figures below are from `signoff run signoff/stage.toml` on 2026-12-20, with the core as
its extracted layout inside the stage. The bias, divider, clock generator, mux and `vg_ref`
ladder are schematics, and the sequencer is its gate netlist (co-simulated in the power-up
testbenches, SPICE on the kit's cells in the test-mode testbench). "Worst" is over the row's
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot, or those the row names), and "tt" is the typical
corner at 1.2 V and 27 C. `doc/datasheet.rst` has the least figures too.

| Row | Limit | Worst | Where | tt | Status |
|---|---|---|---|---|---|
| function_typical, worst sample error | at most 1 % | 0.101 % | tt | 0.101 % | met |
| function_corners | at most 1 % | 0.133 % | ff_cold | 0.101 % | met |
| gain_error | within 0.5 % | +0.144 % | ff_cold | +0.093 % | met |
| settling, 0.1% of full scale | at most 2.2 us | 1.68 us | ss_cold | 1.17 us | met |
| settling_1v0 (stretch) | at most 2.2 us | 2.22 us | ss_cold, 1.0 V | 1.99 us | missed, stretch |
| output_cm | within 30 mV | -12.5 mV | ff_hot | +6.2 mV | met |
| output_cm_mismatch, mean and 3 sigma of 20 samples | within 30 mV | 21.1 mV | tt | | met |
| phase_margin, amplify | at least 55 deg | 73.6 deg | ff_cold | 75.6 deg | met |
| phase_margin_reset | at least 45 deg | 67.4 deg | ff_cold | 69.9 deg | met |
| phase_margin_cm | at least 45 deg | 68.7 deg | ff_cold | 71.1 deg | met |
| startup, bias | at most 20 us | 7.59 us | ss_cold | 0.06 us | met |
| sfdr | at least 62 dB | 89.6 dB | tt | 89.6 dB | met |
| noise, input-referred estimate | at most 200 uV | 212.5 uV | ss_hot | | open |
| supply_current | at most 24 uA | 23.58 uA | tt | 23.58 uA | met |
| mux_leakage, 70 C | at most 1 nA | 0.46 nA | ff_hot | 0.17 nA | met |
| model_agreement, settled differential output | at most 2 mV | 0.38 mV | ss_hot | 0.08 mV | met |
| logic_bench, failures | 0 | 0 | | | met |
| flow_setup, slow and fast Liberty, 5% derate | at least 0 ns | 1242 ns | | | met |
| flow_hold | at least 0 ns | 0.15 ns | | | met |
| flow_routed, violations | 0 | 0 | | | met |
| hold_reset_vg, after 60 us of held reset | at most 5 mV | 4.60 mV | ff_hot | 0.08 mV | met |
| hold_reset_readout | at most 1 mV | 0.010 mV | ss_cold | 0.001 mV | met |
| mux_amplify_vg_read | at most 0.5 mV | 0.148 mV | ss_cold | 0.034 mV | met |
| test_short_inputs, input difference left | at most 5 % | 3.64 % | ss_cold | | met |
| test_offset_cm, held amplify on shorted inputs | within 30 mV | -18.4 mV | ss_cold | | met |
| test_readout, each mux readout in its window | at most 1 mV | 0.58 mV | ss_cold | | met |
| model_gain_error, from the model's parameters | within 0.5 % | +0.149 % | ff_cold | +0.108 % | met |

The rows from hold_reset_vg down are the project's own, from the design review, the
production test and the model. The run also printed, without a row: the stage ready (virtual
grounds within 5 mV of `vg_ref` at the end of every reset) one to three periods after the
sequencer's precharge ends, the noise estimate's parts at ss_hot (passive share 83.8 uV, reset
term 149.5 uV, amplify term 151 uV), and the model's common-mode difference (up to 12.9 mV at
ss_hot, see the datasheet). The noise row is open after three recorded attempts, each in
`doc/failures/`. `signoff/core.toml` holds the core's DRC, LVS and open-loop gain, and
`signoff/crossed.toml` the cases that fail at crossed corners (`doc/corners.rst`). The open
items, each with its reason, are in `signoff/pending`.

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
