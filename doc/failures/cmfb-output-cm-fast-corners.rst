Output common mode 35 mV low at the fast corners
================================================

With the O-CMEC trim set for tt (C4 = 4 C3 plus a 5.3 um trim unit), the step bench ended amplify with the output common mode 0.8 mV low at tt but 35.3 mV low at ff_cold and 32.4 mV low at ff_hot, against a limit of 30 mV. The slow corners were within 6 mV.

The output common mode is not at rest when amplify ends. After each phase change the CM loop overshoots and rings with a period of about 2 us, because the first-stage common mode (set through the 2.8 Mohm sense resistors onto the load gates) is kicked by the Miller capacitors at every output CM step and recovers in microseconds. At tt the output CM peaks near 0.609 V and passes 0.6 V on the way down as amplify ends. At ff_cold it peaks 1 us earlier and is already 35 mV down, falling by about 10 mV per 0.25 us. The virtual grounds end reset 7 mV high there as well, and the sampling network multiplies both errors (vocm = vg2 + 4 (vg2 - vg1) + 2 x1 - 4 x2).

The trim unit is now 6.1 um, which raises ``vg`` in amplify by about 1.6 mV and the output common mode by about 8 mV at every corner. The figures are then +7.9 mV at tt, +8.1 (ss_cold), +3.1 (ss_hot), -26.8 (ff_cold) and -23.9 mV (ff_hot). This centres the corners and does not remove the spread. That needs a better-damped CM loop, for example a faster first-stage CM node.

Seen in `signoff sim signoff/stage.toml step` at the four corners, and in scratch copies of that bench that save ``cmfb``, ``tail``, the load gate node and the first-stage outputs.

The ringing itself was later removed by halving the CM sense resistors, and the C4 trim was
set again for the settled common mode (cmfb-held-reset-vg.rst). The step testbench then reads
-6.0 to +11.0 mV over the corners.
