Output common mode during precharge upsets the cmfb charge
==========================================================

With ``cmfb`` held at ``pbias`` the second stage has no common-mode control, so the outputs sit near the supply until precharge ends. When the loop takes over, the outputs fall to their reset level of 0.15 V and the two C3 capacitors move about 2 x 0.1 pF x 0.93 V of charge onto the ``cmfb`` node. Since that node is isolated, the charge is taken from the holding capacitor, which loses about 0.1 V, and the virtual ground then starts 0.1 V high and recovers only at the refresh rate. A precharge that ends in amplify has the same problem through C4, whose plate is then at ``vss`` instead of ``vg_ref``.

Precharge now clamps both outputs to ``vss`` with nfet_01v8 switches, and parks the C4 plate at ``plate_preset`` (``vcm/3``, 0.2 V) instead of either phase level. The 0.15 V that the outputs are short of their reset level costs 2 C3 x 0.15 V, and raising the plate by 0.05 V above ``vg_ref`` returns C4 x 0.05 V, which is the same charge when C4 = 6 C3. The node then holds its normal reset charge when precharge ends, whichever phase it ends in.

Seen in the cmfb block bench at tt with a scratch transistor-level opamp: the virtual ground started 0.17 V high after precharge. With the clamp and preset it starts within 3 mV of its settled value.

Since the C4 plate takes its reset level from ``vcm`` (cmfb-vg-ref-dip.rst), precharge parks it
there, at its reset level, and ``plate_preset`` is gone. A preset that matched the charge would
need about 0.87 V, above ``vcm``. ``cmfb`` therefore starts 2 C3 x 0.2 V, about 30 mV, from its
reset charge, which the refresh removes over several periods. In the startup testbench the
virtual grounds end the first reset after precharge 7 to 49 mV from ``vg_ref`` and are within
13 mV of it six periods later.
