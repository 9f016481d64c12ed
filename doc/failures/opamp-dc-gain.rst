Opamp DC gain short of 75 dB
============================

The differential DC gain is 67.2 dB at tt and 61.8 dB at ff_hot, against a target of 75 dB.
The first stage is limited by the input pair itself. With the load's VGS near 0.49 V and the tail
at 0.73 V, the pair sits at a VSD of 0.24 V, where each 5/1 device has a gds of about 0.37 uS, so
the pair alone holds the first stage to a gain of about 20. The second stage gives about 45 dB at
L = 4 um, and longer devices gain little because their VGS rises and takes VSD from the pair.

Raising the CM sense resistors from 1 to 2 MOhm and the second stage from L = 3 to 4 um brought
the gain from 66 to 67 dB. A load made of a diode half and a cross-coupled half per side (no
resistors) gave another 1.4 dB but cost 4 to 5 degrees of phase margin and made the gain depend
on the matching of the halves, so we kept the resistors. The remaining gap is open. The finite
gain alone leaves a gain error of about 0.23% at tt and 0.45% at ff_hot in a scratch transient of
a 0.5 V differential step.

Shown by `signoff sim signoff/stage.toml blk_opamp` at every corner (dc_gain_db).

The fix was to give the pair more headroom and the second stage a cascode. The loads went to
W = 40 um, L = 2 um, which lowers their VGS and raises the pair's VSD to 308 mV at tt and
239 mV at ff_hot. The second stage went to L = 2 um with an nfet_01v8_lvt cascode (W = 40 um,
L = 1 um) whose gate sits on ``tail``, which tracks the pair's source and needs no extra bias
branch. The sense resistors grew to 3000 um of res_high_po_0p35, later 1500 um (cmfb-held-reset-vg.rst). The block testbench then gives
75.8 to 80.0 dB over the five corners, with 70 degrees or more of amplify phase margin. The
cascode closes when an output falls below about 0.35 V, which costs gain only at the very end
of the swing and in reset, where the output sits at 0.15 V.
