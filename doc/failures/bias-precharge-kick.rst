Bias start-up read 38 us at ff_hot
==================================

With the bias core at half a unit a branch, the startup testbench read 37.98 us at ff_hot on
the schematic, against 20 us, while the other corners read 5 to 10 us. The bias itself had
settled by 20 us. About 5 us after precharge ended the unit's VSG dipped by 1% (4.8 mV of
0.49 V) for one period. Precharge now leaves ``cmfb`` about 30 mV from its reset charge, and
each refresh shares the refresh capacitor's charge with ``pbias``. At half the branch current
the bias diode holds ``pbias`` half as firmly as before, and at ff_hot 1% of VSG is only
4.9 mV.

The ``pbias`` bypass went from 31.5 um to 44.5 um (about 4 pF). Start-up is then 12.1 us at
ff_hot and 8.9 to 11.9 us at the other corners on the schematic, and 15.0 us at worst on the
extracted core.

Seen in ``signoff sim signoff/stage.toml startup --schematic`` at four corners, with a scratch
copy of the testbench that writes the unit's VSG and ``precharge``.
