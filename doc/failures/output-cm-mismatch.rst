Output common mode under mismatch at tt and ss_hot
==================================================

The locked row holds the mean and three sigma of the output common mode over 20 mismatch
samples within 30 mV, at tt and at ss_hot. The first design read -57.3 mV at ss_hot (sigma
11.2 mV) and 26.7 mV at tt once the step testbench read the small-signal periods too. Three
attempts were made at the re-centred operating point.

1. Replica doubled (two input devices a side on two tail units), with the C4 plate still on
   ``vg_ref``. Saving the virtual grounds showed that most of the spread was a static
   virtual-ground offset from the replica, which the doubling cut from sigma 10.7 mV to
   8.0 mV at ss_hot: -28.2 mV on the schematic (10 samples). The nominal common mode was
   24 mV apart between tt and ss_hot, so tt could not be held at the same time.
2. C4 plate on ``vcm`` through transmission gates (cmfb-vg-ref-dip.rst,
   cmfb-plate-switch-vcm.rst), with 25 um Miller capacitors. The common mode then settled
   within amplify and read 17.4 mV at tt and -20.1 mV at ss_hot on the schematic (10 samples
   each, sigma 3.3 and 6.5 mV). This opamp gave 211.5 uV of noise.
3. The built core, with 31.5 um Miller capacitors for the noise row: 31.86 mV at tt and
   -29.98 mV at ss_hot on the extracted core (mean and three sigma of 20 samples each), with
   the trim unit set to 2.95 um.

The larger Miller capacitors move the first-stage common mode at every output step (the
outputs step by 0.4 V in common mode at each amplify), and it recovers through the load
gates over microseconds. At the slow corners the output common mode is still rising at the
end of amplify, so tt and ss_hot sit 36 mV apart on the extracted core, and the mismatch
adds its own spread on top. Capacitors across the sense resistors, which make the load gates
follow the common mode at once, were tried on the schematic and moved the two corners
further apart (40 mV with 10 um units, 30 mV with 20 um).

Seen in ``signoff sim signoff/stage.toml step --samples 10 --corner ss_hot`` (and ``tt``) on
the schematic for the first two attempts, and in ``signoff run signoff/stage.toml`` for the
third.
