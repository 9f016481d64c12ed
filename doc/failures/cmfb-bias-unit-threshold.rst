The pfet_01v8 bias unit has no headroom at 1.1 V
================================================

The replica tail was first drawn as the pfet_01v8 unit (W = 4 um, L = 3 um at 1.0 uA, here W = 5 um for 1.25 uA). In the kit's models this device needs a source-gate voltage of about 1.15 V for 1.0 uA at tt and 27 C, so ``pbias`` sat at about 0.05 V on a 1.2 V supply. At ss and 0 C the same device carries only 0.22 uA with its gate at ``vss`` and 1.1 V across it, so no ``pbias`` gives the unit current there.

The bias unit is now the pfet_01v8_lvt of the same size, which carries 1.0 uA at about 0.6 V of source-gate voltage at tt and 0.7 V at ss and 0 C, and the replica tail follows it. ``pbias`` and ``cmfb`` then sit between 0.35 V (ss_cold) and 0.82 V (ff_hot), which is why every switch on those nodes is a transmission gate sized for the middle of the supply.

Seen in a DC sweep of the unit device at tt, ss (1.1 V, 0 C) and ff (1.3 V, 70 C).
