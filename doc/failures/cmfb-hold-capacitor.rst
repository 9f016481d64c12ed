A larger hold capacitor slowed the common-mode loop
===================================================

Within one phase ``cmfb`` follows ``tail`` only through the hold capacitor, against about 1.2 pF
of output-source gates, so the VG-CMFB loop passes roughly a third of a virtual-ground change on to
``cmfb``. Doubling the hold capacitor (31.4 um) changed no corner's output common mode by more
than 4 mV. Four times (44.4 um) left the refresh capacitor a fifth of the hold one, and at sf_cold
the virtual ground ended reset at 128 mV instead of 200 mV, because the loop had not converged
30 us after precharge.

The hold capacitor stays at 22.2 um. The residual common-mode spread came from the C4 plate's
reference (cmfb-vg-ref-dip.rst and cmfb-plate-switch-vcm.rst), not from this ratio.

Seen in ``signoff sim signoff/stage.toml step --schematic`` at five corners and
``signoff sim signoff/crossed.toml step --schematic`` at sf_cold and fs_hot.
