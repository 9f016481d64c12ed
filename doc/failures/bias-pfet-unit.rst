The beta multiplier cannot mirror through pfet_01v8
===================================================

The bias unit was first specified as a pfet_01v8 of W = 4 um, L = 3 um at 1.0 uA. Its threshold in the kit is near 1.0 V, so the diode-connected unit of the beta multiplier would sit at a gate voltage of about 0.05 V at tt and 1.2 V, which leaves the 4-unit NMOS under it with no drain voltage at all. At ss, 1.1 V and 0 C the device does not reach 1.0 uA even with its gate on ``vss``.

Both PMOS devices of the bias are now pfet_01v8_lvt of the same size, and ``pbias`` is the gate voltage of that lvt unit. It sits about 0.62 V below ``vdd`` at tt and leaves the NMOS side more than 0.25 V of drain voltage at ss_cold. Every current source on ``pbias`` must use the lvt unit too.

Seen in a DC sweep of the unit device at tt, ss_cold and ff_hot with the corner headers that signoff writes.
