Bias unit out of headroom at 1.1 V
==================================

The bias unit (pfet_01v8, W = 4 um, L = 3 um, 1 uA) needs a VSG of 1.15 V at tt and 1.20 V at
ss and 0 C, because the threshold of a long pfet_01v8 in the kit is near 1 V. At ss_cold the
bench's diode-connected fixture therefore puts `pbias` at -0.10 V, and at ss_hot at -3 mV, which
no bias circuit on a 1.1 V supply can deliver. The tail and the output sources of the opamp then
carry less than their design current at the slow corners.

The fix belongs to the bias contract, not to the opamp. A pfet_01v8_lvt unit of the same size
needs 0.75 V at ss_cold, but with L = 3 um it lowers the second stage's common-mode gain by
about 3.5 dB in a scratch run, so the unit's length would have to be chosen together with it.

Shown by the `pbias` level of the bench fixture at ss_cold and ss_hot, from an operating point of
benches/blocks/opamp.sp run through signoff's corner headers.

The bias unit is now a pfet_01v8_lvt of the same size, and every PMOS current source of the
stage uses it. The A2cm it costs was won back by the cascode of the second stage
(opamp-cm-gain.rst).
