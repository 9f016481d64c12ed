Virtual grounds end reset 6.5 mV from vg_ref at ss_cold
=======================================================

In the first circuit the startup testbench never saw the stage ready at ss_cold: at the end of
every reset the virtual-ground common mode sat 6.4 to 6.5 mV above ``vg_ref`` against its 5 mV
test, after a slow supply ramp as in normal clocking. The other corners ended within 2 mV.

The error has two parts.

The static part is the one a held reset shows (4.4 mV at ss_cold in the first circuit). The
VG-CMFB is a proportional loop, so a current imbalance in the second stage at the reset level
leaves ``cmfb`` away from ``pbias`` and the virtual grounds away from ``vg_ref``. At 1.1 V and
0 C the tail's current units (pfet_01v8_lvt, W = 4 um, L = 3 um) have only 0.28 V across them,
twice their 0.14 V saturation voltage, while the output sources have 0.95 V. At the same
gate voltage the sources then carry about 2.5% more, relative to the tail and so to the loads
and the second stage, than at tt, where the tail has 0.47 V. The loop absorbs that by holding
``cmfb`` 3 mV above ``pbias``, which moves the virtual grounds by about 3.4 mV. A scratch run of
the hold bench with every PMOS unit at W = 8 um, L = 6 um (bias cell included) cut the held
error at ss_cold from 4.2 to 1.6 mV. It was not adopted, because it puts four times the gate
capacitance of the twelve output sources on ``cmfb`` and slows the common-mode loop, which is
already what limits the output common mode at ss_cold (noise-reset-capacitors.rst).

The dynamic part is the common-mode loop in reset. Its unity-gain frequency at ss_cold is only
about 150 kHz, so the 0.45 V step of the output common mode at each reset is not finished when
reset ends, and that residue added about 2 mV in the first circuit.

With the present opamp and the O-CMEC ratio set for the output common mode (C4/C3 = 20/3),
the charge that ``cmfb`` receives at the start of reset brings the outputs to their reset level
before reset ends. On the extracted core the startup testbench now reads the stage ready at
12.5 us at every corner, with the last reset ending 3.6 mV from ``vg_ref`` at ss_cold and
4.0 mV at ff_hot. The held error is 4.0 mV at ss_cold and 4.6 mV at ff_hot, within the
hold_reset_vg row's 5 mV but with little margin.

Seen in `signoff run signoff/stage.toml` on the extracted core, and in scratch copies of the
step and hold benches that save ``vgp``, ``vgn``, ``tail``, ``cmfb``, ``pbias``, ``vg_ref`` and
``tail_ref``.
