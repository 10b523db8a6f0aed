# ----------------------------------------------------------------------
# test_playback.py  Macromodels and reduced cell netlists in ngspice
# ----------------------------------------------------------------------

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from sorrel import kit, mna, netlist, playback, runner

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "test_playback"
VDD = 1.8

# Test bounds of the writer. The model is a congruence, so ngspice must
# agree with NumPy to the precision of its own solver.
AC_RELATIVE = 1e-6
TRANSIENT_V = 0.01 * 0.005 * VDD      # one hundredth of the 0.5% of VDD bound
DELAY_PS = 0.1


# Stand-in holding only the fields that the writer reads; the reducer's
# own Reduced carries the level-one model and the figures as well.
@dataclass
class Reduced:
    name: str
    ports: list
    datum: str
    n: int
    q1: int
    q2: int
    G_pp: np.ndarray
    C_pp: np.ndarray
    G_pi: np.ndarray
    C_pi: np.ndarray
    G_ip: np.ndarray
    C_ip: np.ndarray
    G_ii: np.ndarray
    C_ii: np.ndarray


@dataclass
class Partition:
    networks: list
    kept: list


# ----------------------------------------------------------------------
# Hand networks
# ----------------------------------------------------------------------

# Three ports, five internal nodes, datum 0. Ohm and farad.
NET_RESISTORS = [
    ("R1", "a", "n1", 800.0), ("R2", "n1", "n2", 1200.0), ("R3", "n2", "b", 1500.0),
    ("R4", "n2", "n3", 600.0), ("R5", "n3", "n4", 900.0), ("R6", "n4", "c", 700.0),
    ("R7", "n5", "n1", 2000.0), ("R8", "n5", "n4", 1100.0), ("R9", "b", "c", 5000.0),
]
NET_CAPACITORS = [
    ("C1", "n1", "0", 2e-15), ("C2", "n2", "0", 3e-15), ("C3", "n3", "0", 5e-15),
    ("C4", "n4", "0", 1.5e-15), ("C5", "n5", "0", 4e-15), ("C6", "a", "0", 1e-15),
    ("C7", "b", "0", 2.5e-15), ("C8", "c", "0", 1.2e-15), ("C9", "n1", "n3", 1.2e-15),
    ("C10", "n2", "c", 2e-15), ("C11", "n5", "b", 3e-15), ("C12", "n3", "a", 1e-15),
    ("C13", "a", "b", 0.5e-15),
]
NET_PORTS = ["a", "b", "c"]
NET_INTERNAL = ["n1", "n2", "n3", "n4", "n5"]


def nodal(resistors, capacitors, nodes, datum):
    """G in mS and C in fF over NODES, datum removed."""
    index = {node: k for k, node in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    C = np.zeros_like(G)
    for matrix, elements, convert in ((G, resistors, lambda ohm: 1e3 / ohm),
                                      (C, capacitors, lambda farad: farad * 1e15)):
        for name, a, b, value in elements:
            assert all(node in index or node == datum for node in (a, b)), name
            i, j = index.get(a), index.get(b)
            amount = convert(value)
            if i is not None:
                matrix[i, i] += amount
            if j is not None:
                matrix[j, j] += amount
            if i is not None and j is not None:
                matrix[i, j] -= amount
                matrix[j, i] -= amount
    return G, C


def orthonormal(rows, columns, seed):
    basis, _ = np.linalg.qr(np.random.default_rng(seed).normal(size=(rows, columns)))
    return basis


def congruence(name, ports, datum, G, C, basis):
    """Port rows kept as coordinates, internal block projected on BASIS."""
    p = len(ports)
    P, I = slice(0, p), slice(p, None)
    return Reduced(
        name, list(ports), datum, G.shape[0], basis.shape[1], basis.shape[1],
        G[P, P].copy(), C[P, P].copy(),
        G[P, I] @ basis, C[P, I] @ basis, basis.T @ G[I, P], basis.T @ C[I, P],
        basis.T @ G[I, I] @ basis, basis.T @ C[I, I] @ basis)


def hand_model(states, seed=7):
    G, C = nodal(NET_RESISTORS, NET_CAPACITORS, NET_PORTS + NET_INTERNAL, "0")
    return congruence("hand", NET_PORTS, "0", G, C,
                      orthonormal(len(NET_INTERNAL), states, seed))


def ac_error(model, name, folder):
    text = playback.write_macromodel(model, name)
    omega, measured = playback.ngspice_admittance(text, name, len(model.ports), RUNS, folder)
    return playback.worst_relative(playback.admittance(model, omega), measured)[0], omega


# ----------------------------------------------------------------------
# NumPy admittance against a hand calculation
# ----------------------------------------------------------------------

def test_admittance_of_series_rc_by_hand():
    # port -- 2 kOhm -- x -- 3 fF -- datum:  Y = sC / (1 + sRC)
    model = Reduced("series", ["p"], "0", 2, 1, 1,
                    np.array([[0.5]]), np.zeros((1, 1)), np.array([[-0.5]]), np.zeros((1, 1)),
                    np.array([[-0.5]]), np.zeros((1, 1)), np.array([[0.5]]), np.array([[3.0]]))
    omega = np.array([1e-3, 1 / 6.0, 2.0])
    s = 1j * omega
    expected = s * 3.0 / (1 + s * 6.0)
    assert np.allclose(playback.admittance(model, omega)[:, 0, 0], expected, rtol=1e-12)


# ----------------------------------------------------------------------
# Macromodel against NumPy in an ngspice AC run
# ----------------------------------------------------------------------

def test_macromodel_admittance_matches_numpy():
    model = hand_model(states=3)
    error, omega = ac_error(model, model.name, "ac_hand")
    assert omega[0] == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert omega[-1] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert error <= AC_RELATIVE, error


def test_exact_macromodel_admittance_matches_original():
    model = hand_model(states=5)
    G, C = nodal(NET_RESISTORS, NET_CAPACITORS, NET_PORTS + NET_INTERNAL, "0")
    original = congruence("original", NET_PORTS, "0", G, C, np.eye(5))
    omega = np.geomspace(1e-6, 2.0, 9)
    error, _ = playback.worst_relative(playback.admittance(original, omega),
                                       playback.admittance(model, omega))
    assert error < 1e-10


def test_negative_branches_are_written():
    model = hand_model(states=0)
    model.G_pp[0, 1] = model.G_pp[1, 0] = 0.05
    model.C_pp[0, 2] = model.C_pp[2, 0] = 0.2
    text = playback.write_macromodel(model, "negative")
    cards = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "RC"}
    assert cards["Rp1_p2"][:2] == ["p1", "p2"] and float(cards["Rp1_p2"][2]) == pytest.approx(-20000)
    assert cards["Cp1_p3"][:2] == ["p1", "p3"] and float(cards["Cp1_p3"][2]) == pytest.approx(-2e-16, rel=1e-6, abs=0)
    error, _ = ac_error(model, "negative", "ac_negative")
    assert error <= AC_RELATIVE, error


def test_port_only_model_is_its_port_block():
    model = hand_model(states=0)
    text = playback.write_macromodel(model, "ports_only")
    assert " s1 " not in text
    error, _ = ac_error(model, "ports_only", "ac_ports_only")
    assert error <= AC_RELATIVE, error


# ----------------------------------------------------------------------
# Planted bugs
# ----------------------------------------------------------------------

ORIGINAL_STATE_SPACE = playback._state_space


def state_space_wrong_basis(reduced, blocks):
    # Deliberate test bug: the port-to-state coupling is left in the
    # basis of the reduction while the states are written in the
    # eigenbasis of the internal pencil.
    y_dc, c_pp, lam, c_ps = ORIGINAL_STATE_SPACE(reduced, blocks)
    static = -np.linalg.solve(blocks["G_ii"], blocks["G_ip"])
    return y_dc, c_pp, lam, blocks["C_pi"] + static.T @ blocks["C_ii"]


def state_space_no_static_dc(reduced, blocks):
    # Deliberate test bug: the DC conductance is taken from the port
    # block alone, leaving out the paths through the internal nodes.
    y_dc, c_pp, lam, c_ps = ORIGINAL_STATE_SPACE(reduced, blocks)
    return (blocks["G_pp"] + blocks["G_pp"].T) / 2, c_pp, lam, c_ps


def state_space_no_static_charge(reduced, blocks):
    # Deliberate test bug: the port capacitance is left as it was before
    # the split, so the charge that the static modes store is lost.
    y_dc, c_pp, lam, c_ps = ORIGINAL_STATE_SPACE(reduced, blocks)
    return y_dc, blocks["C_pp"], lam, c_ps


BUGS = {
    "coupling in the wrong basis": ("_state_space", state_space_wrong_basis),
    "static DC dropped": ("_state_space", state_space_no_static_dc),
    "static charge dropped": ("_state_space", state_space_no_static_charge),
}


@pytest.mark.parametrize("bug", sorted(BUGS))
def test_planted_bug_is_caught_by_ac(bug, monkeypatch):
    attribute, patch = BUGS[bug]
    monkeypatch.setattr(playback, attribute, patch)
    error, _ = ac_error(hand_model(states=3), "buggy", "ac_bug_" + bug.replace(" ", "_"))
    assert error > AC_RELATIVE, error


# ----------------------------------------------------------------------
# Transient of the original network against its exact macromodel
# ----------------------------------------------------------------------

RAMP = "pwl(0 0 10p 0 30p 1.8)"
WAVES = ["time", "v(b)", "v(c)"]


def transient_deck(title, body):
    return "\n".join([
        title, *body,
        f"Vdrive a 0 {RAMP}",
        ".options reltol=1e-6",
        ".control", "tran 0.01p 300p 0 0.1p", "write out.raw v(a) v(b) v(c)", ".endc",
        ".end", ""])


def hand_transients(model, name):
    original = [f"{n} {a} {b} {value:.12g}" for n, a, b, value in NET_RESISTORS + NET_CAPACITORS]
    full = playback.simulate(transient_deck("hand network, original elements", original),
                             RUNS, f"{name}_full", "hand network original", WAVES)
    text = playback.write_macromodel(model, "hand_model")
    reduced = playback.simulate(
        transient_deck("hand network, macromodel", [text, "Xhand a b c 0 hand_model"]),
        RUNS, f"{name}_model", "hand network macromodel", WAVES)
    worst = 0.0
    for node in ("v(b)", "v(c)"):
        difference, _ = playback.worst_difference(full["time"].real, full[node].real,
                                                  reduced["time"].real, reduced[node].real)
        worst = max(worst, difference)
    return worst, full


def test_exact_macromodel_transient_matches_original():
    worst, full = hand_transients(hand_model(states=5), "tran_exact")
    assert full["v(b)"].real.max() > 0.9 * VDD
    assert worst <= TRANSIENT_V, worst


@pytest.mark.parametrize("bug", sorted(BUGS))
def test_planted_bug_is_caught_by_transient(bug, monkeypatch):
    attribute, patch = BUGS[bug]
    monkeypatch.setattr(playback, attribute, patch)
    worst, _ = hand_transients(hand_model(states=5), "tran_bug_" + bug.replace(" ", "_"))
    assert worst > 0.005 * VDD, worst


# ----------------------------------------------------------------------
# Missing or garbled models
# ----------------------------------------------------------------------

def test_missing_block_fails_with_its_name():
    model = hand_model(states=3)
    model.C_pi = None
    with pytest.raises(playback.PlaybackError, match="hand: field C_pi missing"):
        playback.write_macromodel(model, "m")


def test_garbled_blocks_fail():
    base = hand_model(states=3)
    cases = {
        "not finite": replace(base, C_ii=np.full((3, 3), np.nan)),
        "expected": replace(base, G_pi=base.G_pi[:, :2]),
        "not positive definite": replace(base, G_ii=-base.G_ii),
        "q2 = 4": replace(base, q2=4),
        "twice": replace(base, ports=["a", "a", "c"]),
        "also a port": replace(base, datum="a"),
        "not a real matrix": replace(base, C_pp="garbage"),
    }
    for message, model in cases.items():
        with pytest.raises(playback.PlaybackError, match=message):
            playback.write_macromodel(model, "m")


def test_asymmetry_just_past_rounding_fails():
    base = hand_model(states=3)
    scale = np.abs(base.C_pi).max()
    inside = base.C_ip.copy()
    inside[0, 0] += 0.5 * playback.ROUNDING * scale
    playback.write_macromodel(replace(base, C_ip=inside), "m")
    outside = base.C_ip.copy()
    outside[0, 0] += 2 * playback.ROUNDING * scale
    with pytest.raises(playback.PlaybackError, match="C_ip is not the transpose of C_pi"):
        playback.write_macromodel(replace(base, C_ip=outside), "m")


def test_illegal_subcircuit_name_fails():
    for name in ("two words", "1abc", "", None):
        with pytest.raises(playback.PlaybackError, match="legal subcircuit name"):
            playback.write_macromodel(hand_model(states=3), name)


def test_written_names_are_unique():
    text = playback.write_macromodel(hand_model(states=5), "m")
    names = [line.split()[0].lower() for line in text.splitlines()
             if line and line[0] in "RCG"]
    assert len(names) == len(set(names))
    assert playback.element_count(text) == len(names)


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

def test_worst_relative_in_both_orders():
    reference = np.array([1.0, 2.0, 4.0])
    error, index = playback.worst_relative(reference, [1.0, 2.0, 4.4])
    assert (error, index) == (pytest.approx(0.1), (2,))
    error, index = playback.worst_relative(reference, [1.1, 2.0, 4.0])
    assert (error, index) == (pytest.approx(0.1), (0,))
    assert playback.worst_relative([0.0, 1.0], [1e-30, 1.0])[0] == np.inf
    with pytest.raises(playback.PlaybackError, match="cannot compare"):
        playback.worst_relative(reference, [1.0, 2.0])
    with pytest.raises(playback.PlaybackError, match="not finite"):
        playback.worst_relative(reference, [1.0, np.nan, 4.0])


def test_worst_difference_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert playback.worst_difference(time, [0, 0, 0, 0.3], time, [0, 0, 0, 0]) == (0.3, 3.0)
    assert playback.worst_difference(time, [0.3, 0, 0, 0], time, [0, 0, 0, 0]) == (0.3, 0.0)
    fine = np.linspace(0.0, 3.0, 31)
    assert playback.worst_difference(time, time, fine, fine)[0] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(playback.PlaybackError, match="cover"):
        playback.worst_difference(fine, fine, time[:3], time[:3])
    with pytest.raises(playback.PlaybackError, match="ragged"):
        playback.worst_difference(time, [0, 1], time, time)


def test_crossing_by_hand():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert playback.crossing(time, wave, 0.9, rising=True) == pytest.approx(15.0)
    assert playback.crossing(time, wave, 0.9, rising=False) == pytest.approx(35.0)
    assert playback.crossing(time, wave, 0.45, rising=False, after=30.0) == pytest.approx(37.5)
    with pytest.raises(playback.PlaybackError, match="no rising crossing"):
        playback.crossing(time, wave, 0.9, rising=True, after=20.0)


def test_rc_step_delay_against_ngspice():
    # One RC driven by a step: 50% at RC ln 2 (2 kOhm, 5 fF, 6.93 ps).
    deck = "\n".join([
        "rc step", "V1 in 0 pwl(0 0 1f 1.8)", "R1 in out 2k", "C1 out 0 5f",
        ".options reltol=1e-6", ".control", "tran 0.01p 40p 0 0.01p",
        "write out.raw v(out)", ".endc", ".end", ""])
    vectors = playback.simulate(deck, RUNS, "rc_step", "rc step", ["time", "v(out)"])
    time = vectors["time"].real * 1e12
    delay = playback.crossing(time, vectors["v(out)"].real, 0.9, rising=True)
    assert delay == pytest.approx(10.0 * np.log(2) + 0.0005, abs=0.01)


def test_garbled_deck_fails_with_its_folder():
    with pytest.raises(runner.RunError, match=r"broken deck: .*garbled/run\.log: warning, can't find model 'b'"):
        playback.simulate("garbled\nQ1 a b\n.control\nrun\n.endc\n.end\n",
                          RUNS, "garbled", "broken deck")


def test_empty_or_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "out.raw"
    raw.write_bytes(b"")
    with pytest.raises(playback.PlaybackError, match="empty raw: .*out.raw"):
        playback.read_raw(raw, "empty raw")
    raw.write_bytes(b"Title: junk\nNo. Points: 3\n\x00\x7fjunk")
    with pytest.raises(playback.PlaybackError, match="garbled raw: .*out.raw"):
        playback.read_raw(raw, "garbled raw")


def test_missing_vector_fails():
    deck = "\n".join(["one vector", "R1 a 0 1k", "V1 a 0 1", ".control", "tran 1p 5p",
                      "write out.raw v(a)", ".endc", ".end", ""])
    assert "v(a)" in playback.simulate(deck, RUNS, "one_vector", "one vector", ["v(a)"])
    with pytest.raises(playback.PlaybackError, match="lacks v\\(b\\)"):
        playback.simulate(deck, RUNS, "one_vector", "one vector", ["v(a)", "v(b)"])


def test_missing_raw_file_fails():
    deck = "\n".join(["no raw", "R1 a 0 1k", "V1 a 0 1", ".control", "op", ".endc", ".end", ""])
    with pytest.raises(playback.PlaybackError, match="wrote no"):
        playback.simulate(deck, RUNS, "no_raw", "deck without a write")


# ----------------------------------------------------------------------
# Reduced cell netlist
# ----------------------------------------------------------------------

def tiny_cell(tmp_path):
    """Two-port net with two internal nodes, one device and one outside
    capacitor."""
    text = "\n".join([
        ".subckt tiny A Y VNB",
        "X0 Y A VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "R1 A A.n0 100", "R2 A.n0 A.n1 200", "R3 A.n1 Y 300",
        "C1 A.n0 VNB 1f", "C2 A.n1 VNB 2f", "C3 A Y 0.1f",
        ".ends", ""])
    path = tmp_path / "tiny.spice"
    path.write_text(text)
    subckt = netlist.read(path)
    by_name = {element.name: element for element in subckt.resistors + subckt.capacitors}
    network = mna.Network("A", ["A", "Y"], ["A.n0", "A.n1"], "VNB",
                      [by_name["R1"], by_name["R2"], by_name["R3"]],
                      [by_name["C1"], by_name["C2"]])
    return subckt, Partition([network], [by_name["C3"]]), network


def network_model(network, states, seed=3):
    nodes = list(network.ports) + list(network.internal)
    resistors = [(e.name, *e.nodes, e.value) for e in network.resistors]
    capacitors = [(e.name, *e.nodes, e.value) for e in network.capacitors]
    G, C = nodal(resistors, capacitors, nodes, network.datum)
    model = congruence(network.name, network.ports, network.datum, G, C,
                       orthonormal(len(network.internal), states, seed))
    return model


def test_network_replaced_only_below_its_internal_count(tmp_path):
    subckt, partition, network = tiny_cell(tmp_path)

    below = playback.write_cell(subckt, partition, {"A": network_model(network, 1)},
                                tmp_path / "below.spice")
    assert below["networks_reduced"] == ["A"] and below["networks_kept"] == []
    text = (tmp_path / "below.spice").read_text()
    assert "Xrc1 A Y VNB tiny__rc1_A" in text and "\nR2 " not in text

    equal = playback.write_cell(subckt, partition, {"A": network_model(network, 2)},
                                tmp_path / "equal.spice")
    assert equal["networks_reduced"] == [] and equal["networks_kept"] == ["A"]
    assert "R2 A.n0 A.n1 200" in (tmp_path / "equal.spice").read_text()

    forced = playback.write_cell(subckt, partition, {"A": network_model(network, 2)},
                                 tmp_path / "forced.spice", replace_all=True)
    assert forced["networks_reduced"] == ["A"]

    unmodelled = playback.write_cell(subckt, partition, {"A": None}, tmp_path / "none.spice",
                                     replace_all=True)
    assert unmodelled["networks_kept"] == ["A"]


def test_cell_counts_by_hand(tmp_path):
    subckt, partition, network = tiny_cell(tmp_path)
    counts = playback.write_cell(subckt, partition, {"A": network_model(network, 1)},
                                 tmp_path / "out.spice")
    # full: A Y VNB A.n0 A.n1; X0, 3 R, 3 C
    assert (counts["full_nodes"], counts["full_elements"]) == (5, 7)
    # reduced: A Y VNB and one state; X0, C3 and the model's cards
    # (R between the two ports, C of the ports to the datum and between
    # them, C to the state, the state's R and C)
    assert not playback.grounded(network)
    model_cards = playback.element_count(
        playback.write_macromodel(network_model(network, 1), "m", grounded=False))
    assert counts["reduced_nodes"] == 4
    assert counts["reduced_elements"] == 2 + model_cards
    assert not list(tmp_path.glob("*.part"))


def test_written_cell_keeps_ports_and_devices(tmp_path):
    subckt, partition, network = tiny_cell(tmp_path)
    playback.write_cell(subckt, partition, {"A": network_model(network, 1)}, tmp_path / "out.spice")
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert ".subckt tiny A Y VNB" in lines
    assert subckt.devices[0].text in lines
    assert lines.index(".subckt tiny__rc1_A p1 p2 ref") < lines.index(".subckt tiny A Y VNB")


def test_cell_input_faults(tmp_path):
    subckt, partition, network = tiny_cell(tmp_path)
    model = network_model(network, 1)
    with pytest.raises(playback.PlaybackError, match="no reduced model given for network A"):
        playback.write_cell(subckt, partition, {}, tmp_path / "x.spice")
    with pytest.raises(playback.PlaybackError, match="network A has ports"):
        playback.write_cell(subckt, partition, {"A": replace(model, ports=["Y", "A"])},
                            tmp_path / "x.spice")
    lost = Partition(partition.networks, [])
    with pytest.raises(playback.PlaybackError, match="element C3 is placed nowhere"):
        playback.write_cell(subckt, lost, {"A": model}, tmp_path / "x.spice")
    twice = Partition(partition.networks, partition.kept + partition.networks[0].capacitors[:1])
    with pytest.raises(playback.PlaybackError, match="element C1 is placed network A, kept"):
        playback.write_cell(subckt, twice, {"A": model}, tmp_path / "x.spice")
    with pytest.raises(playback.PlaybackError, match="partition lacks"):
        playback.write_cell(subckt, object(), {"A": model}, tmp_path / "x.spice")
    with pytest.raises(playback.PlaybackError, match="models given for no network .*: B"):
        playback.write_cell(subckt, partition, {"A": model, "B": model}, tmp_path / "x.spice")
    with pytest.raises(playback.PlaybackError, match="field q2 missing"):
        playback.write_cell(subckt, partition, {"A": replace(model, q2=None)}, tmp_path / "x.spice")
    assert not (tmp_path / "x.spice").exists()


# ----------------------------------------------------------------------
# Cells with every network replaced exactly
# ----------------------------------------------------------------------

INV = "sky130_fd_sc_hd__inv_1"
MUX = "sky130_fd_sc_hd__mux4_2"

# Pin connections and the driven input of each cell; the rest tie to 0.
BENCHES = {
    INV: ("A VGND VNB VPB VPWR Y", "A", "Y", False),
    MUX: ("A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X", "A0", "X", True),
}


def cell_deck(cell, netlist_path):
    pins, driven, output, positive = BENCHES[cell]
    ties = [pin for pin in pins.split() if pin not in (driven, output, "VPWR", "VPB")]
    return "\n".join([
        f"{cell} delay", *kit.model_includes("tt"), f".include {netlist_path}",
        f"Xdut {pins} {cell}",
        "Vpwr VPWR 0 1.8", "Vpb VPB 0 1.8", *[f"V{pin} {pin} 0 0" for pin in ties],
        f"Vin {driven} 0 pwl(0 0 100p 0 200p 1.8 1000p 1.8 1100p 0)",
        f"Cload {output} 0 5f",
        ".options reltol=1e-5",
        ".control", "tran 0.1p 2000p 0 0.5p", f"write out.raw v({driven}) v({output})",
        ".endc", ".end", ""])


def cell_delays(cell, vectors):
    """50% delays of the output edge after the input's rise and fall."""
    _, driven, output, positive = BENCHES[cell]
    time = vectors["time"].real * 1e12
    a, y = vectors[f"v({driven.lower()})"].real, vectors[f"v({output.lower()})"].real
    half = VDD / 2
    first = (playback.crossing(time, y, half, rising=positive)
             - playback.crossing(time, a, half, rising=True))
    second = (playback.crossing(time, y, half, rising=not positive, after=900.0)
              - playback.crossing(time, a, half, rising=False, after=900.0))
    return first, second


def exact_playback(cell):
    full_path = ROOT / "tests" / "cases" / "extracted" / f"{cell}.spice"
    subckt = netlist.read(full_path)
    partition = mna.partition(subckt)
    models = {network.name: network_model(network, len(network.internal), seed=11)
              for network in partition.networks}
    reduced_path = RUNS / cell / f"{cell}.spice"
    counts = playback.write_cell(subckt, partition, models, reduced_path, replace_all=True)
    assert counts["networks_reduced"] == [network.name for network in partition.networks]

    _, driven, output, _ = BENCHES[cell]
    waves = ["time", f"v({driven})", f"v({output})"]
    full = playback.simulate(cell_deck(cell, full_path), RUNS, f"{cell}_full", f"{cell} full", waves)
    reduced = playback.simulate(cell_deck(cell, reduced_path), RUNS, f"{cell}_reduced",
                                f"{cell} reduced", waves)
    return cell_delays(cell, full), cell_delays(cell, reduced)


@pytest.mark.parametrize("cell", [INV, MUX])
def test_cell_with_exact_macromodels_keeps_delay(cell):
    full, reduced = exact_playback(cell)
    for edge, a, b in zip(("input rise", "input fall"), full, reduced):
        assert 1.0 < a < 800.0, (edge, a)
        assert abs(a - b) <= DELAY_PS, (edge, a, b)


def test_exact_models_keep_every_network_by_default(tmp_path):
    subckt = netlist.read(ROOT / "tests" / "cases" / "extracted" / f"{MUX}.spice")
    partition = mna.partition(subckt)
    models = {network.name: network_model(network, len(network.internal))
              for network in partition.networks}
    counts = playback.write_cell(subckt, partition, models, tmp_path / "mux.spice")
    assert counts["networks_reduced"] == []
    assert (counts["reduced_nodes"], counts["reduced_elements"]) == (
        counts["full_nodes"], counts["full_elements"])


# ----------------------------------------------------------------------
# DC leakage of a floating supply network
# ----------------------------------------------------------------------

def test_floating_network_draws_no_dc_current_from_datum():
    # The hand network scaled to supply-net resistances (about 1 Ohm),
    # where rounding in the DC rows would show as picoamps.
    resistors = [(name, a, b, ohm / 1000.0) for name, a, b, ohm in NET_RESISTORS]
    G, C = nodal(resistors, NET_CAPACITORS, NET_PORTS + NET_INTERNAL, "0")
    model = congruence("supply", NET_PORTS, "0", G, C, orthonormal(len(NET_INTERNAL), 3, 5))
    text = playback.write_macromodel(model, "supply", grounded=False)
    assert not [line for line in text.splitlines() if line.startswith("R") and line.split()[2] == "ref"
                and not line.startswith("Rs")]
    deck = "\n".join([
        "floating supply network at DC", text,
        "Xsupply a b c r supply", "Va a 0 1.8", "Vb b 0 1.8", "Vc c 0 1.8", "Vref r 0 0",
        ".control", "op", "let leak = i(vref)", "echo \"leak = $&leak\"", ".endc", ".end", ""])
    folder = runner.folder(RUNS, "dc_floating")
    result = runner.run(deck, folder, "floating supply network")
    assert abs(result.measures["leak"]) < 1e-18, result.measures
