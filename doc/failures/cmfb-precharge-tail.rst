Precharge through the opamp tail leaves the holding capacitor 0.26 V off
========================================================================

The first cut tied ``tail`` to ``tail_ref`` and ``cmfb`` to ``pbias`` while ``precharge`` was high, with the holding capacitor straight across ``cmfb`` and ``tail``. During precharge the output common mode runs open loop to the rail, so the virtual grounds sit near 0.6 V in reset and the opamp tail near 1.0 V. A minimum lvt transmission gate is nearly off at that level, and the opamp's 5 uA tail is stronger than the 1.25 uA replica anyway, so the holding capacitor was charged to ``pbias - 0.99 V`` instead of ``pbias - 0.73 V`` and ``tail_ref`` itself was pulled up by 0.1 V. After release the refresh needed more than 30 us to bring the virtual ground within 20 mV of ``vg_ref``.

The holding capacitor now reaches ``tail`` through a wide transmission gate (``Mlink``) that opens during precharge, while a second gate ties its lower plate to ``tail_ref``. The replica is no longer loaded and the capacitor starts at ``pbias - tail_ref``.

Seen in the cmfb block bench at tt with a scratch transistor-level opamp: ``vg`` of 0.63 V at the end of precharge and 0.28 V thirty microseconds later.
