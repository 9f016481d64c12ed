"""Sequencer logic bench: the testbench around the stage model and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl"))
import synth  # noqa: E402

WORK = os.path.join("build", "logic")
TOOLS = ("iverilog", "vvp", "yosys")
TIMEOUT = 600

FAIL = re.compile(r"FAIL \d+\.\d+ us: [!-~][ -~]*$")
CHECKS = re.compile(r"checks = \d+$")
SUMMARY = re.compile(r"failures = (\S*)$")


class BenchError(Exception):
    pass


def count_failures(text):
    """Failures of one simulation log, which must end in a summary line that agrees with it."""
    failed = 0
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if summary is not None:
            raise BenchError(f"line after the summary: {line}")
        match = SUMMARY.match(line)
        if match:
            if not match.group(1).isdigit():
                raise BenchError(f"unreadable summary: {line}")
            summary = int(match.group(1))
        elif FAIL.match(line):
            failed += 1
        elif not CHECKS.match(line):
            raise BenchError(f"unexpected line: {line}")
    if summary is None:
        raise BenchError("no summary line")
    if summary != failed:
        raise BenchError(f"summary of {summary} failures after {failed} failed checks")
    return summary


def run(command, log):
    """Run a tool, keep its output in log and return it; a non-zero exit is an error."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s, see {log}")
    with open(log, "w") as out:
        out.write(result.stdout)
        out.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def synthesize(liberty, netlist):
    try:
        synth.synthesize(liberty, [netlist], os.path.join(WORK, "yosys.log"))
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    with open(netlist) as text:
        cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", text.read(), re.M)
    if not cells:
        raise BenchError(f"{netlist} holds no sky130_fd_sc_hd cells")


def simulate(name, sources, defines=()):
    binary = os.path.join(WORK, f"{name}.vvp")
    run(["iverilog", "-g2012", *defines, "-o", binary, *sources],
        os.path.join(WORK, f"{name}.compile.log"))
    start = time.monotonic()
    output = run(["vvp", "-n", binary], os.path.join(WORK, f"{name}.log"))
    failures = count_failures(output)
    print(f"{name}: {failures} failures in {time.monotonic() - start:.1f} s")
    return failures


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd")
    liberty = os.path.join(kit, "lib", "sky130_fd_sc_hd__ss_n40C_1v28.lib")
    models = [os.path.join(kit, "verilog", name)
              for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in [liberty, *models]:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    os.makedirs(WORK, exist_ok=True)

    netlist = os.path.join(WORK, "sequencer_gates.v")
    synthesize(liberty, netlist)

    # Functional cell models; UNIT_DELAY puts 1 ns on each flip-flop
    failures = simulate("sequencer_tb", ["model/stage.sv", "rtl/sequencer.sv",
                                         "tests/logic/sequencer_tb.sv"])
    failures += simulate("reset_rtl", ["tests/logic/reset_tb.sv", "rtl/sequencer.sv"])
    failures += simulate("reset_gates", ["tests/logic/reset_tb.sv", netlist, *models],
                         ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
