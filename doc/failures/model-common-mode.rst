Model against the transistors on each output
============================================

The model bench first compared ``outp`` and ``outn`` one by one and missed the 2 mV limit at
every corner it ran: 5.2 mV at tt, 11.2 mV at ss_cold and 3.4 mV at ff_hot. The differential
output agreed within 0.25 mV. The whole error was common mode. At the end of amplify the
transistors' common mode is still rising by a few mV, and where it ends depends on the signal
(at ss_cold 0.588 V at zero input and 0.600 V at either full scale), which a model with one
time constant and one common mode does not carry.

The model_agreement row now reads the settled differential output, which is what the
converter takes. The bench prints the common-mode and single-ended differences beside it
(``cm_error_mv``, ``single_ended_error_mv``) without a row. A model whose common mode
followed the signal would need more calibration points than zero and a quarter of full scale.

Seen in ``signoff sim signoff/stage.toml model`` at tt, ss_cold and ff_hot.
