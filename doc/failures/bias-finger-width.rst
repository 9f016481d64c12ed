Degeneration resistor sized in the wrong simulator mode
=======================================================

The first value of the degeneration resistor (114 um of res_high_po_0p69) was found in a scratch ngspice run without the ``ngbehavior=hsa`` setting that signoff uses. In that mode the 4-finger NMOS (W = 4 um, nf = 4) carried only 2.8 times the current of the W = 1 um unit instead of 4 times. Through ``signoff sim`` the stronger device gave 1.69 uA a branch instead of 1.0 uA.

The resistor is now 161 um (about 76 kohm), found with signoff's own ``.spiceinit`` in the scratch folder, and the bias gives 1.00 uA in the mirror unit at tt. Scratch runs for any cell with ``nf`` above 1 need the same setting.

Seen in ``signoff sim signoff/stage.toml blk_bias --corner tt`` (``i_unit_ua`` = 1.69 with the first resistor).
