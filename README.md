# seabed-hold: reset-opamp sample-and-hold-and-gain stage

A 1.2 V fully differential sample-and-hold-and-gain stage on SKY130 for the 10-bit SAR
converter of a wearable patch. It samples an electrode or photodiode channel at
200 kS/s and hands the converter twice the input, settled to 0.1% by the end of each
amplify phase, from about 20 uA and a 1.1 to 1.3 V battery rail. No switch sits at
mid-rail: the opamp is reset to a virtual ground near 0.15 V, and virtual-ground
common-mode feedback with output common-mode error correction holds the output common
mode at 0.6 V (Sin, U and Martins, Generalized Circuit Techniques for Low-Voltage
High-Speed Reset- and Switched-Opamps, Sections II to IV).

```
            1k   +----------+ xp  +-----------------------+ outp
  inp  ---/\/\---| divider  |-----|  sampler              |------+---> SAR (2 pF)
  inn  ---/\/\---| r = 5/16 |-----|  C1 C2 Cf, switches   |---+--|---> SAR (2 pF)
                 +----------+ xn  +-----------------------+   |  |
                   S1 on ph2        vgp | vgn      ^ ^        |  |
                                        v          | |        |  |
                                  +-----------------------+   |  |
                                  | opamp, two-stage      |---+--+
                                  | Miller, PMOS lvt pair |
                                  +-----------------------+
                                     tail |   ^ cmfb
                                          v   |
  vcm ---/\/\-------------------> +-----------------------+
                                  | cmfb: replica pair,   |<-- outp, outn (O-CMEC)
                                  | VG-CMFB, O-CMEC       |
                                  +-----------------------+
  clk, hold_reset, hold_amplify --> clockgen --> ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
  bias (constant gm) --> pbias         mux: outp outn vgp vgn --> atest
```

## Results

FIGURES

## Set-up

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, xschem and the SKY130 PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure
is on the list of open items in `signoff/pending`.

Run the stage's testbenches at the typical corner and print the results table:

    make -j 4 typical

Pass the tests (netlists from the schematics, the measurement scripts' own tests, then
`signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs the Debian packages the tests use and calls `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/*.sch | leaf cells as xschem schematics |
| cells/stage.spice | the stage, hand-written SPICE with estimated wire loads |
| benches/*.sp | stage testbenches, plain ngspice decks |
| benches/blocks/*.sp | block testbenches used while designing |
| benches/post/ | measurement scripts: settling and gain, loop gain, FFT |
| benches/noise.py | noise estimate from .noise and kT/C |
| signoff/ | configuration, locked limits and the open items |
| tests/ | tests of the measurement scripts, their cases and the planted faults |
| doc/ | architecture, design review and design failures |
