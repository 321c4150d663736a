# ============================================================================
# test_bench_netlist.py    device roles and probes of the rect bench
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rudrect.bench import netlist
from rudrect.bench.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "bench"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def load(name, top, storage=True):
    parsed = netlist.parse((CASES / name).read_text())
    flat = netlist.flatten(parsed, top)
    return flat, netlist.find_roles(flat.devices, storage=storage)


def width(value):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]]


def param(device, key, default=None):
    for word in device.params:
        name, _, value = word.partition("=")
        if name == key:
            return value
    if default is None:
        raise KeyError(key)
    return default


def signature(roles):
    """Roles with their nets written as role names, so renumbering drops out."""
    names = {net: name for name, net in roles.nets.items()}
    result = {}
    for role, members in roles.devices.items():
        shapes = set()
        for device in members:
            terminals = {key: names.get(net, net) for key, net in device.terminals.items()}
            if "D" in terminals:
                diffusions = tuple(sorted((terminals.pop("D"), terminals.pop("S"))))
                terminals["diffusions"] = diffusions
            if "P" in terminals:
                terminals["ends"] = tuple(sorted((terminals.pop("P"), terminals.pop("M"))))
            shapes.add((device.model, tuple(sorted(terminals.items()))))
        result[role] = shapes
    return result


def total_width(members):
    return sum(width(param(device, "w")) * float(param(device, "m", "1")) for device in members)


# ----------------------------------------------------------------------------
# Parsing and flattening
# ----------------------------------------------------------------------------
def test_schematic_flattens_with_instance_path():
    parsed = netlist.parse((CASES / "rectifier_schematic.spice").read_text())
    assert set(parsed.subckts) == {"rectifier", "active_diode"}
    flat = netlist.flatten(parsed, "rectifier")

    assert flat.ports == ("IN", "OUT", "GND")
    names = {device.name for device in flat.devices}
    assert "Xx1_XM1" in names and "XC12" in names
    m1 = next(device for device in flat.devices if device.name == "Xx1_XM1")
    assert m1.terminals == {"D": "OUT", "G": "x1_G1", "S": "IN", "B": "OUT"}
    assert len(flat.devices) == 19

    # the continuation line carries the rest of XR1
    rb2 = next(device for device in flat.devices if device.name == "Xx1_XR1")
    assert rb2.params == ("w=0.5u", "l=150.37u", "m=1", "b=10")


def test_extracted_keeps_wiring():
    parsed = netlist.parse((CASES / "rectifier_extracted.spice").read_text())
    flat = netlist.flatten(parsed, "rectifier")
    assert len(flat.devices) == 30
    assert [element.name for element in flat.wiring] == [f"Cw{index}" for index in range(8)] + ["Rfloat0"]
    assert flat.wiring[-1].nets == ("GND", "0")


def test_parameter_on_own_subcircuit_fails():
    parsed = netlist.parse((CASES / "instance_param.spice").read_text())
    with pytest.raises(NetlistError, match="m=2"):
        netlist.flatten(parsed, "rectifier")


def test_unknown_top_fails():
    parsed = netlist.parse((CASES / "active_diode_schematic.spice").read_text())
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.flatten(parsed, "rectifier")


def test_parameters_with_blanks_and_expressions():
    parsed = netlist.parse(".subckt a D G S B\n"
                           "XM1 D G S B sg13_hv_pmos w = 3u l= 0.45u\n"
                           "+ m =1 as={2*0.3p} ad='0.3p * 2'\n"
                           ".ends a\n")
    device = parsed.subckts["a"].items[0]
    assert device.params == ("w=3u", "l=0.45u", "m=1", "as={2*0.3p}", "ad='0.3p * 2'")


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt a IN OUT\nXM1 OUT G IN OUT sg13_hv_pmos w= l=1u\n.ends\n", "bad parameter"),
    (".subckt a IN OUT\nXM1 OUT G IN OUT sg13_hv_pmos w='3u\n.ends\n", "unbalanced"),
    (".subckt a IN OUT\nM1 OUT G IN OUT pmos\n.ends\n", "not supported"),
    (".subckt a IN OUT\nC1 IN OUT\n.ends\n", "two nodes and a value"),
    (".subckt a IN OUT\nXM1 OUT G IN OUT sg13_hv_pmos w=3u 0.45u\n.ends\n", "follows the parameters"),
    (".subckt a IN OUT\nx1 IN OUT missing\n.ends\n", "unknown model"),
    (".subckt a IN OUT\n.ends b\n", "closes"),
    ("+ w=3u\n.subckt a IN\n.ends\n", "continuation"),
])
def test_bad_lines_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text)


@pytest.mark.parametrize("name, message", [
    ("empty.spice", "no subcircuit"),
    ("garbled_text.spice", "outside any .subckt"),
    ("truncated_subckt.spice", "no .ends"),
    ("short_element.spice", "has 3 nodes, needs 4"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------
def test_schematic_roles():
    flat, roles = load("rectifier_schematic.spice", "rectifier")
    assert roles.nets == {"IN": "IN", "OUT": "OUT", "GND": "GND",
                          "G1": "x1_G1", "X": "x1_X", "S4": "x1_S4"}
    picked = {role: [device.name for device in members] for role, members in roles.devices.items()}
    assert picked["M1"] == ["Xx1_XM1"]
    assert picked["M2"] == ["Xx1_XM2"]
    assert picked["M3"] == ["Xx1_XM3"]
    assert picked["M4"] == ["Xx1_XM4"]
    assert picked["M5"] == ["Xx1_XM5"]
    assert picked["Rb2"] == ["Xx1_XR1"]
    assert picked["Rb5"] == ["Xx1_XR2"]
    assert len(picked["Cstore"]) == 12


def test_extracted_roles_match_schematic():
    _, schematic = load("rectifier_schematic.spice", "rectifier")
    _, extracted = load("rectifier_extracted.spice", "rectifier")
    assert extracted.nets == schematic.nets
    assert signature(extracted) == signature(schematic)

    # twelve fingers, some with D and S swapped
    fingers = extracted.devices["M1"]
    assert len(fingers) == 12
    assert {device.terminals["D"] for device in fingers} == {"IN", "OUT"}
    for role in ("M1", "M2", "M3", "M4", "M5"):
        assert total_width(extracted.devices[role]) == pytest.approx(
            total_width(schematic.devices[role]))
    assert len(extracted.devices["Cstore"]) == 12


@pytest.mark.parametrize("first, second, top", [
    ("rectifier_extracted.spice", "rectifier_extracted_shuffled.spice", "rectifier"),
    ("rectifier_schematic.spice", "rectifier_schematic_shuffled.spice", "rectifier"),
])
def test_order_and_numbering_do_not_matter(first, second, top):
    _, reference = load(first, top)
    _, shuffled = load(second, top)
    assert signature(shuffled) == signature(reference)
    for role in netlist.ROLES:
        assert len(shuffled.devices[role]) == len(reference.devices[role])


def test_active_diode_alone():
    _, roles = load("active_diode_schematic.spice", "active_diode", storage=False)
    assert roles.devices["Cstore"] == []
    assert roles.nets["G1"] == "G1"
    with pytest.raises(NetlistError, match="no Cstore"):
        load("active_diode_schematic.spice", "active_diode", storage=True)


def test_unexpected_storage_fails():
    with pytest.raises(NetlistError, match="no storage cap is expected"):
        load("rectifier_schematic.spice", "rectifier", storage=False)


@pytest.mark.parametrize("name, top, storage, message", [
    ("missing_m5.spice", "rectifier", True, "no M5"),
    ("shorted_x_s4.spice", "active_diode", False, "fits both X and S4"),
    ("g1_on_out.spice", "active_diode", False, "fits both OUT and G1"),
    ("extra_mos.spice", "rectifier", True, "fit no role: X30"),
    ("extra_lv_mos.spice", "active_diode", False, "fit no role: XM6"),
])
def test_broken_circuits_fail(name, top, storage, message):
    with pytest.raises(NetlistError, match=message):
        load(name, top, storage=storage)


# ----------------------------------------------------------------------------
# Load role on OUT
# ----------------------------------------------------------------------------
def supply(text=None, load=None):
    text = text or (CASES / "tag_supply_schematic.spice").read_text()
    flat = netlist.flatten(netlist.parse(text), "tag_supply")
    return flat, netlist.find_roles(flat.devices, load=load)


def with_device(line):
    """tag_supply with one more device in its top subcircuit."""
    text = (CASES / "tag_supply_schematic.spice").read_text()
    return text.replace("x2 OUT RST_N GND por\n", f"x2 OUT RST_N GND por\n{line}\n", 1)


def test_leftovers_fail_without_a_load_role():
    with pytest.raises(NetlistError, match="fit no role: Xx2_XM1"):
        supply()


def test_load_role_takes_the_leftovers():
    flat, roles = supply(load="POR")
    _, alone = load("rectifier_schematic.spice", "rectifier")

    assert sorted(device.name for device in roles.devices["POR"]) == [
        "Xx2_XC1", "Xx2_XM1", "Xx2_XM2", "Xx2_XM3", "Xx2_XM4", "Xx2_XM5", "Xx2_XR1"]
    assert {net for device in roles.devices["POR"] for net in device.nets} == {
        "OUT", "RST_N", "GND", "x2_BIAS", "x2_TAIL", "x2_HOLD"}
    assert roles.nets == {"IN": "IN", "OUT": "OUT", "GND": "GND",
                          "G1": "x1_x1_G1", "X": "x1_x1_X", "S4": "x1_x1_S4"}
    found = signature(roles)
    assert found.pop("POR")
    assert found == signature(alone)


def test_load_role_devices_are_probed():
    flat, roles = supply(load="POR")
    text = netlist.probe_copy(flat, roles)
    listing = netlist.probes(roles)

    assert len(listing["POR"]) == 7
    assert "Vp_POR_0_PLUS" in text
    _, devices, _ = copy_lines(text)
    assert set(devices) == {device.name for device in flat.devices}


@pytest.mark.parametrize("line, net", [
    ("XM9 OUT IN GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1",        "IN"),
    ("XM9 x1_x1_G1 OUT GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1",  "G1"),
    ("XR9 x1_x1_X OUT GND rhigh w=0.5u l=20u m=1 b=2",            "X"),
    ("XC9 x1_x1_S4 GND cap_cmim w=10u l=10u m=1",                 "S4"),
])
def test_load_role_refuses_the_inner_nets(line, net):
    with pytest.raises(NetlistError, match=f"fit no role: X.9 on {net}"):
        supply(with_device(line), load="POR")


def test_load_role_cannot_reuse_a_rectifier_role():
    with pytest.raises(NetlistError, match="already a role"):
        supply(load="M1")


def test_load_role_is_empty_on_the_rectifier_alone():
    _, roles = load("rectifier_schematic.spice", "rectifier")
    flat = netlist.flatten(netlist.parse((CASES / "rectifier_schematic.spice").read_text()),
                           "rectifier")
    with_load = netlist.find_roles(flat.devices, load="POR")

    assert with_load.devices["POR"] == []
    assert {role: members for role, members in with_load.devices.items()
            if role != "POR"} == roles.devices


# ----------------------------------------------------------------------------
# Probed copy
# ----------------------------------------------------------------------------
def copy_lines(text):
    sources = {}
    devices = {}
    others = []
    for line in text.splitlines():
        words = line.split()
        if words[0].startswith("Vp_"):
            assert words[3] == "0"
            sources[words[0]] = (words[1], words[2])
        elif words[0][0] in "Xx":
            devices[words[0]] = words
        else:
            others.append(words)
    return sources, devices, others


@pytest.mark.parametrize("name", ["rectifier_extracted.spice", "rectifier_schematic.spice"])
def test_every_terminal_has_one_probe(name):
    flat, roles = load(name, "rectifier")
    text = netlist.probe_copy(flat, roles)
    assert ".subckt" not in text.lower()
    sources, devices, others = copy_lines(text)
    original = {device.name: device for device in flat.devices}
    listing = netlist.probes(roles)

    assert set(devices) == set(original)
    used = []
    for role, members in listing.items():
        assert [device_name for device_name, _ in members] == [d.name for d in roles.devices[role]]
        for device_name, probes in members:
            device = original[device_name]
            words = devices[device_name]
            assert list(probes) == list(device.terminals)
            for position, (terminal, net) in enumerate(device.terminals.items()):
                source = probes[terminal]
                assert re.fullmatch(rf"Vp_{role}_\d+_{terminal}", source)
                assert sources[source] == (net, words[1 + position])
                used.append(source)
    assert sorted(used) == sorted(sources)

    # no device terminal stays on an original net
    nets = flat.nets()
    for words in devices.values():
        model_at = next(index for index, word in enumerate(words) if word in netlist.KIT_DEVICES)
        assert not set(words[1:model_at]) & nets

    # wiring untouched
    assert others == [element.line().split() for element in flat.wiring]


def test_ideal_copy_moves_only_m1_gate():
    flat, roles = load("rectifier_extracted.spice", "rectifier")
    probed, _, _ = copy_lines(netlist.probe_copy(flat, roles))
    ideal, _, _ = copy_lines(netlist.ideal_copy(flat, roles, "G1_drive"))
    changed = {name for name in probed if probed[name] != ideal[name]}
    assert changed == {f"Vp_M1_{index}_G" for index in range(12)}
    for name in changed:
        assert probed[name][0] == "x1_G1"
        assert ideal[name] == ("G1_drive", probed[name][1])


def test_ideal_copy_refuses_existing_net():
    flat, roles = load("rectifier_extracted.spice", "rectifier")
    with pytest.raises(NetlistError, match="already a net"):
        netlist.ideal_copy(flat, roles, "x1_X")


# ----------------------------------------------------------------------------
# R1 probe check in ngspice
# ----------------------------------------------------------------------------
R1_DEVICE = "sg13_hv_pmos w=3u l=0.45u ng=1 m=1"
R1_INSTANCE = "n.xprobed.nsg13_hv_pmos"


def r1_deck(drain_volts):
    parsed = netlist.parse(f".subckt one D G S\nXprobed D G S S {R1_DEVICE}\n.ends\n")
    flat = netlist.flatten(parsed, "one")
    roles = netlist.Roles({"M1": flat.devices}, {"D": "D", "G": "G", "S": "S"})
    probed = netlist.probe_copy(flat, roles)
    lib = NGSPICE_DIR / "models" / "cornerMOShv.lib"
    return "\n".join([
        "* R1 probe check, one sg13_hv_pmos probed and one with a hand-placed 0 V source",
        f".lib {lib} mos_tt",
        "Vsource S 0 1.64",
        "Vgate   G 0 0.6",
        f"Vdrain  D 0 {drain_volts}",
        probed,
        "Vhand D hand 0",
        f"Xhand hand G S S {R1_DEVICE}",
        ".control",
        "set num_threads=1",
        "op",
        f"print i(Vp_M1_0_D) i(Vhand) @{R1_INSTANCE}[ids] @{R1_INSTANCE}[sdint]",
        ".endc",
        ".end",
        "",
    ])


def run_r1(folder, drain_volts):
    assert shutil.which("ngspice"), "ngspice not on PATH"
    spiceinit = NGSPICE_DIR / ".spiceinit"
    assert spiceinit.is_file(), f"missing {spiceinit}"
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "r1.sp"
    deck.write_text(r1_deck(drain_volts))

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for match in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", run.stdout, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    wanted = ["i(vp_m1_0_d)", "i(vhand)", f"@{R1_INSTANCE}[ids]", f"@{R1_INSTANCE}[sdint]"]
    missing = [name for name in wanted if name not in values]
    assert not missing, f"ngspice printed no {missing}:\n{run.stdout}\n{run.stderr}"
    return {"probe": values[wanted[0]], "hand": values[wanted[1]],
            "ids": values[wanted[2]], "sdint": values[wanted[3]]}


@pytest.fixture(scope="module")
def r1_points(tmp_path_factory):
    points = {}
    for drain_volts in (1.0, 2.0):
        folder = tmp_path_factory.mktemp(f"r1_vd{drain_volts}")
        points[drain_volts] = run_r1(folder, drain_volts)
    return points


@pytest.mark.parametrize("drain_volts, expected", [(1.0, -20.8e-6), (2.0, 75.4e-6)])
def test_r1_probe_current(r1_points, drain_volts, expected):
    point = r1_points[drain_volts]
    assert point["probe"] == pytest.approx(expected, rel=0.05)
    assert point["hand"] == pytest.approx(point["probe"], rel=1e-6)


def test_r1_ids_keeps_its_sign(r1_points):
    assert r1_points[1.0]["ids"] > 0 and r1_points[2.0]["ids"] > 0


@pytest.mark.xfail(strict=True, reason=(
    "measured: [ids]*[sdint] is +20.8 uA where the drain probe reads -20.8 uA, "
    "because PSP gives the PMOS channel current from source to drain"))
def test_r1_ids_times_sdint_equals_probe(r1_points):
    point = r1_points[1.0]
    assert point["ids"] * point["sdint"] == pytest.approx(point["probe"], rel=0.05)


def test_r1_ids_times_sdint_is_minus_probe_for_pmos(r1_points):
    for point in r1_points.values():
        assert -point["ids"] * point["sdint"] == pytest.approx(point["probe"], rel=0.05)


# ----------------------------------------------------------------------------
# Pieces of an "rc" extraction
# ----------------------------------------------------------------------------
def test_roles_found_on_whole_nets_of_an_rc_extraction():
    flat, roles = load("rectifier_extracted_rc.spice", "rectifier")
    assert roles.nets["G1"] == "x1_g1"
    gates = {device.terminals["G"] for device in roles.devices["M1"]}
    assert gates == {"x1_g1", "x1_g1__a1", "x1_g1__a2"}
    assert len(roles.devices["M1"]) == 3


@pytest.mark.parametrize("text, value", [("0.25", 0.25), ("4.7k", 4700.0), ("3meg", 3e6),
                                         ("2.5f", 2.5e-15), ("1e3", 1000.0), ("12m", 0.012)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3k", ""])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(NetlistError):
        netlist.spice_number(text)
