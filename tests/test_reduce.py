# ----------------------------------------------------------------------
# test_reduce.py  Level one, level two and model files
# ----------------------------------------------------------------------

import numpy as np
import pytest

from sorrel import claims, reduce as reducer
from sorrel.mna import Network
from sorrel.netlist import Element
from sorrel.reduce import arnoldi, dominant

from networks import ladder, single_rc, two_port


def comb(sections=60, taps=(0, 12, 24, 36, 48, 60), ohms=10.0, farads=0.05e-15):
    """Uniform line with a port at every tap."""
    names = [f"P{i}" if i in taps else f"N{i}" for i in range(sections + 1)]
    resistors = [Element(f"R{i}", (names[i], names[i + 1]), ohms, i) for i in range(sections)]
    capacitors = [Element(f"C{i}", (name, "0"), farads, 100 + i)
                  for i, name in enumerate(names) if name.startswith("N")]
    return Network("comb", [name for name in names if name.startswith("P")],
                   [name for name in names if name.startswith("N")], "0", resistors, capacitors)


def final_poles(reduced):
    from scipy.linalg import eigh
    lam = eigh(reduced.C_ii, reduced.G_ii, eigvals_only=True)
    return -1.0 / lam


# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def test_single_rc_pole(limits):
    reduced = reducer.reduce(single_rc(), limits)
    assert reduced.q2 == 1
    assert final_poles(reduced) == pytest.approx([-1.0 / 6.0], rel=1e-12, abs=0)


def test_single_rc_moments(limits):
    reduced = reducer.reduce(single_rc(), limits)
    G, C, B = claims.nodal_mna(reduced.level_one_G, reduced.level_one_C, 1)
    moments = [float(M[0, 0]) for M in claims.mna_moments(G, C, B, 4)]
    assert moments == pytest.approx([0.0, -3.0, -18.0, -108.0], abs=1e-12)


def test_two_section_ladder_moments():
    """Driving-point moments of P - 1 kOhm - N1 (1 fF) - 2 kOhm - N2 (2 fF):
    M1 = -(C1 + C2), M2 = -(R1 (C1 + C2)^2 + R2 C2^2) = -17."""
    network = Network("ladder2", ["P"], ["N1", "N2"], "0",
                      [Element("R1", ("P", "N1"), 1000.0, 1), Element("R2", ("N1", "N2"), 2000.0, 2)],
                      [Element("C1", ("N1", "0"), 1e-15, 3), Element("C2", ("N2", "0"), 2e-15, 4)])
    moments = [float(M[0, 0]) for M in claims.mna_moments(*network.mna(), 3)]
    assert moments == pytest.approx([0.0, -3.0, -17.0], abs=1e-12)


def test_series_rc_admittance_at_the_corner(limits):
    """Y = jwC / (1 + jwRC) at w = 1/RC is (1 + j) wC / 2 = 0.25 + 0.25j mS."""
    network = single_rc()
    s = np.array([1j / 6.0])
    G, C = network.node_matrices()
    assert reducer.node_admittance(G, C, 1, s)[0, 0, 0] == pytest.approx(0.25 + 0.25j, rel=1e-12, abs=0)
    reduced = reducer.reduce(network, limits)
    G_final, C_final = reduced.node_matrices()
    assert arnoldi.modal_admittance(G_final, C_final, 1, s)[0, 0, 0] == pytest.approx(0.25 + 0.25j, rel=1e-12, abs=0)


def test_two_port_network_keeps_dc_charge_and_pole(limits):
    reduced = reducer.reduce(two_port(), limits)
    G_final, C_final = reduced.node_matrices()
    g1, g2 = 20.0, 12.5
    series = g1 * g2 / (g1 + g2)
    a, b = g1 / (g1 + g2), g2 / (g1 + g2)
    dc = series * np.array([[1.0, -1.0], [-1.0, 1.0]])
    charge = np.array([[0.3 + 0.5 * a * a, 0.5 * a * b], [0.5 * a * b, 0.2 + 0.5 * b * b]])
    M = claims.mna_moments(*claims.nodal_mna(G_final, C_final, 2), 2)
    assert M[0] == pytest.approx(dc, rel=1e-12, abs=0)
    assert -M[1] == pytest.approx(charge, rel=1e-12, abs=0)
    assert charge[0, 0] == pytest.approx(0.489349, abs=1e-6)
    poles = final_poles(reduced)
    assert poles == pytest.approx([-65.0], rel=1e-12, abs=0)
    assert np.allclose(reduced.C_pp, [[0.3, 0.0], [0.0, 0.2]])


# ----------------------------------------------------------------------
# Level one
# ----------------------------------------------------------------------

def test_deflation_at_its_threshold():
    basis = np.eye(4)[:, :1]
    for offset, kept in ((1.1e-12, 1), (0.9e-12, 0)):
        block = np.array([[1.0], [offset], [0.0], [0.0]])
        assert arnoldi.orthonormalise(block, basis).shape[1] == kept


def test_level_one_grows_k_until_the_bound(limits):
    network = ladder(60)
    reduced = reducer.reduce(network, limits)
    assert 2 < reduced.k <= limits["k_max"]
    assert reduced.q1 < len(network.internal)
    assert reduced.level_one_error <= limits["level_one_admittance"]


def test_level_one_at_the_cap_misses(limits):
    capped = dict(limits, k_max=2)
    reduced = reducer.reduce(ladder(60), capped)
    assert reduced.k == 2
    assert reduced.level_one_error > limits["level_one_admittance"]


def test_singular_network_is_refused(limits):
    island = Network("island", ["P"], ["N", "M"], "0",
                     [Element("R1", ("P", "N"), 100.0, 1)],
                     [Element("C1", ("N", "M"), 1e-15, 2), Element("C2", ("M", "0"), 1e-15, 3)])
    with pytest.raises(reducer.ReductionError, match="island"):
        reducer.reduce(island, limits)


# ----------------------------------------------------------------------
# Level two
# ----------------------------------------------------------------------

def test_rank_takes_largest_first_in_either_order():
    assert list(dominant.rank(np.array([1.0, 3.0, 2.0]))) == [1, 2, 0]
    assert list(dominant.rank(np.array([2.0, 3.0, 1.0]))) == [1, 0, 2]


def test_dominance_of_a_single_pole_by_hand():
    """One internal node behind 1 mS with 2 fF (p = -0.5 rad/ps) coupled
    to the port by 1 mS: Y_PI(p) u = -1 mS / sqrt(1 mS), lam = 2 ps, so
    ||R|| = 0.5 and d = 0.5 * 2 / (0.5 * |2j + 0.5|)."""
    lam = np.array([2.0])
    U = np.array([[1.0]])
    d = dominant.dominance(lam, U, np.array([[-1.0]]), np.array([[0.0]]))
    assert d == pytest.approx([0.5 * 2.0 / (0.5 * abs(2j + 0.5))], rel=1e-12, abs=0)


def test_level_two_drops_redundant_poles(limits):
    reduced = reducer.reduce(comb(), limits)
    assert reduced.q2 < reduced.q1
    assert reduced.final_error <= limits["admittance"]
    assert np.all(reduced.poles < 0)


# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

def test_save_and_load_keep_every_field(tmp_path, limits):
    reduced = reducer.reduce(ladder(20), limits)
    path = reducer.save(reduced, tmp_path / "reduced" / "cell" / "line.npz")
    back = reducer.load(path)
    assert back.name == "line" and back.ports == ["P0", "P1"] and back.datum == "0"
    assert (back.n, back.q1, back.q2, back.k, back.m) == (reduced.n, reduced.q1, reduced.q2, reduced.k, reduced.m)
    for name in ("G_pp", "C_pp", "G_pi", "C_pi", "G_ip", "C_ip", "G_ii", "C_ii", "poles"):
        assert np.array_equal(getattr(back, name), getattr(reduced, name))


def test_load_missing_model_names_the_file(tmp_path):
    with pytest.raises(reducer.ReductionError, match="absent.npz"):
        reducer.load(tmp_path / "absent.npz")


def test_load_garbled_model_names_the_file(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive")
    with pytest.raises(reducer.ReductionError, match="garbled.npz"):
        reducer.load(path)


def test_load_model_without_a_field_fails(tmp_path, limits):
    reduced = reducer.reduce(single_rc(), limits)
    path = reducer.save(reduced, tmp_path / "rc.npz")
    with np.load(path) as data:
        arrays = {key: data[key] for key in data if key != "G_ii"}
    np.savez(tmp_path / "short.npz", **arrays)
    with pytest.raises(reducer.ReductionError, match="G_ii"):
        reducer.load(tmp_path / "short.npz")


def test_load_model_with_a_wrong_shape_fails(tmp_path, limits):
    reduced = reducer.reduce(two_port(), limits)
    path = reducer.save(reduced, tmp_path / "two_port.npz")
    with np.load(path) as data:
        arrays = {key: data[key] for key in data}
    arrays["G_pi"] = arrays["G_pi"].T
    np.savez(tmp_path / "bent.npz", **arrays)
    with pytest.raises(reducer.ReductionError, match="bent.npz: G_pi"):
        reducer.load(tmp_path / "bent.npz")


# ----------------------------------------------------------------------
# Edge cases that a changed line would pass unseen
# ----------------------------------------------------------------------

def test_block_with_no_rows_has_no_columns():
    assert arnoldi.orth_columns(np.zeros((0, 3))).shape == (0, 0)
    assert arnoldi.orth_columns(np.zeros((4, 0))).shape == (4, 0)


def test_level_one_model_without_internal_coordinates_reduces_to_order_zero(limits):
    s_values = 1j * reducer.frequency_grid()
    G, C = np.array([[2.0]]), np.array([[1.0]])
    full = G[None] + s_values[:, None, None] * C[None]
    two = dominant.level_two(G, C, 1, s_values, full, 2.0, limits, "ports only")
    assert two.G.shape == (1, 1) and two.m == 0 and two.error == 0.0


def test_indefinite_level_one_pencil_fails_naming_the_network(limits):
    s_values = 1j * reducer.frequency_grid()
    G = np.array([[1.0, -1.0], [-1.0, -2.0]])
    C = np.diag([0.0, 1.0])
    full = G[:1, :1][None] + 0.0 * s_values[:, None, None]
    with pytest.raises(arnoldi.ReductionError, match="indefinite net: eigh"):
        dominant.level_two(G, C, 1, s_values, full, 1.0, limits, "indefinite net")


@pytest.mark.parametrize("model, reference, expected", [(2.0, 1.0, 1.0), (1.0, 2.0, 0.5)])
def test_relative_error_divides_by_the_reference_in_either_order(model, reference, expected):
    assert arnoldi.relative_error([np.array([[model]])], [np.array([[reference]])],
                                  0.0, 0.0) == pytest.approx(expected)


def test_stored_final_error_is_the_claims_admittance_figure(limits):
    network = comb()
    reduced = reducer.reduce(network, limits)
    figure = claims.check(network, reduced, limits)["rows"]["admittance"]["figure"]
    assert figure > 1e-8
    assert reduced.final_error == pytest.approx(figure, rel=1e-6)


# ----------------------------------------------------------------------
# Nodes with no capacitance
# ----------------------------------------------------------------------

def junction():
    """Two ports through internal nodes N1 and N2; N2 is a junction of
    three resistors with no capacitance, as the capacitance correction
    leaves on a net whose C-only capacitance is all coupling."""
    return Network("junction", ["P1", "P2"], ["N1", "N2", "N3"], "0",
                   [Element("R1", ("P1", "N1"), 200.0, 1), Element("R2", ("N1", "N2"), 300.0, 2),
                    Element("R3", ("N2", "P2"), 100.0, 3), Element("R4", ("N2", "N3"), 150.0, 4)],
                   [Element("C1", ("N1", "0"), 0.4e-15, 5), Element("C2", ("N3", "0"), 0.1e-15, 6),
                    Element("C3", ("P1", "0"), 0.2e-15, 7)])


def test_node_without_capacitance_gives_no_unstable_pole(limits):
    reduced = reducer.reduce(junction(), limits)
    assert reduced.faults == []
    rows = claims.check(junction(), reduced, limits)["rows"]
    assert rows["stable-poles"]["figure"] < 0.0
    assert rows["admittance"]["figure"] <= limits["admittance"]


@pytest.mark.parametrize("lam, pole", [
    ([1.0, -0.99e-12], -1.0),          # within the cut: a pole at infinity
    ([-0.99e-12, 1.0], -1.0),
    ([1.0, -1.01e-12], 1.0 / 1.01e-12),  # just past it: an unstable pole
    ([-1.01e-12, 1.0], 1.0 / 1.01e-12),
])
def test_pole_at_infinity_either_side_of_the_cut(lam, pole):
    assert claims.largest_real_pole(lam) == pytest.approx(pole, rel=1e-9)
