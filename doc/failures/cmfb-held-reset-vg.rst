Virtual grounds 11 to 15 mV high after a long held reset
=========================================================

With the second stage at 12/5 of the load, the hold bench read the virtual-ground common mode 12.6 mV above ``vg_ref`` at tt, 15.3 mV at ss_cold and 10.9 mV at ff_hot after 60 us of held reset, against a limit of 5 mV. Clocked resets ended within 2 mV of ``vg_ref`` at tt.

In a held reset the stage sits at its DC balance. At the 0.15 V reset level the cascode is closed and the lower device has only about 0.15 V across it, while the six output sources have about 1 V across them. The second stage then balanced with ``cmfb`` 10.4 mV above ``pbias`` at tt (12.0 mV at ss_cold, 10.3 mV at ff_hot). The VG-CMFB holds ``cmfb - tail`` at ``pbias - tail_ref``, so the tail sat 9 to 13 mV above ``tail_ref`` and the virtual grounds followed it. A clocked reset hid this because the first-stage common mode was still recovering from the phase change when reset ended. At tt the load gates ended reset 2.9 mV above their DC level, which raised the second-stage current and brought ``cmfb`` down to 2.3 mV above ``pbias``. Held and clocked resets therefore differed by about 10 mV.

We fixed the DC balance and made the first-stage common mode settle within a phase, so that clocked and held resets end at the same level:

- The second stage went to 13/5 of the load (W = 104 um, 26 fingers), which brings ``cmfb`` to between 1 and 5 mV above ``pbias`` in held reset.
- The CM sense resistors went from 3000 um to 1500 um (1.4 Mohm each). The load gates then settle within a phase, and the output common mode no longer rings through the end of amplify.
- The replica tail went from W = 5.2 um to 4.95 um, which centres the held error between ss_cold (+4.4 mV) and ff_hot (-4.2 mV).
- With the common mode settled, the O-CMEC must supply the DC step of ``cmfb`` between the phases. The C4 trim went from 6.1 um to 12.3 um, so C4 is about 7.2 C3 and ``cmfb`` falls slightly in amplify.

The hold bench then reads 0.2 (tt), 4.4 (ss_cold), 0.1 (ss_hot), 0.8 (ff_cold) and 4.2 mV (ff_hot). The step bench's output common-mode error went from a range of -26.8 to +8.1 mV to one of -6.0 to +11.0 mV over the corners, and the CM phase margin at tt rose from 60 to 77 degrees.

Seen in `signoff sim signoff/stage.toml hold` at the five corners, and in scratch copies of the hold and step benches that save ``cmfb``, ``tail``, ``tail_ref``, ``pbias``, the first-stage outputs and the load gate node.
