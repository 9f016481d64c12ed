Second-stage common-mode gain below 40 dB
=========================================

The gain from `cmfb` to the output common mode is 38.5 to 38.9 dB over the five corners, short of
the 40 dB that keeps the output CM shift between the phases small. The PMOS sources are fixed as
bias units (gm of about 70 uS for 6 uA), and the nfet_01v8_lvt second stage reaches an Early
voltage of only about 8 V at L = 4 um in the models as signoff runs them.

A longer second stage helps only slowly. L = 6 um gives 40.8 dB at tt, but the loads must run at
the same density and L, so their VGS rises and the input pair falls to a VSD of 126 mV at ff_hot,
below the 168 mV (4kT/q + 50 mV) that it needs there. We kept L = 4 um, where the pair has 171 mV
at ff_hot. The residual shift of `cmfb` that balances the second stage is -1.0 mV at 0.6 V output
and +5.4 mV at 0.15 V output (tt), so the phases differ by about 6.4 mV.

Shown by `signoff sim signoff/stage.toml blk_opamp` at every corner (cm_gain_db, pair_vsd_mv).

The cascoded second stage described in opamp-dc-gain.rst also fixed this. Its output resistance
no longer depends on the nfet's short Early voltage, and the block testbench gives 40.3 to
44.6 dB of A2cm over the five corners with the pfet_01v8_lvt bias unit.
