# ----------------------------------------------------------------------
# test_generate.py  Layer values and generated RC nets
# ----------------------------------------------------------------------

import filecmp
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from sorrel import generate, kit, mna, netlist

NETS = Path(__file__).parent / "cases" / "nets"

SMALL_TECH = """\
tech
 format 35
end

extract
 style ngspice variants (),(hrhc)
 cscale 1
 units microns
 variants (),(orig)
 resist (allli)/locali 12800
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 resist (allm3)/metal3 47
 resist (allm4)/metal4 47
 resist (allm5)/metal5 29
 contact mcon 9300
 contact m2c 4500
 contact m3c 3410
 contact via3 3410
 contact via4 380
 variants (hrhc)
 resist (allm1)/metal1 145
 variants *
 resist blocktypes None
 defaultsidewall allli locali 25.5 0.14
 defaultareacap allli locali 36.99
 defaultperimeter allli locali 40.70
 defaultsidewall allm1 metal1 44 0.25
 defaultareacap allm1 metal1 25.78
 defaultperimeter allm1 metal1 40.57
 defaultsidewall allm2 metal2 50 0.3
 defaultareacap allm2 metal2 17.5
 defaultperimeter allm2 metal2 37.76
 defaultsidewall allm3 metal3 74.0 0.40
 defaultareacap allm3 metal3 12.37
 defaultperimeter allm3 metal3 40.99
 defaultsidewall allm4 metal4 94.0 0.57
 defaultareacap allm4 metal4 8.42
 defaultperimeter allm4 metal4 36.68
 defaultsidewall allm5 metal5 155 0.5
 defaultareacap allm5 metal5 6.32
 defaultperimeter allm5 metal5 38.85
end
"""


def tech_file(tmp_path, text=SMALL_TECH):
    path = tmp_path / "small.tech"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Tech file
# ----------------------------------------------------------------------

def test_met1_values_of_the_kit_by_hand():
    """sky130A.tech, style ngspice: resist (allm1)/metal1 125 mOhm/sq,
    contact mcon 9300 and m2c 4500 mOhm, defaultareacap 25.78 aF/um^2,
    defaultperimeter 40.57 aF/um, defaultsidewall 44 aF/um at 0.25 um."""
    tech = generate.read_tech(kit.magic_tech())
    met1 = tech.layers["met1"]
    assert met1.sheet == pytest.approx(0.125)
    assert met1.area == pytest.approx(25.78)
    assert met1.fringe == pytest.approx(40.57)
    assert (met1.sidewall, met1.offset) == pytest.approx((44.0, 0.25))
    assert tech.vias[("li1", "met1")].ohms == pytest.approx(9.3)
    assert tech.vias[("met1", "met2")].ohms == pytest.approx(4.5)
    assert set(tech.layers) == {"li1", "met1", "met2", "met3", "met4", "met5"}


def test_other_variants_are_not_read(tmp_path):
    tech = generate.read_tech(tech_file(tmp_path))
    assert tech.layers["met1"].sheet == pytest.approx(0.125)
    assert tech.layers["li1"].sheet == pytest.approx(12.8)


def test_missing_tech_file_names_it(tmp_path):
    with pytest.raises(generate.TechError, match="absent.tech"):
        generate.read_tech(tmp_path / "absent.tech")


def test_missing_layer_is_named(tmp_path):
    text = "\n".join(line for line in SMALL_TECH.splitlines() if "allm5" not in line)
    with pytest.raises(generate.TechError, match="met5"):
        generate.read_tech(tech_file(tmp_path, text))


def test_missing_via_is_named(tmp_path):
    text = SMALL_TECH.replace(" contact via4 380\n", "")
    with pytest.raises(generate.TechError, match="met4-met5"):
        generate.read_tech(tech_file(tmp_path, text))


def test_garbled_value_names_the_line(tmp_path):
    text = SMALL_TECH.replace("resist (allm2)/metal2 125", "resist (allm2)/metal2 12x5")
    with pytest.raises(generate.TechError, match=r"small.tech:\d+: cannot read the value '12x5'"):
        generate.read_tech(tech_file(tmp_path, text))


def test_style_without_micron_units_fails(tmp_path):
    with pytest.raises(generate.TechError, match="units microns"):
        generate.read_tech(tech_file(tmp_path, SMALL_TECH.replace(" units microns\n", "")))


def test_missing_style_fails(tmp_path):
    with pytest.raises(generate.TechError, match="no extract style"):
        generate.read_tech(tech_file(tmp_path), style="nokit")


# ----------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------

def test_one_met1_section_by_hand(tmp_path):
    """2 um of met1 at 0.14 um: 0.125 * 2 / 0.14 = 1.7857 Ohm, and
    (25.78 * 0.14 + 2 * 40.57) * 2 aF = 0.16950 fF, half at each end."""
    builder = generate.Builder(generate.read_tech(tech_file(tmp_path)))
    net = builder.net("w")
    a = builder.port(net, "d:X", "driver")
    b = builder.port(net, "r:A", "sink")
    builder.wire(net, a, b, 2.0, "met1", 0.14)
    assert builder.resistors == [(a, b, pytest.approx(1.7857143, rel=1e-6))]
    assert builder.ground[a] == pytest.approx(0.16950 / 2, rel=1e-4)
    assert builder.ground[b] == pytest.approx(0.16950 / 2, rel=1e-4)


def test_sections_are_never_longer_than_two_microns(tmp_path):
    builder = generate.Builder(generate.read_tech(tech_file(tmp_path)))
    net = builder.net("w")
    for length, count in ((2.0, 1), (2.02, 2), (4.0, 2), (5.0, 3)):
        a, b = builder.node(net), builder.node(net)
        assert len(builder.wire(net, a, b, length, "met2", 0.14)) == count + 1


def test_coupling_by_the_sidewall_rule(tmp_path):
    """met2 at 0.14 um spacing: 50 / (0.14 + 0.3) = 113.6 aF/um."""
    layer = generate.read_tech(tech_file(tmp_path)).layers["met2"]
    assert layer.coupling(0.14) == pytest.approx(113.636, rel=1e-4)


def test_via_must_join_adjacent_layers(tmp_path):
    builder = generate.Builder(generate.read_tech(tech_file(tmp_path)))
    with pytest.raises(generate.TechError, match="met1 and met3"):
        builder.via("a", "b", "met1", "met3")


def test_unknown_case_is_refused(tmp_path):
    with pytest.raises(generate.TechError, match="nokit_net"):
        generate.write(["nokit_net"], tmp_path, tech_file(tmp_path))


# ----------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------

def test_committed_cases_are_the_generator_output(tmp_path):
    generate.write(None, tmp_path)
    for name in generate.CASES:
        for suffix in (".sp", ".spef", ".toml"):
            assert filecmp.cmp(tmp_path / f"{name}{suffix}", NETS / f"{name}{suffix}",
                               shallow=False), f"{name}{suffix} differs from the generator"


@pytest.mark.parametrize("name, nodes, ports", [
    ("tree_300", 300, 7), ("tree_1000", 1000, 17), ("htree_2000", 2000, 17),
    ("bus_2400", 2400, 6), ("mesh_4000", 4000, 8), ("line_5000", 5000, 2),
])
def test_case_sizes(name, nodes, ports):
    subckt = netlist.read(NETS / f"{name}.sp")
    assert len(subckt.ports) == ports
    assert abs(len(subckt.nodes() - {"0"}) - nodes) <= 0.05 * nodes
    sidecar = tomllib.loads((NETS / f"{name}.toml").read_text())
    assert [port["node"] for port in sidecar["port"]] == subckt.ports
    assert sum(port["role"] in ("driver", "feed") for port in sidecar["port"]) >= 1


def test_bus_is_one_coupled_network_of_six_ports():
    part = mna.partition(netlist.read(NETS / "bus_2400.sp"), "0")
    assert len(part.networks) == 1
    assert part.networks[0].p == 6


def test_every_case_is_one_network_with_every_node():
    for name in generate.CASES:
        subckt = netlist.read(NETS / f"{name}.sp")
        part = mna.partition(subckt, "0")
        assert part.counts["floating nodes"] == 0
        assert sum(network.n for network in part.networks) == len(subckt.nodes() - {"0"})


def test_line_totals_by_hand():
    """9998 um of met1 at 0.14 um: 0.125 * 9998 / 0.14 = 8926.79 Ohm and
    (25.78 * 0.14 + 2 * 40.57) * 9998 aF = 847.3225 fF."""
    subckt = netlist.read(NETS / "line_5000.sp")
    assert sum(r.value for r in subckt.resistors) == pytest.approx(8926.79, rel=1e-6)
    assert sum(c.value for c in subckt.capacitors) * 1e15 == pytest.approx(847.3225, rel=1e-6)
    spef = (NETS / "line_5000.spef").read_text()
    total = float(next(line for line in spef.splitlines() if line.startswith("*D_NET")).split()[2])
    assert total == pytest.approx(847.3225, rel=1e-6)


def spef_sections(text):
    """Entries of each *CAP and *RES section of a SPEF file, by section."""
    entries, section = {"*CAP": [], "*RES": []}, None
    for line in text.splitlines():
        word = line.split()[0] if line.split() else ""
        if word.startswith("*"):
            section = word if word in entries else None
        elif section and word:
            entries[section].append(line.split())
    return entries


def test_spef_holds_every_element_of_the_spice_form():
    for name in generate.CASES:
        subckt = netlist.read(NETS / f"{name}.sp")
        text = (NETS / f"{name}.spef").read_text()
        entries = spef_sections(text)
        grounded = [c for c in subckt.capacitors if "0" in c.nodes]
        coupled = [c for c in subckt.capacitors if "0" not in c.nodes]

        # A coupling capacitor is listed under both of its nets.
        assert len(entries["*RES"]) == len(subckt.resistors)
        assert len(entries["*CAP"]) == len(grounded) + 2 * len(coupled)
        totals = [float(line.split()[2]) for line in text.splitlines() if line.startswith("*D_NET")]
        farads = sum(c.value for c in grounded) + 2 * sum(c.value for c in coupled)
        assert sum(totals) == pytest.approx(farads * 1e15, rel=1e-6)
        assert sum(float(entry[-1]) for entry in entries["*RES"]) == \
            pytest.approx(sum(r.value for r in subckt.resistors), rel=1e-6)


def test_htree_is_symmetric():
    """Every section value of the H-tree appears at least four times."""
    subckt = netlist.read(NETS / "htree_2000.sp")
    counts = Counter(round(r.value, 9) for r in subckt.resistors)
    assert min(counts.values()) >= 4
