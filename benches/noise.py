"""Input-referred noise estimate of the stage: .noise in each phase plus kT/C.

ngspice has no periodic noise analysis, so the phases are treated as stationary: the
reset-phase noise on the virtual grounds is held on C1 + C2 when reset opens, the
amplify-phase noise at the outputs is what the converter samples, and the thermal noise
of the sampling capacitors is added as kT/C. The three add as powers.
"""

import os
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


class NoiseError(Exception):
    pass


def sampler_capacitors(netlist_text):
    """(node a, node b, W, L, multiplier) of every MIM capacitor in the sampler subcircuit."""
    match = re.search(r"^\.subckt\s+sampler\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise NoiseError("no sampler subcircuit in the netlist")
    body = re.sub(r"\n\+", " ", match.group(0))
    capacitors = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[3].lower().endswith("cap_mim_m3_1"):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", line.lower()))
        try:
            width, length = float(params["w"]), float(params["l"])
            multiplier = float(params.get("m", params.get("mf", "1")))
        except (KeyError, ValueError):
            raise NoiseError(f"unreadable capacitor line: {line.strip()}") from None
        capacitors.append((fields[1].lower(), fields[2].lower(), width, length, multiplier))
    if not capacitors:
        raise NoiseError("no MIM capacitors in the sampler")
    return capacitors


def groups(capacitors):
    """Capacitors of the p side by role: feedback (to outp), input (to xp) and the rest on vgp."""
    roles = {"feedback": [], "input": [], "other": []}
    for a, b, width, length, multiplier in capacitors:
        if "vgp" not in (a, b):
            continue
        other = b if a == "vgp" else a
        role = "feedback" if other == "outp" else "input" if other == "xp" else "other"
        roles[role].append((width, length, multiplier))
    if not roles["feedback"] or not roles["input"]:
        raise NoiseError("no feedback or input capacitor on vgp")
    return roles


def deck(header, netlist, roles):
    reference = []
    for role, members in roles.items():
        for index, (width, length, multiplier) in enumerate(members):
            reference.append(f"xref_{role}_{index} ref_{role} 0 sky130_fd_pr__cap_mim_m3_1 "
                             f"W={width} L={length} MF={multiplier:g} m={multiplier:g}")
    measure = []
    for role in roles:
        if roles[role]:
            measure += [f"vref_{role} ref_{role} 0 dc 0 ac 1"]
    lines = [
        "* noise estimate of the stage",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(BENCHES, 'linear.spice')}",
        *reference, *measure,
        ".control",
        f".include {os.path.join(BENCHES, 'batteries.control')}",
        "ac lin 1 1meg 1meg",
        *[line for role in roles if roles[role]
          for line in (f"let c_{role} = mag(i(vref_{role}))/(2*pi*1e6)", f"print c_{role}")],
        "alter @vsigp[acmag] = 1",
        f".include {os.path.join(BENCHES, 'op_reset.control')}",
        "noise v(vgp,vgn) vsigp dec 20 1 1g",
        "let vn_reset = onoise_total",
        "print vn_reset",
        f".include {os.path.join(BENCHES, 'op_amplify.control')}",
        "noise v(outp,outn) vsigp dec 20 1 1g",
        "let vn_amplify = onoise_total",
        "print vn_amplify",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(log):
    values = {}
    for name in ("c_feedback", "c_input", "c_other", "vn_reset", "vn_amplify"):
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if found:
            values[name] = float(found[-1])
    for name in ("c_feedback", "c_input", "vn_reset", "vn_amplify"):
        if name not in values:
            raise NoiseError(f"ngspice printed no {name}")
    values.setdefault("c_other", 0.0)
    return values


def estimate(values, kelvin):
    """Input-referred rms noise in volts and its three parts."""
    sampling = values["c_input"] + values["c_other"]
    gain = values["c_input"] / values["c_feedback"]
    to_output = sampling / values["c_feedback"]
    ktc = (2 * BOLTZMANN * kelvin * sampling) ** 0.5 / values["c_feedback"] / gain
    reset = values["vn_reset"] * to_output / gain
    amplify = values["vn_amplify"] / gain
    total = (ktc ** 2 + reset ** 2 + amplify ** 2) ** 0.5
    return total, ktc, reset, amplify


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        with open(netlist) as handle:
            roles = groups(sampler_capacitors(handle.read()))
        path = os.path.join(folder, "noise.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, roles))
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                             timeout=3600)
        with open(os.path.join(folder, "noise.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
            raise NoiseError(f"ngspice failed, see {os.path.join(folder, 'noise.log')}")
        total, ktc, reset, amplify = estimate(parse(run.stdout), kelvin)
    except (KeyError, OSError, ValueError, NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("note: estimate from .noise in each phase plus kT/C, not a periodic noise analysis")
    print(f"vn_ktc_uv = {ktc * 1e6:.4g}")
    print(f"vn_reset_uv = {reset * 1e6:.4g}")
    print(f"vn_amplify_uv = {amplify * 1e6:.4g}")
    print(f"vn_input_uv = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
