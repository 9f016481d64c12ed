// Time unit of the co-simulated gate netlist, which Yosys writes without one
`timescale 1ns / 1ps
