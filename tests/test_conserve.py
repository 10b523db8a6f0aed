# ----------------------------------------------------------------------
# test_conserve.py  Capacitance correction of the RC netlists
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from sorrel import conserve, extract, netlist

CASES = Path(__file__).parent / "cases" / "extract"
EXTRACTED = Path(__file__).parent / "cases" / "extracted"
RC = CASES / "made_up_rc.spice"
C_ONLY = CASES / "made_up_c.spice"
FF = 1e-15
AF = 1e-18


def corrected(tmp_path, rc=RC, c_only=C_ONLY):
    _, cards = conserve.correct(rc, c_only, "VNB")
    text = conserve.corrected_text(Path(rc).read_text(), cards, "raw-rc/made_up.spice",
                                   "c-only/made_up.spice", rc)
    path = tmp_path / "made_up.spice"
    path.write_text(text)
    return path, {tuple(card[:2]): card[2] for card in cards}


def replaced(tmp_path, path, old, new, name="changed.spice"):
    text = Path(path).read_text()
    assert old in text
    target = tmp_path / name
    target.write_text(text.replace(old, new))
    return target


# ----------------------------------------------------------------------
# Correction
# ----------------------------------------------------------------------

def test_net_names_of_both_extractions():
    assert conserve.net_of("Y.t0") == "Y"
    assert conserve.net_of("Y.n12") == "Y"
    assert conserve.net_of("a_27_47#") == "a_27_47"
    assert conserve.net_of("a_27_47.t1") == "a_27_47"
    assert conserve.net_of("VPWR") == "VPWR"


def test_substrate_named_by_the_ext_file(tmp_path):
    assert conserve.substrate_of(CASES / "made_up.ext") == "VNB"
    (tmp_path / "bare.ext").write_text("tech sky130A\n")
    with pytest.raises(conserve.ConserveError, match="bare.ext: no substrate line"):
        conserve.substrate_of(tmp_path / "bare.ext")
    with pytest.raises(conserve.ConserveError, match="none.ext: no .ext file"):
        conserve.substrate_of(tmp_path / "none.ext")


def test_made_up_pair_by_hand(tmp_path):
    """A's 0.1 fF to the substrate is spread 5 to 1 over A and A.t0, Y's
    0.15 fF goes on Y alone because Y.t0's capacitor is negative, and the
    coupling of A to a_5_5 that Magic grounded goes back between A and
    a_5_5.t0, the nodes of most substrate capacitance."""
    _, cards = corrected(tmp_path)
    assert cards == pytest.approx({
        ("A", "VNB"): 0.1 * FF * 5 / 6,
        ("A.t0", "VNB"): 0.1 * FF / 6,
        ("Y", "VNB"): 0.15 * FF,
        ("a_5_5.t0", "VNB"): 0.05 * FF * 3 / 4,
        ("a_5_5.t1", "VNB"): 0.05 * FF / 4,
        ("A", "Y"): 0.2 * FF,
        ("A", "a_5_5.t0"): 0.2 * FF,
    }, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second, node", [("0.3f", "0.1f", "a_5_5.t0"),
                                                  ("0.1f", "0.3f", "a_5_5.t1")])
def test_grounded_coupling_goes_to_the_node_of_most_substrate(tmp_path, first, second, node):
    rc = RC.read_text().replace("a_5_5.t0 VNB 0.3f", f"a_5_5.t0 VNB {first}")
    rc = rc.replace("a_5_5.t1 VNB 0.1f", f"a_5_5.t1 VNB {second}")
    (tmp_path / "rc.spice").write_text(rc)
    _, cards = corrected(tmp_path, rc=tmp_path / "rc.spice")
    assert cards[("A", node)] == pytest.approx(0.2 * FF, rel=1e-12, abs=0)


def test_kept_coupling_is_scaled_where_it_stands(tmp_path):
    rc = replaced(tmp_path, RC, "C0 A Y 0.2f", "C0 A Y 0.3f\nC7 A.t0 Y.t0 0.1f", "rc.spice")
    _, cards = corrected(tmp_path, rc=rc)
    assert cards[("A", "Y")] == pytest.approx(0.15 * FF, rel=1e-12, abs=0)
    assert cards[("A.t0", "Y.t0")] == pytest.approx(0.05 * FF, rel=1e-12, abs=0)


def test_corrected_netlist_keeps_devices_and_resistors(tmp_path):
    path, _ = corrected(tmp_path)
    fixed, raw = netlist.read(path), netlist.read(RC)
    assert [device.text for device in fixed.devices] == [device.text for device in raw.devices]
    assert ([(r.nodes, r.value) for r in fixed.resistors]
            == [(r.nodes, r.value) for r in raw.resistors])
    assert all(capacitor.value > 0.0 for capacitor in fixed.capacitors)
    text = path.read_text()
    assert conserve.REPORT in text and "c-only/made_up.spice" in text


def test_corrected_netlist_conserves_the_c_only_capacitance(tmp_path):
    path, _ = corrected(tmp_path)
    assert conserve.misses(path, C_ONLY, "VNB", 1e-3, 0.5 * AF) == []
    assert conserve.totals(path) == pytest.approx(conserve.totals(C_ONLY), rel=1e-9, abs=0)


def test_raw_rc_netlist_misses(tmp_path):
    found = conserve.misses(RC, C_ONLY, "VNB", 1e-3, 0.5 * AF)
    assert "net A to VNB: 0.6 fF against 0.1 fF C-only (bound 0.5 aF)" in found
    assert any(text.startswith("nets A and a_5_5: 0 fF against 0.2 fF") for text in found)


# ----------------------------------------------------------------------
# Conservation check at its bounds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, missed", [
    ("0.200201f", False),    # past 0.1% of 0.2 fF, within the larger 0.5 aF
    ("0.200501f", True),     # just past 0.5 aF
    ("0.200499f", False),
])
def test_small_coupling_against_half_an_attofarad(tmp_path, value, missed):
    path, _ = corrected(tmp_path)
    changed = replaced(tmp_path, path, "A Y 0.2f", f"A Y {value}")
    found = conserve.misses(changed, C_ONLY, "VNB", 1e-3, 0.5 * AF)
    assert any("nets A and Y" in text for text in found) is missed


def test_large_coupling_against_a_tenth_of_a_percent(tmp_path):
    big_c = replaced(tmp_path, C_ONLY, "C0 A Y 0.2f", "C0 A Y 2f", "big_c.spice")
    big_rc = replaced(tmp_path, RC, "C0 A Y 0.2f", "C0 A Y 2f", "big_rc.spice")
    path, _ = corrected(tmp_path, rc=big_rc, c_only=big_c)
    within = replaced(tmp_path, path, "A Y 2f", "A Y 2.00199f", "within.spice")
    past = replaced(tmp_path, path, "A Y 2f", "A Y 2.00201f", "past.spice")
    below = replaced(tmp_path, path, "A Y 2f", "A Y 1.99799f", "below.spice")
    assert conserve.misses(within, big_c, "VNB", 1e-3, 0.5 * AF) == []
    assert any("nets A and Y" in text for text in conserve.misses(past, big_c, "VNB", 1e-3, 0.5 * AF))
    assert any("nets A and Y" in text for text in conserve.misses(below, big_c, "VNB", 1e-3, 0.5 * AF))


def test_substrate_past_the_bound_names_the_net(tmp_path):
    path, _ = corrected(tmp_path)
    changed = replaced(tmp_path, path, "Y VNB 0.15f", "Y VNB 0.151f")
    found = conserve.misses(changed, C_ONLY, "VNB", 1e-3, 0.5 * AF)
    assert found == ["net Y to VNB: 0.151 fF against 0.15 fF C-only (bound 0.5 aF)"]


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_net_in_one_netlist_and_not_the_other(tmp_path):
    extra = replaced(tmp_path, C_ONLY, "C4 a_5_5# VNB 0.05f", "C4 a_5_5# VNB 0.05f\nC5 a_9_9# VNB 0.01f",
                     "extra.spice")
    with pytest.raises(conserve.ConserveError, match=r"net a_9_9 is in .*extra.spice and not in .*made_up_rc"):
        conserve.correct(RC, extra, "VNB")
    with pytest.raises(conserve.ConserveError, match=r"net a_9_9 is in .*extra.spice and not in .*made_up_rc"):
        conserve.misses(RC, extra, "VNB", 1e-3, 0.5 * AF)
    fewer = replaced(tmp_path, RC, "C6 a_5_5.t1 VNB 0.1f", "C6 a_5_5.t1 VNB 0.1f\nC7 b_1_1.t0 VNB 0.1f",
                     "fewer.spice")
    with pytest.raises(conserve.ConserveError, match="net b_1_1 is in .*fewer.spice and not in"):
        conserve.correct(fewer, C_ONLY, "VNB")


def test_garbled_capacitor_value_names_the_line(tmp_path):
    garbled = replaced(tmp_path, C_ONLY, "C3 Y VNB 0.15f", "C3 Y VNB many", "garbled.spice")
    with pytest.raises(conserve.ConserveError, match="garbled.spice:9: cannot read the value 'many'"):
        conserve.correct(RC, garbled, "VNB")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(conserve.ConserveError, match="netlist not found"):
        conserve.correct(RC, tmp_path / "none.spice", "VNB")


def test_capacitor_within_one_net_fails(tmp_path):
    inner = replaced(tmp_path, RC, "C0 A Y 0.2f", "C0 A Y 0.2f\nC7 A A.t0 0.1f", "inner.spice")
    with pytest.raises(conserve.ConserveError, match="C7 joins two nodes of net A"):
        conserve.correct(inner, C_ONLY, "VNB")


def test_unknown_substrate_fails():
    with pytest.raises(conserve.ConserveError, match="no node of the substrate net VSUB"):
        conserve.correct(RC, C_ONLY, "VSUB")


def test_missing_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[playback]\ndelay_pct = 5.0\n")
    with pytest.raises(conserve.ConserveError, match="no \\[extract\\] table"):
        conserve.limits(tmp_path / "limits.toml")


# ----------------------------------------------------------------------
# Committed extractions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["inv_1", "mux4_2", "ebufn_2", "dfxtp_1"])
def test_committed_netlists_hold_the_c_only_capacitance(cell):
    name = f"sky130_fd_sc_hd__{cell}.spice"
    assert conserve.misses(EXTRACTED / name, EXTRACTED / "c-only" / name, "VNB", 1e-3, 0.5 * AF) == []


def test_inv_1_input_to_substrate_before_and_after():
    """Net A of inv_1 to VNB: 0.320 fF in the raw RC netlist, the C-only
    0.133 fF plus A's whole coupling of 0.186 fF."""
    name = "sky130_fd_sc_hd__inv_1.spice"
    substrate = {}
    for label, path in (("raw", EXTRACTED / "raw-rc" / name), ("c", EXTRACTED / "c-only" / name),
                        ("fixed", EXTRACTED / name)):
        nets = conserve.by_net(netlist.read(path), "VNB")
        substrate[label] = (nets.substrate["A"], nets.total_coupling("A"))
    assert substrate["raw"][0] == pytest.approx(0.31955 * FF, rel=1e-6, abs=0)
    assert substrate["c"] == pytest.approx((0.13301 * FF, 0.18605 * FF), rel=1e-6, abs=0)
    assert substrate["raw"][0] == pytest.approx(sum(substrate["c"]), abs=1 * AF)
    assert substrate["fixed"] == pytest.approx(substrate["c"], rel=1e-6, abs=0)


def test_extraction_stops_the_cell_on_a_lost_capacitor(tmp_path, monkeypatch):
    """A correction that loses its first card, as a stand-in for a wrong
    one, stops the cell and names the net."""
    right = conserve.correct

    def losing(*arguments):
        rc, cards = right(*arguments)
        return rc, cards[1:]

    monkeypatch.setattr(conserve, "correct", losing)
    with pytest.raises(extract.ExtractError, match="inv_1: corrected capacitance differs .*net A to VNB"):
        extract.extract("inv_1", tmp_path / "out", tmp_path / "runs")
    assert not (tmp_path / "out" / "sky130_fd_sc_hd__inv_1.spice").exists()


def test_extraction_stops_on_a_missing_bound(tmp_path):
    (tmp_path / "limits.toml").write_text("[extract]\nconserved_pct = 0.1\n")
    with pytest.raises(extract.ExtractError, match="no conserved_af"):
        extract.extract("inv_1", tmp_path / "out", tmp_path / "runs", limits_path=tmp_path / "limits.toml")
