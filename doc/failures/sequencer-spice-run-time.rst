Sequencer as SPICE in every power-up testbench
==============================================

The function and startup testbenches first ran the sequencer's gate netlist as SPICE on the
kit's cells, 69 cells beside the stage. The function testbench at tt went from 1 min 23 s
without the sequencer to more than 6 min with it, and the whole stage sign-off took 37 min
of wall time on 8 cores (160 min of CPU), over the 30 min that CI may take. The cells switch
at every clock edge and set the time step, and they double the number of devices.

Both testbenches now co-simulate the same gate netlist in Icarus (ngspice's d_cosim, the
kit's Verilog models of the cells), with a standard-cell buffer on the stage supply at each
output, and take 1 min 54 s and 1 min 14 s at tt. Only the test-mode testbench, which needs
the transistor-level drive of the control lines at ss_cold, keeps the SPICE netlist.

The first co-simulation clocked every register twice per edge: an adc_bridge with separate
``in_low`` and ``in_high`` reads the band between them as unknown, and Verilog takes both
0 to x and x to 1 as a rising edge. The bridge now has one threshold.

Seen in ``signoff run signoff/stage.toml`` (spec check 2051 s) and in a co-simulation whose
precharge fell after three periods instead of six.
