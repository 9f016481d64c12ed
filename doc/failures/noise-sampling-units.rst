Larger sampling units leave the opamp's noise untouched
=======================================================

First attempt at the noise row. With the estimate on charge (every device in the reset
integral, no kT/C added), the first circuit reads 236 uV at ss_hot with its 19.2 um units.
The sampling units were grown to 23.5 um (1.1 pF at tt, 1.26 pF at ss_hot), which lowers the
passive share from about 100 to 85 uV. The estimate then read 251.7 uV at ss_hot: 165.3 uV in
the reset term and 189.8 uV in the amplify term, so larger units alone are far from 200 uV.

The per-device breakdown from ngspice shows where the rest comes from. In amplify the two
first-stage loads give 213 uV each at the output and the sixteen pair devices 133 uV a side,
so the loads carry 2.6 times the pair's noise power. Both sit in weak inversion at about the
same current, but the kit's model gives the loads close to 4qI of drain noise, and the
pfet_01v8_lvt pair reaches only 15 to 16 A/V per A of gm/Id at 70 C against 22 for the loads.
Making the pair twice as wide raised its gm/Id by 7% and lowered the estimate by 1.4 uV. Moving
the loads from W/L = 20 to 10 changed nothing measurable.

Seen in scratch copies of the noise bench at ss_hot with ngspice's per-device summary, and in
`signoff sim signoff/stage.toml noise --corner ss_hot` (251.7 uV).
