import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("noise", os.path.join(ROOT, "benches", "noise.py"))
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)
CASES = os.path.join(ROOT, "tests", "cases")

UNIT = 1.2573e-12
MIM = "sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5"


def case(name):
    return os.path.join(CASES, name)


def read_log(name):
    with open(case(name)) as handle:
        return handle.read()


def leaves_of(name):
    return noise.read_netlists([case(name)]).flatten()


def unit_values(leaves):
    """Capacitors on the virtual grounds with each kit unit taken as UNIT times its m."""
    found = noise.virtual_ground_capacitors(leaves)
    measured = {}
    for members in found.values():
        for leaf, _ in members:
            if leaf.kind == "x":
                multiplier = float(dict(value.split("=") for value in leaf.values)["m"])
                measured[noise.kit_key(leaf)] = UNIT * multiplier
    return noise.capacitor_values(found, measured)


# Known answer

def test_sampled_switch_noise_is_kt_over_c(tmp_path):
    # An RC network at one temperature holds kT C of charge noise on a node with C to
    # every neighbour, whatever the resistors: here C1 + C2 + Cf = 5 pF, Cf = 1 pF, 300.15 K.
    leaves = leaves_of("noise_switch.spice")
    values = unit_values(leaves)
    text = noise.deck("sampled switch noise", [case("noise_switch.spice")], values,
                      noise.reset_lines("vxp"))
    log = noise.simulate(text, str(tmp_path), "switch", timeout=60)
    reset, devices = noise.integrals(log, "reset")
    passive = noise.passive_share(devices, leaves, values)
    gain = noise.signal_gain(values)
    figures = noise.estimate(reset, passive, 0.0, gain)

    output = math.sqrt(2 * noise.BOLTZMANN * 300.15 * 5e-12) / 1e-12
    assert output * 1e6 == pytest.approx(203.6, abs=0.1)
    assert reset == pytest.approx(output, rel=0.05)
    assert passive == pytest.approx(reset, rel=1e-3)
    assert len(devices) == 4
    assert gain == pytest.approx(2.0, rel=1e-12)
    assert figures["vn_input_uv"] == pytest.approx(101.8, rel=0.05)
    assert figures["vn_passive_uv"] == pytest.approx(figures["vn_reset_uv"], rel=1e-3)
    assert noise.hand_passive(values, 300.15) == pytest.approx(101.8, abs=0.1)


def test_reset_density_table_adds_up_to_the_integral(tmp_path):
    values = unit_values(leaves_of("noise_switch.spice"))
    text = noise.deck("sampled switch noise", [case("noise_switch.spice")], values,
                      noise.reset_lines("vxp"))
    reset, _ = noise.integrals(noise.simulate(text, str(tmp_path), "switch", timeout=60), "reset")
    with open(tmp_path / "noise_reset.dat") as handle:
        assert handle.readline().split() == ["frequency", "onoise_spectrum"]
        table = [[float(value) for value in line.split()] for line in handle]
    frequency = [row[0] for row in table]
    power = [row[1] ** 2 for row in table]
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e9)
    assert len(table) == 181
    integral = sum((frequency[k + 1] - frequency[k]) * (power[k + 1] + power[k]) / 2
                   for k in range(len(table) - 1))
    assert math.sqrt(integral) == pytest.approx(reset, rel=0.01)


def test_amplify_integrals_are_kt_over_c_on_each_output(tmp_path):
    # Each output holds kT/C on 1 pF whatever its resistors, so the differential output
    # is sqrt(2 kT/C) = 91.0 uV at 300.15 K.
    text = "\n".join(["* outputs with resistors and capacitors",
                      f".include {case('noise_outputs.spice')}", ".control",
                      "set num_threads=1", *noise.amplify_lines("vxp"), ".endc", ".end"]) + "\n"
    log = noise.simulate(text, str(tmp_path), "outputs", timeout=60)
    amplify, devices = noise.integrals(log, "amplify")

    assert math.sqrt(2 * noise.BOLTZMANN * 300.15 / 1e-12) * 1e6 == pytest.approx(91.0, abs=0.1)
    assert amplify * 1e6 == pytest.approx(91.0, rel=0.05)
    assert sorted(devices) == ["rn", "rp", "rx"]
    assert (tmp_path / "noise_amplify.dat").exists()


def test_charge_source_reads_inner_plates_by_their_hierarchical_names():
    values = unit_values(leaves_of("noise_switch.spice"))
    source = noise.charge_source(values)
    assert "(v(vgp)-v(xhalfp.bottom))" in source
    assert "(v(vgn)-v(xhalfn.bottom))" in source
    assert source.count("v(vgp)") == 3
    assert source.count("v(vgn)") == 3


# Capacitors and gain

def test_each_capacitor_counted_once_with_a_subcircuit_defined_twice():
    values = unit_values(leaves_of("noise_twice.spice"))
    assert values["vgp"] == pytest.approx(
        {"outp": UNIT, "xp": 2 * UNIT, "bottom_p": 2.5e-12, "0": 6e-15, "vgn": 0.5e-15},
        rel=1e-12)
    assert values["vgn"] == pytest.approx(
        {"outn": UNIT, "xn": 2 * UNIT, "bottom_n": 2.5e-12, "0": 6e-15, "vgp": 0.5e-15},
        rel=1e-12)


def test_capacitor_written_twice_fails():
    with pytest.raises(noise.NoiseError, match="found twice"):
        noise.virtual_ground_capacitors(leaves_of("noise_duplicate.spice"))


def test_signal_gain_is_c1_over_cf():
    values = unit_values(leaves_of("noise_twice.spice"))
    assert noise.signal_gain(values) == pytest.approx(2.0, rel=1e-12)
    figures = noise.estimate(300e-6, 200e-6, 400e-6, noise.signal_gain(values))
    assert figures["vn_reset_uv"] == pytest.approx(150.0)
    assert figures["vn_passive_uv"] == pytest.approx(100.0)
    assert figures["vn_amplify_uv"] == pytest.approx(200.0)
    assert figures["vn_input_uv"] == pytest.approx(250.0)


def test_one_reference_per_kind_of_kit_capacitor():
    found = noise.virtual_ground_capacitors(leaves_of("noise_twice.spice"))
    keys = sorted({noise.kit_key(leaf) for members in found.values() for leaf, _ in members
                   if leaf.kind == "x"})
    assert keys == [f"{MIM} mf=1 m=1", f"{MIM} mf=1 m=2"]
    text = noise.capacitor_deck("header.spice", keys)
    assert text.count("\nxref") == 2
    assert f"xref1 ref1 0 {MIM} mf=1 m=2" in text


def test_spice_numbers():
    assert noise.spice_number("6f") == pytest.approx(6e-15)
    assert noise.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert noise.spice_number("1meg") == pytest.approx(1e6)
    assert noise.spice_number("3m") == pytest.approx(3e-3)
    assert noise.spice_number("1.5e-13") == pytest.approx(1.5e-13)


# Noise groups

def test_sampling_network_devices_are_passive():
    leaves = leaves_of("noise_groups.spice")
    passive = noise.passive_leaves(leaves, unit_values(leaves))
    assert passive == {"xcore.xreset", "xcore.xground", "xrsp"}


def test_passive_share_from_per_device_integrals():
    leaves = leaves_of("noise_groups.spice")
    reset, devices = noise.integrals(read_log("noise_reset.log"), "reset")
    assert reset == pytest.approx(1.3e-4)
    assert devices == pytest.approx({
        "m.xcore.xpair.msky130_fd_pr__pfet_01v8_lvt": 1.2e-4,
        "m.xcore.xreset.msky130_fd_pr__nfet_01v8_lvt": 3e-5,
        "r.xrsp.x0.rbody": 4e-5,
    })
    assert noise.passive_share(devices, leaves, unit_values(leaves)) == pytest.approx(5e-5)


def test_noise_device_outside_the_netlist_fails():
    leaves = leaves_of("noise_groups.spice")
    with pytest.raises(noise.NoiseError, match="not in the netlist"):
        noise.passive_share({"m.xcore.xother.msky130_fd_pr__nfet_01v8": 1e-5}, leaves,
                            unit_values(leaves))


STAGE_GROUPS = {
    "loads": ["xcore.xopamp.xmln", "xcore.xopamp.xmlp", "xcore.xopamp.xrlp"],
    "pair": ["xcore.xopamp.xma", "xcore.xopamp.xmb"],
    "tail": ["xcore.xopamp.xmt"],
    "second_stage": ["xcore.xopamp.rdegp", "xcore.xopamp.xmcasc", "xcore.xopamp.xmcp",
                     "xcore.xopamp.xmnp", "xcore.xopamp.xmsp", "xcore.xopamp.xrcasc"],
    "nulling": ["xcore.xopamp.xrzp"],
    "sense": ["xcore.xopamp.xrcn", "xcore.xopamp.xrcp"],
    "sampling": ["xcore.xsampler.xmresetp", "xrsp"],
    "other": ["rfp", "vprobep", "xbias.xm3", "xcore.xcmfb.xmlinkp", "xcore.xopamp.xccasc",
              "xcore.xopamp.xccp", "xcore.xopamp.xmwp", "xcore.xsampler.xc1n",
              "xcore.xsampler.xc1p", "xcore.xsampler.xcfn", "xcore.xsampler.xcfp"],
}

EXTRACTED_GROUPS = {
    "loads": ["xcore.x3", "xcore.x4", "xcore.x5"],
    "pair": ["xcore.x1", "xcore.x2"],
    "tail": ["xcore.x0"],
    "second_stage": ["xcore.x10", "xcore.x11", "xcore.x12", "xcore.x13", "xcore.x14",
                     "xcore.x9"],
    "nulling": ["xcore.x15"],
    "sense": ["xcore.x6", "xcore.x7", "xcore.x8"],
    "sampling": ["xcore.x19", "xrsp"],
    "other": ["rfp", "vprobep", "xbias.xm3", "xcore.c0", "xcore.c1", "xcore.x16", "xcore.x17",
              "xcore.x18", "xcore.x20", "xcore.x21", "xcore.x22", "xcore.x23", "xcore.x24"],
}


def members(groups):
    found = {group: [] for group in noise.GROUPS}
    for path, group in groups.items():
        found[group].append(path)
    return {group: sorted(paths) for group, paths in found.items()}


def test_each_device_of_the_schematic_falls_in_its_group():
    leaves = leaves_of("noise_stage.spice")
    assert members(noise.device_groups(leaves, unit_values(leaves))) == STAGE_GROUPS


def test_extracted_core_is_grouped_by_its_net_names():
    leaves = leaves_of("noise_extracted.spice")
    assert members(noise.device_groups(leaves, unit_values(leaves))) == EXTRACTED_GROUPS


@pytest.mark.parametrize("name", ["noise_stage.spice", "noise_extracted.spice"])
def test_groups_do_not_depend_on_the_order_of_the_netlist(name):
    leaves = leaves_of(name)
    values = unit_values(leaves)
    assert noise.device_groups(leaves[::-1], values) == noise.device_groups(leaves, values)


def test_groups_add_up_to_each_phase():
    leaves = leaves_of("noise_stage.spice")
    groups = noise.device_groups(leaves, unit_values(leaves))
    log = read_log("noise_stage.log")
    reset, reset_devices = noise.integrals(log, "reset")
    amplify, amplify_devices = noise.integrals(log, "amplify")
    reset_shares = noise.group_shares(reset_devices, reset, groups)
    amplify_shares = noise.group_shares(amplify_devices, amplify, groups)

    assert reset == pytest.approx(3.078295e-4)
    assert amplify == pytest.approx(3.723399e-4)
    assert reset_shares == pytest.approx({
        "loads": 1.3e-4, "pair": 1e-4, "tail": 2e-5, "second_stage": 7e-5, "nulling": 5e-6,
        "sense": 5e-6, "sampling": 2.5e-4, "other": 3e-6}, rel=1e-6)
    assert amplify_shares == pytest.approx({
        "loads": 3e-4, "pair": 2e-4, "tail": 1e-6, "second_stage": 4e-5, "nulling": 3e-5,
        "sense": 5e-5, "sampling": 6e-5, "other": 6e-6}, rel=1e-6)
    assert math.hypot(*reset_shares.values()) == pytest.approx(reset, rel=1e-6)
    assert reset_shares["sampling"] == pytest.approx(
        noise.passive_share(reset_devices, leaves, unit_values(leaves)))

    figures = noise.group_figures("amplify", amplify_shares, 2.0)
    assert list(figures) == [f"amplify_{group}_uv" for group in noise.GROUPS]
    assert figures["amplify_loads_uv"] == pytest.approx(150.0)
    assert figures["amplify_pair_uv"] == pytest.approx(100.0)


# Failures

def test_groups_that_miss_the_total_fail():
    leaves = leaves_of("noise_stage.spice")
    groups = noise.device_groups(leaves, unit_values(leaves))
    amplify, devices = noise.integrals(read_log("noise_stage.log"), "amplify")
    with pytest.raises(noise.NoiseError, match="noise groups add to"):
        noise.group_shares(devices, amplify * 1.01, groups)


def test_amplify_block_with_no_per_device_lines_fails():
    with pytest.raises(noise.NoiseError, match="no per-device noise integrals in the amplify"):
        noise.integrals(read_log("noise_reset.log"), "amplify")


def test_amplify_device_outside_the_netlist_fails():
    leaves = leaves_of("noise_stage.spice")
    groups = noise.device_groups(leaves, unit_values(leaves))
    amplify, devices = noise.integrals(read_log("noise_amplify_stranger.log"), "amplify")
    with pytest.raises(noise.NoiseError, match="xmextra.* is not in the netlist"):
        noise.group_shares(devices, amplify, groups)


def test_unreadable_amplify_integral_fails():
    with pytest.raises(noise.NoiseError, match="unreadable line in the amplify phase"):
        noise.integrals(read_log("noise_amplify_garbled.log"), "amplify")


def test_netlist_without_the_opamp_nets_fails_to_group():
    leaves = leaves_of("noise_groups.spice")
    with pytest.raises(noise.NoiseError, match="no device falls in loads, tail, second_stage"):
        noise.device_groups(leaves, unit_values(leaves))


def test_per_device_integrals_that_miss_the_total_fail():
    with pytest.raises(noise.NoiseError, match="add to"):
        noise.integrals(read_log("noise_reset_sum.log"), "reset")


def test_truncated_log_fails():
    with pytest.raises(noise.NoiseError, match="no reset block"):
        noise.integrals(read_log("noise_reset_truncated.log"), "reset")
    with pytest.raises(noise.NoiseError, match="no amplify block"):
        noise.integrals(read_log("noise_reset_truncated.log"), "amplify")


def test_failed_operating_point_fails():
    with pytest.raises(noise.NoiseError, match="operating point failed"):
        noise.check_log(read_log("noise_reset_failed.log"), "noise_reset_failed.log")


def test_empty_log_fails():
    with pytest.raises(noise.NoiseError, match="no reset block"):
        noise.integrals("", "reset")


def test_capacitor_with_no_value_fails():
    leaves = leaves_of("noise_garbled.spice")
    found = noise.virtual_ground_capacitors(leaves)
    with pytest.raises(noise.NoiseError, match="unreadable capacitor value"):
        noise.capacitor_values(found, {})


def test_open_quote_fails():
    with pytest.raises(noise.NoiseError, match="unreadable netlist line"):
        leaves_of("noise_quote.spice")


def test_kit_capacitor_with_no_length_fails():
    with pytest.raises(noise.NoiseError, match="needs w and l"):
        noise.virtual_ground_capacitors(leaves_of("noise_no_length.spice"))


def test_virtual_ground_with_no_capacitor_fails():
    with pytest.raises(noise.NoiseError, match="no capacitor on vgn"):
        noise.virtual_ground_capacitors(leaves_of("noise_one_side.spice"))


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="ngspice"):
        noise.simulate(read_log("noise_broken.sp"), str(tmp_path), "broken", timeout=60)
