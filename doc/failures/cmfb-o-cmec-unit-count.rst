Output common mode moves 36 mV per C4 unit
==========================================

With the opamp of the third noise attempt and C4 at seven units of C3's 6.9 um size, the step
testbench read the output common mode 3.8 to 17.4 mV high over the five corners. C4 was cut to
five units to centre it, on the belief (from the first circuit) that a unit moves the output
common mode by about 5 mV. The next run read -52.7 to -72.1 mV at every corner: one unit of
C4 moves it by about 36 mV.

The reason is the sampling network's gain on the virtual-ground levels. The output common mode
in amplify is 5 vg(amplify) - 4 vg(reset) + 0.45 V, and each C4 unit shifts the charge that
``cmfb`` gets at the phase change by 15 fC, about 6 mV on ``cmfb``, which the loop turns into
a millivolt or so of virtual-ground difference between the phases.

C3 and C4 are now three and twenty units of a 4 um unit (C4/C3 = 6.67, about the same 0.1 pF and
0.7 pF in total), one unit size for both. The step testbench then reads -8.8 to +6.1 mV over the
corners.

Seen in a scratch copy of the step bench at the five corners (seven units) and in
`signoff sim signoff/stage.toml step --samples 0` (five units, then three and twenty).
