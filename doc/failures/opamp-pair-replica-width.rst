Pair and replica of different widths offset the virtual grounds
===============================================================

For the noise work the tail was first raised to seven units with the pair at W = 7 um (four
devices a side), while the replica in the CMFB kept its W = 5 um devices at the same current
density. The linear operating point then put the virtual grounds 5.7 to 11.3 mV below
``vg_ref`` over the corners (tt -9.9 mV), against about +1.5 mV before. The pair's
source-gate voltage was 13 mV larger than the replica's at the same density, because the
kit's models give the two widths different thresholds. A second try with the tail made of
units W = 5 um wide (against the 4 um bias unit) moved every corner by about +10 mV instead,
because the current ratio of the two widths is not exactly 5/4.

The pair is now sixteen devices of the replica's size (W = 5 um, L = 1 um), and the tail and
the replica tail are made of the same W = 4 um, L = 3 um unit as the bias, eight and one of
them, so the pair runs at exactly the replica's density at every corner.

Seen in scratch copies of the stability testbench's operating point (reset phase, batteries
from a transient) at ss_cold, tt and ff_hot.
