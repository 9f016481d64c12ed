#!/usr/bin/env python3
"""Synthesis of the sequencer onto sky130_fd_sc_hd with Yosys."""

import argparse
import os
import subprocess
import sys

SOURCE = "rtl/sequencer.sv"
TOP = "sequencer"


def commands(liberty, outputs):
    """Yosys commands; outputs are paths ending in .json or .v."""
    # The lpflow and probe cells are left out, as in the stock flow. Registers that synthesis
    # merges (hold_reset and mux_sel1 are equal) would join two ports on one net, so each
    # such port gets a buffer.
    script = [
        f"read_slang {SOURCE}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -dont_use *lpflow* -liberty {liberty}",
        f"abc -dont_use *lpflow* -dont_use *probe* -liberty {liberty}",
        "opt_clean -purge",
        "insbuf -buf sky130_fd_sc_hd__buf_2 A X",
    ]
    for path in outputs:
        if path.endswith(".json"):
            script.append(f"write_json {path}")
        elif path.endswith(".v"):
            script.append(f"write_verilog -noattr {path}")
        else:
            raise ValueError(f"{path}: not a .json or .v netlist")
    return "; ".join(script)


def synthesize(liberty, outputs, log):
    """Run Yosys; raises RuntimeError when it fails or writes nothing."""
    if not os.path.isfile(liberty):
        raise RuntimeError(f"missing {liberty}")
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    # abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["yosys", "-q", "-p", commands(liberty, outputs)],
                                    stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                    timeout=600)
    except FileNotFoundError:
        raise RuntimeError("yosys not found") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"yosys timed out, see {log}") from None
    if result.returncode != 0:
        raise RuntimeError(f"yosys exited with {result.returncode}, see {log}")
    for path in outputs:
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise RuntimeError(f"yosys wrote no {path}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("outputs", nargs="+")
    args = parser.parse_args()
    try:
        synthesize(args.liberty, args.outputs, args.log)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"synth.py: {error}")


if __name__ == "__main__":
    main()
