Second stage at 13/5 of the load pulls the virtual ground low
=============================================================

The cascoded second stage was drawn at 13/5 of the first-stage load (W = 104 um, 26 fingers) on the guess that its lower device, with only 0.14 to 0.24 V across it under the cascode, would need the extra width to reach 6 uA. It did not. The six PMOS units per side then had to run about 0.5 uA above their bias current, so the stage balanced with ``cmfb`` about 7 mV below ``pbias`` at the end of reset. The VG-CMFB holds ``cmfb - tail`` at ``pbias - tail_ref``, so the tail sat 7 mV below ``tail_ref``, and because the pair's sources follow the gates with a gain of about 0.77 (body effect), the virtual grounds settled 9 to 10 mV below ``vg_ref`` in both phases.

The second stage is now exactly 12/5 of the load (W = 96 um, 24 fingers of 4 um, like the load's). With the O-CMEC trim unchanged (5.3 um), the virtual grounds at tt then end reset 1.7 mV above ``vg_ref`` and amplify within 0.1 mV of it, and the output common mode is within 1 mV of 0.6 V. Phase margins are unchanged (74 degrees in amplify, 73 in reset).

Seen in a scratch copy of the step bench at tt that saves ``vgp``, ``vgn``, ``cmfb``, ``tail``, ``pbias`` and ``tail_ref``, and in `signoff sim signoff/stage.toml step --corner tt` (vocm_err_mv of -6.5 before the change and -0.8 after).

This held only for clocked resets. A long held reset settles at the DC balance, where the
12/5 stage needed ``cmfb`` 10 mV above ``pbias``, and the second stage went back to 13/5
together with faster CM sense resistors (cmfb-held-reset-vg.rst).
