Miller capacitance against settling under mismatch
==================================================

At the re-centred operating point (19.9 uA at tt, virtual ground at 0.2 V, C4 plate on
``vcm``) the noise estimate read 211.5 uV at ss_hot on the schematic with the 25 um Miller
capacitors of the first design. The Miller capacitance sets the amplify noise band, and the
settling time constant with it.

=========  ==========  ===============  ==========================
Miller     Reset cap   Noise (ss_hot)   Settling at ss_cold
=========  ==========  ===============  ==========================
25 um      30 um       211.5 uV         1.27 us
30 um      30 um       195.7 uV         1.43 us
30 um      40 um       191.6 uV         1.43 us
31.5 um    40 um       188.2 uV         1.62 us
35 um      30 um       184.7 uV         2.10 us
40 um      30 um       176.7 uV         2.83 us
=========  ==========  ===============  ==========================

The built opamp has 31.5 um Miller and 40 um reset capacitors (the loads and second stage
were widened afterwards): 190.5 uV on the extracted core, and 1.66 us of settling at ss_cold
nominal. Under mismatch at ss_cold the slowest of ten samples took 2.08 us on the schematic
and 2.46 us on the extracted core, where two samples miss 2.2 us. Those samples draw the
least current (14.6 uA against 16.2 uA nominal).

With 28 um Miller capacitors the ten samples settle within 1.83 us on the schematic, but the
noise estimate reads 199.7 uV, which leaves no room for the extraction (+2.3 uV at 31.5 um).
The settling row under mismatch stays open with the noise row met.

Seen in ``signoff sim signoff/stage.toml noise --schematic --corner ss_hot`` and ``step
--schematic --corner ss_cold`` (and ``--samples 10``) with scratch copies of the opamp netlist.
