The pfet_01v8 bias unit has no headroom at 1.1 V
================================================

The bias unit is a pfet_01v8 of W = 4 um, L = 3 um carrying 1.0 uA. In the kit's models this device needs a source-gate voltage of about 1.15 V for 1.0 uA at tt and 27 C, so ``pbias`` sits at about 0.05 V on a 1.2 V supply. At ss and 0 C the same device carries only 0.22 uA with its gate at ``vss`` and 1.1 V across it, so no ``pbias`` gives the unit current there. The pfet_01v8_lvt of the same size carries 1.0 uA at about 0.6 V at tt and 0.7 V at ss and 0 C.

The cmfb cell uses the bias unit for its replica tail (W = 5 um, L = 3 um) and passes ``pbias`` to the refresh and precharge switches, whose transmission gates work at any level from ``vss`` to ``vdd``. Changing the unit to the lvt device moves ``cmfb`` to about 0.6 V, which is the level that the switch sizing of the cell assumes for its worst case.

Seen in a DC sweep of the unit device at tt, ss (1.1 V, 0 C) and ff (1.3 V, 70 C).
