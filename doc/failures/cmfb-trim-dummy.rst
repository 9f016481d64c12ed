A trim-sized dummy broke met4 spacing
=====================================

The O-CMEC array first mirrored the C4 trim unit with a dummy of the same size. Moving the
trim from 3.4 um to 2.95 um after extraction gave four errors in Magic's full rules
(met4.2, spacing under 0.3 um), from the strap that joins a dummy's strip to its top plate,
which assumed a full-size cell; 2.9, 3.0 and 3.1 um failed the same way. The trim unit's
mirror place now holds a full-size dummy, so only the trim unit itself changes size. C4 is
common to both sides, so the array's left-right balance for C3p and C3n is unchanged.

Seen in ``make layout``.
