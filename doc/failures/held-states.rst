Held reset and held amplify away from the clocked levels
========================================================

After the re-centring the production-test rows missed on the extracted core:
hold_reset_vg read +4.73 mV at ss_cold and -6.97 mV at ff_hot (limit 5 mV), the held amplify
of the offset readout -90.6 mV of output common mode at ss_cold (limit 30 mV), and the outp
readout in the gain slot 2.68 mV (limit 1 mV). The clocked rows are met.

In a held state the stage sits at its DC balance with no phase edge. In held reset the second
stage balances its six source units at the 0.2 V reset level with ``cmfb`` away from
``pbias``, and the VG-CMFB loop, whose gain from the virtual ground to ``cmfb`` is about one,
turns that into a virtual-ground offset. The cascodes now sit on their own diode rather than
the tail, so the balance moves differently with the corner than in the first design, and the
spread (11.7 mV) is wider than the band. In held amplify the free-running refresh restores
``cmfb - tail`` to its reset relation every period, which removes the share of the ``cmfb``
step that the C4 trim unit supplies in normal clocking. The virtual grounds then move about
18 mV and the output common mode five times that.

No fix has been tried yet. The levers are the cascode diode's size (the lower device's
drain voltage in reset), and a refresh that holds its last sample while the amplify phase is
held.

Seen in ``signoff run signoff/stage.toml`` (hold and testmode testbenches).
