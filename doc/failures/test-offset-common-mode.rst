Offset readout away from the normal common mode
===============================================

The first production program went from the held reset straight into the held amplify of the
offset readout. After 80 us of held reset the virtual grounds sit about 4 mV below
``vg_ref`` at ss_cold (the hold_reset_vg row), and the amplify phase carries that into the
output common mode about five times over ((C1 + C2 + Cf)/Cf). The held amplify settled at
-28.4 mV from 0.6 V, inside the 30 mV band but 16 mV below the -12 mV of a held amplify
that follows a normal period.

The program now has two normal periods (slot SETTLE) with the inputs still shorted between
the held reset and the held amplify, so the offset is read at the normal output common mode.

Seen in ``signoff sim signoff/stage.toml testmode --corner ss_cold`` (``held_vocm_err_mv`` =
-28.4).
