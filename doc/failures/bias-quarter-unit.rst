A bias core at a quarter unit started too slowly
================================================

For the supply current's spread the bias core's matched devices went to four times their area.
The first try also ran each branch at a quarter of the unit (pfets W = 4 um, L = 12 um) to save
current. With the resistor set for a 0.87 uA unit at tt (res_high_po, L = 600 um), the bias took
14.6 us to start at tt and 16.2 us at ss_cold after the ramp, against 20 us, because the 2 pF
bypass on ``pbias`` then charges from a quarter of the current.

The branches run at half a unit (pfets W = 6 um, L = 9 um, nfets W = 2 and 8 um, L = 6 um, 365 um
of resistor): 7 us at tt and 8.2 us at ss_cold in the bias block testbench.

Seen in ``signoff sim signoff/stage.toml blk_bias --schematic`` at tt and ss_cold.
