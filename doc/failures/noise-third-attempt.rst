Noise still 6% over the limit with one reset capacitor a side
=============================================================

Third attempt at the noise row, and the opamp as built. It keeps the second attempt's eight-unit
tail, sixteen-device pair at the replica's density, 64 um loads and 25 um Miller capacitor, with
one 30 um reset capacitor a side on the Miller node as in the first circuit. The estimate reads
212.3 uV at ss_hot: 85 uV passive share, 147.2 uV in the reset term and 152.9 uV in the amplify
term. Every other row of the stage is met at every corner, with the supply current at 23.6 uA
against 24 uA at tt.

Why the row stays out of reach at this supply current:

- The opamp's input-referred density is set by the first-stage current. In the kit's model the
  weak-inversion loads make about 4qI of drain noise, 2.6 times the pair's noise power, and the
  loads cannot leave weak inversion because their gate voltage is the first stage's output
  level (the pair keeps 229 mV of VSD at ff_hot against the 168 mV it needs).
- The noise band is the loop bandwidth that settling needs (1.2 MHz at ss_cold in amplify, with
  1.61 us of settling against 2.2 us). A Miller capacitor 1.96 times the first circuit's gave
  2.07 us of settling at ss_cold.
- The reset term can only be cut by a larger reset-phase capacitance, and every picofarad of it
  also loads the common-mode loop in reset (second attempt).
- The tail already takes the last 3 uA under the supply limit. Halving the amplify term's
  power would need roughly twice the first-stage current.

Seen in `signoff run signoff/stage.toml` on the schematic (212.3 uV at ss_hot; all other stage
rows met), and in scratch copies of the noise bench with ngspice's per-device summary.
