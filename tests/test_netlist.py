# ----------------------------------------------------------------------
# test_netlist.py  Netlist reader, kit look-ups and extraction errors
# ----------------------------------------------------------------------

import pytest

from sorrel import extract, kit, netlist

CASES = "tests/cases/netlists"


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("0.04571f", 0.04571e-15), ("166.951", 166.951), ("1k", 1e3),
    ("2meg", 2e6), ("3.3e-15", 3.3e-15), ("1.5p", 1.5e-12), ("-0.01582f", -0.01582e-15),
])
def test_values(text, expected):
    assert netlist.value(text) == pytest.approx(expected, rel=1e-12, abs=0)


def test_garbled_value_names_place():
    with pytest.raises(netlist.NetlistError, match="here: cannot read the value '1x2'"):
        netlist.value("1x2", "here")


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_reads_elements(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(
        "* test cell\n"
        ".subckt cell A Y VGND VNB\n"
        "X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65\n"
        "+ l=0.15\n"
        "R0 A A.t0 100\n"
        "C0 A VNB 0.5f\n"
        "C1 A Y 0\n"
        "C2 Y VNB -0.01f\n"
        ".ends\n")
    cell = netlist.read(path)
    assert cell.ports == ["A", "Y", "VGND", "VNB"]
    assert [r.value for r in cell.resistors] == [100.0]
    assert [c.name for c in cell.capacitors] == ["C0", "C2"]
    assert [c.name for c in cell.zero] == ["C1"]
    assert cell.devices[0].nodes == ("Y.t0", "A.t0", "VGND.t0", "VNB.t0")
    assert "l=0.15" in cell.devices[0].text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist not found: .*absent.spice"):
        netlist.read(tmp_path / "absent.spice")


def test_garbled_netlist_names_file_and_line():
    with pytest.raises(netlist.NetlistError, match=r"garbled\.spice:4: cannot read the value 'ohms'"):
        netlist.read(f"{CASES}/garbled.spice")


@pytest.mark.parametrize("body, message", [
    ("R0 A\n", r":3: 'R0' needs two nodes and a value"),
    ("R0 A B -5\n", r":3: 'R0' has a value of -5, not positive"),
    ("C0 A A 1f\n", r":3: 'C0' has both ends on A"),
    ("L0 A B 1n\n", r":3: unsupported element 'L0'"),
    ("X0 A B model\n", r":3: device 'X0' needs four terminals"),
])
def test_bad_cards(tmp_path, body, message):
    path = tmp_path / "bad.spice"
    path.write_text("* bad\n.subckt bad A B\n" + body + ".ends\n")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(path)


def test_unterminated_subckt(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open A B\nR0 A B 1\n")
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read(path)


# ----------------------------------------------------------------------
# Kit and extraction
# ----------------------------------------------------------------------

def test_kit_port_order():
    assert kit.kit_ports("inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_unknown_library_named():
    with pytest.raises(kit.KitError, match="cell library 'nokit' not found"):
        extract.extract("inv_1", "build/unused", "build/runs", library="nokit")


def test_unknown_cell_named():
    with pytest.raises(kit.KitError, match="cell 'sky130_fd_sc_hd__nocell_1' not found"):
        kit.kit_ports("nocell_1")


def test_port_reorder_and_mismatch():
    text = ".subckt sky130_fd_sc_hd__inv_1 VPB VNB VGND VPWR A Y\n.ends\n"
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    out = extract.reorder_ports(text, "sky130_fd_sc_hd__inv_1", ports, "x.spice")
    assert ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y" in out
    with pytest.raises(extract.ExtractError, match="differ from the kit's"):
        extract.reorder_ports(text, "sky130_fd_sc_hd__inv_1", ports[:-1] + ["Z"], "x.spice")


def test_extraction_with_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = extract.extract("inv_1", tmp_path / "out", tmp_path / "runs")
    subckt = netlist.read(path)
    assert subckt.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.devices) == 2 and subckt.resistors and subckt.capacitors


# Stands in for Magic: names a file it could not find, exits 0 and
# still leaves a netlist, as Magic does when its magicrc misses the kit
MAGIC_WITHOUT_TECH = """#!/bin/sh
echo "Could not find file '/nowhere/sky130A.tech' in any of these directories:"
printf '.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\\n.ends\\n' > sky130_fd_sc_hd__inv_1.spice
exit 0
"""


def test_magic_that_finds_no_tech_file_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "magic").write_text(MAGIC_WITHOUT_TECH)
    (bin_dir / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    with pytest.raises(extract.ExtractError, match="inv_1: Magic could not find /nowhere/sky130A.tech"):
        extract.extract("inv_1", tmp_path / "out", tmp_path / "runs")
    assert not (tmp_path / "out").exists()


# ----------------------------------------------------------------------
# Card order
# ----------------------------------------------------------------------

SHUFFLED = """* made up
.subckt made_up A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 Y A 0.2f
R0 Y.n0 Y 12.5
C1 A VGND 0.1f
R1 A A.n0 30
R2 Y Y.n0 7.5
.ends
"""

ORDERED = """* made up
.subckt made_up A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 30
R1 Y Y.n0 7.5
R2 Y Y.n0 12.5
C0 A VGND 0.1f
C1 A Y 0.2f
.ends
"""


def test_cards_in_one_order_whatever_order_magic_wrote():
    assert extract.canonical(SHUFFLED, "made_up.spice") == ORDERED
    lines = SHUFFLED.splitlines()
    reversed_cards = "\n".join(lines[:3] + lines[3:8][::-1] + lines[8:]) + "\n"
    assert extract.canonical(reversed_cards, "made_up.spice") == ORDERED
    assert extract.canonical(ORDERED, "made_up.spice") == ORDERED


@pytest.mark.parametrize("card, message", [
    ("R3 Y Y.n0\n", "expected NAME NODE NODE VALUE"),
    ("C2 A Y many\n", "cannot read the value 'many'"),
    ("C2 A Y 1f\n+ m=2\n", "a continued C card"),
])
def test_garbled_card_fails_naming_the_line(card, message):
    text = SHUFFLED.replace(".ends\n", card + ".ends\n")
    with pytest.raises(extract.ExtractError, match=f"made_up.spice:(9|10): .*{message}"):
        extract.canonical(text, "made_up.spice")


def test_two_extractions_of_a_cell_are_the_same_text(tmp_path):
    first = extract.extract("nand2_1", tmp_path / "first", tmp_path / "runs_a")
    second = extract.extract("nand2_1", tmp_path / "second", tmp_path / "other_runs")
    assert first.read_text() == second.read_text()
