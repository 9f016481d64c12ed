"""Input-referred noise estimate of the stage from .noise in each phase.

ngspice has no periodic noise analysis, so each phase is taken as stationary at its own
operating point. The reset term is the charge that the virtual grounds hold when the reset
switches open, sum of C (v(vg) - v(plate)) over every capacitor on them, over Cf, and the
amplify term is the output noise. Each source is counted once: every device stays in the
reset integral and no kT/C is added, and the passive share printed beside it is the
root-sum-square of the sampling network's own per-device integrals. Both phases are also
split into device groups, found by the nets each device touches.
"""

import math
import os
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, os.path.join(BENCHES, "post"))
from logs import first_failure  # noqa: E402

# virtual ground, output and sampling node of each side
SIDES = (("vgp", "outp", "xp"), ("vgn", "outn", "xn"))
BAND = "dec 20 1 1g"
CHARGE_NODE = "q_reset"

KIT = "sky130_fd_pr__"
KIT_CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

# Top-level instances of the linearized stage by noise group. Inside the others, a device
# belongs to the sampling network when its channel touches a virtual ground or an inner
# plate of a sampling capacitor, which holds for a flat extracted core too. Elements at
# the top level itself are the testbench's probes and DC paths.
PASSIVE_INSTANCES = ("xrsp", "xrsn", "xdivider")
OTHER_INSTANCES = ("xbias", "xclockgen", "xmux", "xvgref", "xrvcm", "xrclk", "xrpre")

# Noise groups in the order they are printed, and the opamp nets that define them. Inside
# the core, an opamp net is xopamp.NET in the schematic and xopamp_NET in the extracted
# netlist. The opamp's ports are the core's, so they keep their own names.
GROUPS = ("loads", "pair", "tail", "second_stage", "nulling", "sense", "sampling", "other")
OPAMP = "xopamp"
FIRST_OUTPUTS = ("firstp", "firstn")
INPUTS = ("vgp", "vgn")
OUTPUTS = ("oap", "oan")
MILLER = ("millerp", "millern")

NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "j": 3, "k": 0,
               "l": 2, "m": 4, "q": 3, "r": 2, "s": 4, "v": 2, "w": 2}
TOKEN = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FIGURE = re.compile(r"^(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class NoiseError(Exception):
    pass


class Leaf:
    """A primitive element or kit device of the flattened netlist."""

    def __init__(self, path, kind, model, nodes, values, origin):
        self.path, self.kind, self.model = path, kind, model
        self.nodes, self.values, self.origin = nodes, values, origin

    def is_capacitor(self):
        return self.kind == "c" or self.model in KIT_CAPACITORS


# Netlist reading

def statements(text, source):
    """(origin, tokens) of each logical line, with comments and control blocks left out."""
    result = []
    control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not result:
                raise NoiseError(f"{source}:{number}: continuation with no line before it")
            origin, joined = result[-1]
            result[-1] = (origin, joined + " " + line[1:])
        else:
            result.append((f"{source}:{number}", line))

    tokenized = []
    for origin, line in result:
        line = re.sub(r"\s*=\s*", "=", line)
        if line.count("'") % 2 or line.count('"') % 2 or line.count("{") != line.count("}"):
            raise NoiseError(f"{origin}: unreadable netlist line: {line}")
        tokenized.append((origin, TOKEN.findall(line)))
    return tokenized


class Netlist:
    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()

    def read(self, text, source):
        body = None
        for origin, tokens in statements(text, source):
            card = tokens[0].lower()
            if card == ".subckt":
                if body is not None:
                    raise NoiseError(f"{origin}: nested .subckt")
                if len(tokens) < 2:
                    raise NoiseError(f"{origin}: unreadable netlist line: {' '.join(tokens)}")
                ports = [token.lower() for token in tokens[2:]
                         if "=" not in token and token.lower() != "params:"]
                name, body = tokens[1].lower(), []
                # ngspice keeps the first definition of a name and ignores the others
                self.subcircuits.setdefault(name, (ports, body))
            elif card == ".ends":
                if body is None:
                    raise NoiseError(f"{origin}: .ends with no .subckt")
                body = None
            elif card in (".include", ".inc", ".lib"):
                raise NoiseError(f"{origin}: {card} is not followed here")
            elif card == ".global":
                self.globals.update(token.lower() for token in tokens[1:])
            elif card.startswith("."):
                continue
            else:
                (self.top if body is None else body).append((origin, tokens))
        if body is not None:
            raise NoiseError(f"{source}: .subckt with no .ends")
        return self

    def flatten(self):
        leaves = []
        self._visit(self.top, "", {}, leaves, 0)
        return leaves

    def _visit(self, body, prefix, ports, leaves, depth):
        if depth > 20:
            raise NoiseError(f"subcircuits nested too deep under {prefix}")

        def resolve(node):
            node = node.lower()
            if node in ("0", "gnd"):
                return "0"
            if node in self.globals:
                return node
            return ports.get(node, prefix + node)

        for origin, tokens in body:
            name = tokens[0].lower()
            kind = name[0]
            line = " ".join(tokens)
            positional = [token for token in tokens[1:] if "=" not in token]
            values = [token.lower() for token in tokens[1:] if "=" in token]
            if kind == "x":
                if len(positional) < 2:
                    raise NoiseError(f"{origin}: unreadable netlist line: {line}")
                model = positional[-1].lower()
                nodes = [resolve(node) for node in positional[:-1]]
                if model in self.subcircuits:
                    inner_ports, inner_body = self.subcircuits[model]
                    if len(inner_ports) != len(nodes):
                        raise NoiseError(f"{origin}: {len(nodes)} nodes for the "
                                         f"{len(inner_ports)} ports of {model}")
                    self._visit(inner_body, prefix + name + ".", dict(zip(inner_ports, nodes)),
                                leaves, depth + 1)
                elif model.startswith(KIT):
                    leaves.append(Leaf(prefix + name, "x", model, nodes, values, origin))
                else:
                    raise NoiseError(f"{origin}: no subcircuit {model}")
            elif kind in NODE_COUNTS:
                count = NODE_COUNTS[kind]
                if len(positional) < count:
                    raise NoiseError(f"{origin}: unreadable netlist line: {line}")
                nodes = [resolve(node) for node in positional[:count]]
                rest = [token.lower() for token in positional[count:]]
                leaves.append(Leaf(prefix + name, kind, None, nodes, rest + values, origin))
            else:
                raise NoiseError(f"{origin}: unknown element {tokens[0]}")


def read_netlists(paths):
    netlist = Netlist()
    for path in paths:
        with open(path) as handle:
            netlist.read(handle.read(), os.path.basename(path))
    return netlist


# Capacitors on the virtual grounds

def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES[match.group(2)]


def element_capacitance(leaf):
    """Farads of a C element written with a plain value, times its multiplier."""
    fields = list(leaf.values)
    value, multiplier = None, 1.0
    try:
        for field in fields:
            if field.startswith("m="):
                multiplier = spice_number(field[2:])
            elif field.startswith("c=") and value is None:
                value = spice_number(field[2:])
            elif "=" not in field and value is None:
                value = spice_number(field)
            else:
                raise ValueError(field)
    except ValueError:
        value = None
    if value is None or not value > 0 or not multiplier > 0:
        raise NoiseError(f"{leaf.origin}: unreadable capacitor value on {leaf.path}: "
                         f"{' '.join(fields)}")
    return value * multiplier


def virtual_ground_capacitors(leaves):
    """Capacitors on each virtual ground as {vg: [(leaf, other plate)]}."""
    found = {side[0]: [] for side in SIDES}
    for leaf in leaves:
        touching = [vg for vg in found if vg in leaf.nodes[:2]]
        if not touching:
            continue
        if leaf.model and leaf.model.startswith(KIT + "cap") and not leaf.is_capacitor():
            raise NoiseError(f"{leaf.origin}: capacitor model {leaf.model} on a virtual ground "
                             "is not handled")
        if not leaf.is_capacitor():
            continue
        if leaf.kind == "x":
            sizes = {value.split("=")[0] for value in leaf.values}
            if not {"w", "l"} <= sizes:
                raise NoiseError(f"{leaf.origin}: capacitor {leaf.path} needs w and l")
        first, second = leaf.nodes[:2]
        for vg in touching:
            if first != second:
                found[vg].append((leaf, second if first == vg else first))

    for vg, members in found.items():
        if not members:
            raise NoiseError(f"no capacitor on {vg}")
        paths = [leaf.path for leaf, _ in members]
        twice = sorted({path for path in paths if paths.count(path) > 1})
        if twice:
            raise NoiseError(f"capacitor found twice on {vg}: {', '.join(twice)}")
    return found


def kit_key(leaf):
    return " ".join([leaf.model] + leaf.values)


def capacitor_deck(header, keys):
    lines = ["* capacitor values at the corner", f".include {header}"]
    for index, key in enumerate(keys):
        lines += [f"xref{index} ref{index} 0 {key}", f"vref{index} ref{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(keys)):
        lines += [f"let c_ref{index} = mag(i(vref{index}))/(2*pi*1e6)", f"print c_ref{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_values(found, measured):
    """{vg: {other plate: farads}}, kit capacitors from the measured copies."""
    values = {}
    for vg, members in found.items():
        plates = values.setdefault(vg, {})
        for leaf, other in members:
            if leaf.kind == "c":
                farads = element_capacitance(leaf)
            else:
                key = kit_key(leaf)
                if key not in measured:
                    raise NoiseError(f"no measured value for {leaf.path} ({key})")
                farads = measured[key]
            plates[other] = plates.get(other, 0.0) + farads
    return values


def side_capacitors(values):
    """Cf and C1 of each side, as {vg: (cf, c1)}."""
    result = {}
    for vg, out, sampling in SIDES:
        cf, c1 = values[vg].get(out, 0.0), values[vg].get(sampling, 0.0)
        if not cf > 0:
            raise NoiseError(f"no capacitor from {vg} to {out}")
        if not c1 > 0:
            raise NoiseError(f"no capacitor from {vg} to {sampling}")
        result[vg] = (cf, c1)
    return result


def signal_gain(values):
    sides = side_capacitors(values)
    return sum(c1 / cf for cf, c1 in sides.values()) / len(sides)


def charge_source(values):
    """Noiseless source whose voltage is the differential frozen charge over Cf."""
    sides = side_capacitors(values)
    parts = []
    for vg, _, _ in SIDES:
        terms = []
        for other, farads in sorted(values[vg].items()):
            difference = f"v({vg})" if other == "0" else f"(v({vg})-v({other}))"
            terms.append(f"{farads:.9e}*{difference}")
        parts.append("(" + "\n+ + ".join(terms) + f")/{sides[vg][0]:.9e}")
    return f"b{CHARGE_NODE} {CHARGE_NODE} 0 v = {parts[0]}\n+ - {parts[1]}"


# Noise groups

def passive_leaves(leaves, values):
    """Paths of the sampling network's own devices (switches, divider, sources)."""
    sides = side_capacitors(values)
    plates = set(values)
    # an inner plate holds a real share of the charge, a parasitic coupling does not
    for vg, plate_values in values.items():
        plates.update(other for other, farads in plate_values.items()
                      if "." in other and farads >= 0.1 * sides[vg][0])
    passive = set()
    for leaf in leaves:
        top = leaf.path.split(".")[0]
        if top in PASSIVE_INSTANCES:
            passive.add(leaf.path)
        elif top in OTHER_INSTANCES or "." not in leaf.path or leaf.is_capacitor():
            continue
        elif set(channel(leaf)) & plates:
            passive.add(leaf.path)
    return passive


def channel(leaf):
    model = leaf.model or ""
    if (leaf.kind == "m" or "fet_" in model) and len(leaf.nodes) >= 3:
        return [leaf.nodes[0], leaf.nodes[2]]
    if is_resistor(leaf):
        return leaf.nodes[:2]
    return []


def is_resistor(leaf):
    return leaf.kind == "r" or "__res_" in (leaf.model or "")


def is_fet(leaf):
    return (leaf.kind == "m" or "fet_" in (leaf.model or "")) and len(leaf.nodes) >= 4


def polarity(leaf):
    name = leaf.model or (leaf.values[0] if leaf.values else "")
    for kind in ("nfet", "pfet"):
        if kind in name:
            return kind
    raise NoiseError(f"{leaf.origin}: {leaf.path} is neither an nfet nor a pfet")


def opamp_net(net):
    """The opamp's name for a net, or None for a net of another cell."""
    head, _, name = net.rpartition(".")
    if not head:
        return net
    if head.rpartition(".")[2] == OPAMP:
        return name
    if name.startswith(OPAMP + "_"):
        return name[len(OPAMP) + 1:]
    return None


def resistor_chains(leaves):
    """Resistors in series, as [(paths, end nets)].

    Magic extracts a long resistor as a string of segments, so a string is classified by
    the nets at its two ends. A joint is a net with two resistor ends and nothing else but
    capacitors, which the extraction puts on every segment.
    """
    resistors = [leaf for leaf in leaves if is_resistor(leaf)]
    touched = {"0"}
    for leaf in leaves:
        if is_resistor(leaf):
            touched.update(leaf.nodes[2:])
        elif not leaf.is_capacitor():
            touched.update(leaf.nodes)

    joints = {}
    for leaf in resistors:
        for net in leaf.nodes[:2]:
            if net not in touched:
                joints.setdefault(net, []).append(leaf.path)
    inner = {net: paths for net, paths in joints.items() if len(paths) == 2}

    parent = {leaf.path: leaf.path for leaf in resistors}

    def root(path):
        while parent[path] != path:
            path = parent[path]
        return path

    for paths in inner.values():
        for path in paths[1:]:
            parent[root(path)] = root(paths[0])

    chains = {}
    for leaf in resistors:
        paths, ends = chains.setdefault(root(leaf.path), ([], set()))
        paths.append(leaf.path)
        ends.update(net for net in leaf.nodes[:2] if net not in inner)
    return list(chains.values())


def device_groups(leaves, values):
    """Noise group of every leaf, as {path: group}.

    Each rule runs over the whole netlist before the next one, and the first rule to name a
    device wins, so the order of the netlist lines does not matter.
    """
    passive = passive_leaves(leaves, values)
    groups = {}
    core = []
    for leaf in leaves:
        top = leaf.path.split(".")[0]
        if leaf.path in passive:
            groups[leaf.path] = "sampling"
        elif top in OTHER_INSTANCES or "." not in leaf.path:
            groups[leaf.path] = "other"
        else:
            core.append(leaf)
    core_paths = {leaf.path for leaf in core}
    fets = [leaf for leaf in core if is_fet(leaf)]
    chains = [(paths, ends) for paths, ends in resistor_chains(leaves)
              if set(paths) <= core_paths]

    def named(nets, names):
        return any(opamp_net(net) in names for net in nets)

    def to_body(net, body):
        return [paths for paths, ends in chains if ends == {net, body}]

    def sourced(net, leaf):
        return net == leaf.nodes[3] or bool(to_body(net, leaf.nodes[3]))

    def claim(paths, group):
        for path in paths:
            groups.setdefault(path, group)

    # transistors named by their own nets
    for leaf in fets:
        ends, gate, kind = channel(leaf), leaf.nodes[1], polarity(leaf)
        if kind == "nfet" and named(ends, FIRST_OUTPUTS):
            claim([leaf.path], "loads")
        elif kind == "pfet" and opamp_net(gate) in INPUTS:
            claim([leaf.path], "pair")
        elif kind == "pfet" and any(opamp_net(end) == "tail" and sourced(other, leaf)
                                    for end, other in (ends, ends[::-1])):
            claim([leaf.path], "tail")
        elif kind == "nfet" and opamp_net(gate) in FIRST_OUTPUTS:
            claim([leaf.path], "second_stage")
        elif kind == "pfet" and named(ends, OUTPUTS):
            claim([leaf.path], "second_stage")

    # cascodes on the drains of the second-stage nfets
    drains = {net for leaf in fets
              if groups.get(leaf.path) == "second_stage" and polarity(leaf) == "nfet"
              for net in channel(leaf) if not sourced(net, leaf)}
    cascodes = [leaf for leaf in fets if leaf.path not in groups and polarity(leaf) == "nfet"
                and set(channel(leaf)) & drains]
    claim([leaf.path for leaf in cascodes], "second_stage")

    # Cascode bias. Only a gate net of the opamp's own counts, because the present
    # cascodes take their gate from the pair's tail, whose devices have groups of their own.
    bias = {leaf.nodes[1] for leaf in cascodes
            if "." in leaf.nodes[1] and opamp_net(leaf.nodes[1]) is not None}
    claim([leaf.path for leaf in fets if set(channel(leaf)) & bias], "second_stage")
    for paths, ends in chains:
        if ends & bias:
            claim(paths, "second_stage")

    # resistors in a grouped transistor's source
    for group in GROUPS:
        for leaf in fets:
            body = leaf.nodes[3]
            if groups.get(leaf.path) == group and body not in channel(leaf):
                for net in channel(leaf):
                    for paths in to_body(net, body):
                        claim(paths, group)

    # resistor strings named by their end nets
    for paths, ends in chains:
        if named(ends, MILLER):
            claim(paths, "nulling")
        elif named(ends, ("loadgate",)) and named(ends, FIRST_OUTPUTS):
            claim(paths, "sense")

    for leaf in core:
        groups.setdefault(leaf.path, "other")

    empty = [group for group in GROUPS if group != "other" and group not in groups.values()]
    if empty:
        raise NoiseError(f"no device falls in {', '.join(empty)}")
    return groups


# ngspice runs

def simulate(deck, folder, name, timeout=3600):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except FileNotFoundError:
        raise NoiseError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise NoiseError(f"ngspice timed out on {path}") from None
    log = run.stdout + run.stderr
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as handle:
        handle.write(log)
    check_log(log, log_path, run.returncode)
    return log


def check_log(log, where, returncode=0):
    if returncode != 0:
        raise NoiseError(f"ngspice exited with {returncode}, see {where}")
    line = first_failure(log, (r"using klu",))
    if line is not None:
        raise NoiseError(f"ngspice: {line} (see {where})")


def figures(log):
    return {name.lower(): float(value) for name, value in FIGURE.findall(log)}


def block(log, name):
    """Text between the markers that the deck echoes around one analysis."""
    match = re.search(rf"^begin {name}\s*$(.*?)^end {name}\s*$", log, re.M | re.S)
    if not match:
        raise NoiseError(f"ngspice printed no {name} block")
    return match.group(1)


def reset_lines(source):
    """Control lines for the reset integral with ngspice's per-device integrals."""
    return [f"noise v({CHARGE_NODE}) {source} {BAND} 1",
            "echo begin reset", "print all", "echo end reset", *density_lines("reset")]


def amplify_lines(source):
    return [f"noise v(outp,outn) {source} {BAND} 1",
            "echo begin amplify", "print all", "echo end amplify", *density_lines("amplify")]


def density_lines(phase):
    """Output noise density of the last .noise, in V/sqrt(Hz), to noise_PHASE.dat.

    ngspice leaves the integrated plot current after .noise, and the spectrum is the plot
    before it.
    """
    return ["setplot previous", "set wr_singlescale", "set wr_vecnames",
            f"wrdata noise_{phase}.dat onoise_spectrum"]


def integrals(log, phase):
    """Output rms noise of a phase and of each noise device, in volts."""
    text = block(log, phase)
    for line in text.splitlines():
        if line.strip().lower().startswith("onoise_total") and not FIGURE.match(line.strip()):
            raise NoiseError(f"unreadable line in the {phase} phase: {line.strip()}")
    values = {name: value for name, value in figures(text).items()
              if name.startswith("onoise_total")}
    if "onoise_total" not in values:
        raise NoiseError(f"ngspice printed no onoise_total for the {phase} phase")
    total = values.pop("onoise_total")
    names = {name[len("onoise_total") + 1:]: value for name, value in values.items()}
    # a device's own generators are printed beside it as DEVICE_GENERATOR (resistors) or
    # DEVICE.GENERATOR (BSIM4)
    devices = {name: value for name, value in names.items()
               if not any(name[:cut] in names and name[cut] in "_."
                          for cut in range(1, len(name)))}
    if not devices:
        raise NoiseError(f"ngspice printed no per-device noise integrals in the {phase} phase")
    if any(value < 0 or math.isnan(value) for value in devices.values()) or math.isnan(total):
        raise NoiseError(f"negative or nan noise integral in the {phase} phase")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=1e-3, abs_tol=1e-15):
        raise NoiseError(f"per-device integrals of the {phase} phase add to {summed:.4e} V, "
                         f"not {total:.4e} V")
    return total, devices


def device_leaf(device, paths):
    """Netlist path of the leaf that holds an ngspice noise device."""
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    parts = path.split(".")
    for end in range(len(parts), 0, -1):
        candidate = ".".join(parts[:end])
        if candidate in paths:
            return candidate
    raise NoiseError(f"noise device {device} is not in the netlist")


def passive_share(devices, leaves, values):
    paths = {leaf.path for leaf in leaves}
    passive = passive_leaves(leaves, values)
    power = sum(value ** 2 for device, value in devices.items()
                if device_leaf(device, paths) in passive)
    return math.sqrt(power)


def group_shares(devices, total, groups):
    """Root-sum-square of the per-device integrals in each noise group, in volts."""
    paths = set(groups)
    power = dict.fromkeys(GROUPS, 0.0)
    for device, value in devices.items():
        power[groups[device_leaf(device, paths)]] += value ** 2
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total, rel_tol=1e-3, abs_tol=1e-15):
        raise NoiseError(f"noise groups add to {summed:.4e} V, not {total:.4e} V")
    return {group: math.sqrt(value) for group, value in power.items()}


def group_figures(phase, shares, gain):
    """Input-referred share of each group in microvolts."""
    return {f"{phase}_{group}_uv": shares[group] / gain * 1e6 for group in GROUPS}


def estimate(reset, passive, amplify, gain):
    """Input-referred figures in microvolts."""
    return {
        "vn_passive_uv": passive / gain * 1e6,
        "vn_reset_uv": reset / gain * 1e6,
        "vn_amplify_uv": amplify / gain * 1e6,
        "vn_input_uv": math.hypot(reset, amplify) / gain * 1e6,
    }


def hand_passive(values, kelvin):
    """kT(C1 + C2 + Cf)/Cf^2 a side, differential, over the signal gain, in microvolts.

    Every capacitor on the virtual ground counts, the wire load too.
    """
    sides = side_capacitors(values)
    power = sum(BOLTZMANN * kelvin * sum(values[vg].values()) / sides[vg][0] ** 2
                for vg in sides)
    return math.sqrt(power) / signal_gain(values) * 1e6


# Stage

def deck(title, includes, values, control):
    """Deck with the reset charge source over the included netlists."""
    return "\n".join([
        f"* {title}",
        *[f".include {path}" for path in includes],
        charge_source(values),
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def stage_deck(header, netlist, values):
    control = [
        f".include {os.path.join(BENCHES, 'batteries.control')}",
        "alter @vsigp[acmag] = 1",
        f".include {os.path.join(BENCHES, 'op_reset.control')}",
        *reset_lines("vsigp"),
        f".include {os.path.join(BENCHES, 'op_amplify.control')}",
        *amplify_lines("vsigp"),
    ]
    includes = [header, netlist, os.path.join(BENCHES, "linear.spice")]
    return deck("noise estimate of the stage", includes, values, control)


def measure_kit_capacitors(found, header, folder):
    keys = sorted({kit_key(leaf) for members in found.values() for leaf, _ in members
                   if leaf.kind != "c"})
    if not keys:
        return {}
    printed = figures(simulate(capacitor_deck(header, keys), folder, "capacitors", 600))
    measured = {}
    for index, key in enumerate(keys):
        value = printed.get(f"c_ref{index}")
        if value is None or not value > 0:
            raise NoiseError(f"ngspice printed no value for {key}")
        measured[key] = value
    return measured


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if name not in os.environ]
    if missing:
        print(f"noise: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        netlist = read_netlists([netlist_path, os.path.join(BENCHES, "linear.spice")])
        leaves = netlist.flatten()
        if any(CHARGE_NODE in leaf.nodes for leaf in leaves):
            raise NoiseError(f"the netlist already has a node {CHARGE_NODE}")
        found = virtual_ground_capacitors(leaves)
        values = capacitor_values(found, measure_kit_capacitors(found, header, folder))
        gain = signal_gain(values)

        groups = device_groups(leaves, values)

        log = simulate(stage_deck(header, netlist_path, values), folder, "noise")
        reset, reset_devices = integrals(log, "reset")
        amplify, amplify_devices = integrals(log, "amplify")
        passive = passive_share(reset_devices, leaves, values)
        results = estimate(reset, passive, amplify, gain)
        results.update(group_figures("reset", group_shares(reset_devices, reset, groups), gain))
        results.update(group_figures("amplify", group_shares(amplify_devices, amplify, groups),
                                     gain))
        hand = hand_passive(values, kelvin)
    except (OSError, ValueError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("note: estimate from .noise at each phase's operating point, "
          "not a periodic noise analysis")
    print(f"note: passive share by hand, kT C/Cf^2 a side with C every capacitor on the "
          f"virtual ground, is {hand:.4g} uV; signal gain C1/Cf is {gain:.4f}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
