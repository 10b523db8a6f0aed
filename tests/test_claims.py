# ----------------------------------------------------------------------
# test_claims.py  Rows of the claims table and the claims run
# ----------------------------------------------------------------------

import dataclasses
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

import sorrel.reduce
from sorrel import claims, mna, pending, reduce as reducer
from sorrel.mna import Network
from sorrel.netlist import Element
from sorrel.reduce import dominant

from networks import INVERTER, ladder, single_rc, two_port


def two_pole():
    """Port P coupled by capacitors only to two nodes behind 1 kOhm each.
    Level one holds two poles, at -0.5 and -4.93 rad/ps, whose dominance
    is 0.24 and 8.2e-5: keeping the first alone meets the admittance
    bound (1.1e-5), keeping the second alone misses it (0.32)."""
    return Network("two_pole", ["P"], ["a", "b"], "0",
                   [Element("Ra", ("a", "0"), 1000.0, 1), Element("Rb", ("b", "0"), 1000.0, 2)],
                   [Element("C1", ("P", "a"), 1.0e-15, 3), Element("Ca", ("a", "0"), 1.0e-15, 4),
                    Element("C2", ("P", "b"), 0.003e-15, 5), Element("Cb", ("b", "0"), 0.2e-15, 6),
                    Element("Cp", ("P", "0"), 1.0e-15, 7)])


def exact_level_one(limits):
    """Limits whose level-one bound keeps both poles of two_pole."""
    return dict(limits, level_one_admittance=1e-13)


def scaled(reduced, factor, level_one=False):
    """Copy with the nodal model scaled by factor: its admittance and every
    moment move by exactly factor - 1, its poles not at all."""
    if level_one:
        return dataclasses.replace(reduced, level_one_G=reduced.level_one_G * factor,
                                   level_one_C=reduced.level_one_C * factor)
    names = ("G_pp", "C_pp", "G_pi", "C_pi", "G_ip", "C_ip", "G_ii", "C_ii")
    return dataclasses.replace(reduced, **{name: getattr(reduced, name) * factor for name in names})


def rows_of(network, reduced, limits):
    return claims.check(network, reduced, limits)["rows"]


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

def test_limits_are_read(limits):
    assert limits["admittance"] == 1e-3
    assert limits["k_max"] == 20


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(claims.ClaimsError, match="absent.toml"):
        claims.load_limits(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[claims]\nadmittance = = 1e-3\n")
    with pytest.raises(claims.ClaimsError, match="limits.toml"):
        claims.load_limits(path)


def test_limits_without_a_row_fail(tmp_path):
    text = Path(claims.LIMITS).read_text().replace("block_moments", "block_moment")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(claims.ClaimsError, match="block_moments"):
        claims.load_limits(path)


# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def test_every_row_passes_on_an_exact_model(limits):
    rows = rows_of(two_port(), reducer.reduce(two_port(), limits), limits)
    assert {key for key, _, _, _ in claims.ROWS} == set(rows)
    assert all(row["pass"] for row in rows.values()), rows


def test_admittance_of_series_rc_by_hand():
    G, C, B = single_rc().mna()
    Y = claims.mna_admittance(G, C, B, np.array([1j / 6.0]))
    assert Y[0, 0, 0] == pytest.approx(0.25 + 0.25j, rel=1e-12, abs=0)


def test_pole_error_by_hand():
    G, C = single_rc().node_matrices()
    assert claims.pole_errors([6.0], C[1:, 1:], G[1:, 1:]) == pytest.approx([0.0], abs=1e-15)
    error = claims.pole_errors([6.0 * 1.001], C[1:, 1:], G[1:, 1:])
    assert error == pytest.approx([abs(1 / 6.006 - 1 / 6.0) * 6.0], rel=1e-9, abs=0)


def test_arpack_poles_agree_with_dense(limits):
    network = ladder(40)
    reduced = reducer.reduce(network, limits)
    G, C = network.node_matrices()
    lam = np.real(claims.pencil_eigenvalues(reduced.C_ii, reduced.G_ii))
    dense = claims.pole_errors(lam, C[2:, 2:], G[2:, 2:], dense_limit=500)
    sparse = claims.pole_errors(lam, C[2:, 2:], G[2:, 2:], dense_limit=10)
    assert sparse == pytest.approx(dense, abs=1e-9)


# ----------------------------------------------------------------------
# Each row just past and just inside its bound
# ----------------------------------------------------------------------

@pytest.mark.parametrize("key, limit, level_one", [
    ("level-one-admittance", "level_one_admittance", True),
    ("block-moments", "block_moments", True),
    ("dc-first-moment", "dc_first_moment", False),
    ("admittance", "admittance", False),
])
def test_scaled_model_at_the_bound(limits, key, limit, level_one):
    network = two_port()
    reduced = reducer.reduce(network, limits)
    for margin, verdict in ((1.1, False), (0.9, True)):
        epsilon = margin * limits[limit]
        rows = rows_of(network, scaled(reduced, 1.0 + epsilon, level_one), limits)
        assert rows[key]["figure"] == pytest.approx(epsilon, rel=1e-4)
        assert rows[key]["pass"] is verdict


def test_eigenvalue_survival_at_the_bound(limits):
    network = two_pole()
    strict = exact_level_one(limits)
    reduced = reducer.reduce(network, strict)
    assert reduced.m == 1
    for margin, verdict in ((1.1, False), (0.9, True)):
        moved = dataclasses.replace(reduced, kept_lambda=reduced.kept_lambda * (1 + margin * 1e-9))
        rows = rows_of(network, moved, strict)
        assert rows["eigenvalue-survival"]["figure"] == pytest.approx(margin * 1e-9, rel=1e-3, abs=0)
        assert rows["eigenvalue-survival"]["pass"] is verdict


def test_stable_poles_either_side_of_zero(limits):
    network = two_port()
    reduced = reducer.reduce(network, limits)
    for sign, verdict in ((-1.0, False), (1.0, True)):
        moved = dataclasses.replace(reduced, C_ii=sign * 1e6 * reduced.G_ii)
        row = rows_of(network, moved, limits)["stable-poles"]
        assert row["figure"] == pytest.approx(-sign * 1e-6, rel=1e-9, abs=0)
        assert row["pass"] is verdict


def test_largest_real_pole_in_either_order():
    assert claims.largest_real_pole([2.0, -1e6]) == pytest.approx(1e-6)
    assert claims.largest_real_pole([-1e6, 2.0]) == pytest.approx(1e-6)
    assert claims.largest_real_pole([]) is None


@pytest.mark.parametrize("margin, verdict", [(1.1, False), (0.9, True)])
def test_nonnegative_at_the_bound(limits, margin, verdict):
    good = np.diag([2.0, 1.0])
    bad = np.diag([1.0, -margin * 1e-12])
    for G, C, where in ((good, bad, "C"), (bad, good, "G")):
        figure, detail = claims.nonnegative(G, C)
        assert figure == pytest.approx(-margin * 1e-12, rel=1e-6, abs=0)
        assert detail == f"least in {where}"
        assert claims.passes("nonnegative-definite", figure, limits) is verdict


@pytest.mark.parametrize("margin, verdict", [(1.1, False), (0.9, True)])
def test_asymmetry_at_the_bound(limits, margin, verdict):
    C = np.array([[1.0, margin * 1e-12], [0.0, 1.0]])
    figure = claims.asymmetry(C)
    assert figure == pytest.approx(margin * 1e-12, rel=1e-3, abs=0)
    assert claims.passes("c-symmetric", figure, limits) is verdict


@pytest.mark.parametrize("margin, verdict", [(1.1, False), (0.9, True)])
def test_positive_real_at_the_bound_in_either_order(limits, margin, verdict):
    bad = np.diag([1.0, -margin * 0.5e-10]).astype(complex)
    good = np.diag([1.0, 1.0]).astype(complex)
    for values, omegas in (([bad, good], [0.5, 1.5]), ([good, bad], [1.5, 0.5])):
        figure, omega = claims.positive_real(np.array(values), np.array(omegas))
        assert figure == pytest.approx(-margin * 1e-10, rel=1e-6, abs=0)
        assert omega == 0.5
        assert claims.passes("positive-real", figure, limits) is verdict


def test_negative_capacitance_inside_a_network_fails_passivity(limits):
    network = two_port()
    network.capacitors[1] = Element("C2", ("N", "0"), -0.5e-15, 4)
    rows = rows_of(network, reducer.reduce(network, limits), limits)
    assert rows["nonnegative-definite"]["pass"] is False
    assert rows["stable-poles"]["pass"] is False


def test_level_one_at_the_cap_misses(limits):
    capped = dict(limits, k_max=2)
    network = ladder(60)
    rows = rows_of(network, reducer.reduce(network, capped), capped)
    assert rows["level-one-admittance"]["pass"] is False
    rows = rows_of(network, reducer.reduce(network, limits), limits)
    assert rows["level-one-admittance"]["pass"] is True


# ----------------------------------------------------------------------
# Dominance
# ----------------------------------------------------------------------

def reversed_dominant(tmp_path):
    """A copy of level two with its ranking reversed."""
    source = Path(dominant.__file__).read_text()
    original = 'return np.argsort(-values, kind="stable")'
    assert original in source
    patched = ("# Deliberate test bug: ranks the least dominant poles first.\n"
               + source.replace(original, 'return np.argsort(values, kind="stable")'))
    path = tmp_path / "dominant_reversed.py"
    path.write_text(patched)
    spec = importlib.util.spec_from_file_location("sorrel.reduce.dominant_reversed", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_correct_ranking_keeps_one_pole(limits):
    network = two_pole()
    strict = exact_level_one(limits)
    reduced = reducer.reduce(network, strict)
    assert reduced.q1 == 2 and reduced.m == 1
    assert reduced.poles == pytest.approx([-0.5], rel=1e-9, abs=0)
    rows = rows_of(network, reduced, strict)
    assert all(row["pass"] for row in rows.values()), rows


def test_reversed_ranking_fails_only_the_dominance_row(limits, tmp_path, monkeypatch):
    network = two_pole()
    strict = exact_level_one(limits)
    monkeypatch.setattr(sorrel.reduce, "dominant", reversed_dominant(tmp_path))
    reduced = reducer.reduce(network, strict)
    assert reduced.m == 2
    rows = rows_of(network, reduced, strict)
    assert rows["dominance"]["pass"] is False
    assert rows["dominance"]["figure"] == 1
    assert "smallest sufficient set has 1" in rows["dominance"]["detail"]
    others = {key: row for key, row in rows.items() if key != "dominance"}
    assert all(row["pass"] for row in others.values()), others


def test_dominance_row_counts_the_difference():
    assert claims.dominance_row([2.0], [2.0], 1e-9) == 0
    assert claims.dominance_row([2.0, 0.2], [2.0], 1e-9) == 1
    assert claims.dominance_row([0.2], [2.0], 1e-9) == 2
    assert claims.dominance_row([], [], 1e-9) == 0


# ----------------------------------------------------------------------
# Worst, least and matching, in both orders
# ----------------------------------------------------------------------

def test_worst_point_in_either_order():
    assert claims.worst_point(np.array([1e-3, 2e-3]), [0.1, 0.2]) == (2e-3, 0.2)
    assert claims.worst_point(np.array([2e-3, 1e-3]), [0.2, 0.1]) == (2e-3, 0.2)


def test_worse_takes_the_right_side_in_either_order():
    assert claims.worse("admittance", 1e-4, 2e-4) == claims.worse("admittance", 2e-4, 1e-4) == 2e-4
    assert claims.worse("positive-real", -1e-12, -2e-12) == claims.worse("positive-real", -2e-12, -1e-12) == -2e-12
    assert claims.worse("admittance", None, 1e-4) == 1e-4


def test_worst_by_row_in_either_order():
    def record(figure):
        rows = {key: {"figure": figure if key == "admittance" else 0.0} for key, _, _, _ in claims.ROWS}
        return {"rows": rows}
    first, second = record(1e-4), record(3e-4)
    assert claims.worst_by_row([first, second])["admittance"] == 3e-4
    assert claims.worst_by_row([second, first])["admittance"] == 3e-4


def test_survival_reports_the_worst_kept_pole_in_either_order():
    C_ii, G_ii = np.diag([1.0, 2.0]), np.eye(2)
    for kept in ([1.0 + 2e-9, 2.0 + 2e-9], [2.0 + 2e-9, 1.0 + 2e-9]):
        figure, detail = claims.survival(np.array(kept), C_ii, G_ii)
        assert figure == pytest.approx(2e-9, rel=1e-6, abs=0)
        assert detail == "lambda 1 ps"


def test_matching_handles_repeated_eigenvalues():
    errors = claims.match([1.0, 1.0, 2.0], [2.0, 1.0 + 1e-12, 1.0 - 1e-12, 5.0])
    assert np.max(errors) < 1e-11
    errors = claims.match([1.0, 1.0], [1.0, 2.0])
    assert sorted(errors) == pytest.approx([0.0, 1.0])


# ----------------------------------------------------------------------
# Claims run
# ----------------------------------------------------------------------

def made_up_cell(name, y_ohms):
    body = INVERTER.replace("R4 Y.n0 Y.t0 30", f"R4 Y.n0 Y.t0 {y_ohms}")
    return (f"* made-up cell\n.subckt sky130_fd_sc_hd__{name} A Y VGND VNB VPB VPWR\n"
            f"{body}.ends\n")


def cell_dir(tmp_path, name="madeup_1", value="30"):
    folder = tmp_path / "extracted"
    folder.mkdir(exist_ok=True)
    (folder / f"sky130_fd_sc_hd__{name}.spice").write_text(made_up_cell(name, value))
    return folder


def pending_list(tmp_path, rows=""):
    path = tmp_path / "pending"
    path.write_text("# unmet figures\n" + rows)
    return path


def test_run_writes_models_and_reports(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    ok = claims.run_claims(["madeup_1"], folder, tmp_path / "build", pending_list(tmp_path), jobs=1)
    assert ok
    report = json.loads((tmp_path / "build" / "reports" / "claims.json").read_text())
    assert [record["network"] for record in report["networks"]] == ["A", "Y"]
    assert all(not claims.misses_of(record) and not claims.errors_of(record) for record in report["networks"])
    assert (tmp_path / "build" / "reduced" / "madeup_1" / "A.npz").is_file()
    assert reducer.load(tmp_path / "build" / "reduced" / "madeup_1" / "Y.npz").ports == ["Y", "Y.t0", "Y.t1"]
    text = (tmp_path / "build" / "reports" / "claims.txt").read_text()
    assert "madeup_1" in text and "pass" in text
    assert "madeup_1" in capsys.readouterr().out


def test_garbled_cell_cannot_run(tmp_path, capsys):
    folder = cell_dir(tmp_path, value="thirty")
    ok = claims.run_claims(["madeup_1"], folder, tmp_path / "build", pending_list(tmp_path), jobs=1)
    assert not ok
    assert "sky130_fd_sc_hd__madeup_1.spice:9" in capsys.readouterr().out


def test_missing_cell_cannot_run(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    ok = claims.run_claims(["madeup_2"], folder, tmp_path / "build", pending_list(tmp_path), jobs=1)
    assert not ok
    assert "sky130_fd_sc_hd__madeup_2.spice" in capsys.readouterr().out


def test_netlist_that_cannot_run_fails_though_listed(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    listed = pending_list(tmp_path, "claims:madeup_2:netlist netlist not extracted yet\n"
                                    "claims:madeup_2/*   rows of a cell not extracted yet\n")
    assert not claims.run_claims(["madeup_2"], folder, tmp_path / "build", listed, jobs=1)
    printed = capsys.readouterr().out
    assert "FAIL claims:madeup_2:netlist: could not run" in printed
    # the rows of a cell that could not run are not called stale
    assert "claims:madeup_2/*: listed" not in printed


def test_listed_miss_passes_and_stale_row_fails(tmp_path):
    folder = cell_dir(tmp_path)
    # an asymmetry bound below zero, which every network misses
    text = Path(claims.LIMITS).read_text()
    limits_path = tmp_path / "limits.toml"
    limits_path.write_text(text.replace("asymmetry            = 1e-12", "asymmetry            = -1.0"))
    assert "= -1.0" in limits_path.read_text()
    rows = "".join(f"claims:madeup_1/{network}:c-symmetric   a made-up bound below zero\n"
                   for network in ("A", "Y"))
    assert claims.run_claims(["madeup_1"], folder, tmp_path / "build", pending_list(tmp_path, rows),
                             jobs=1, limits_path=limits_path)
    assert not claims.run_claims(["madeup_1"], folder, tmp_path / "build", pending_list(tmp_path, rows),
                                 jobs=1)


def test_missing_pending_list_fails(tmp_path):
    folder = cell_dir(tmp_path)
    with pytest.raises(pending.PendingError):
        claims.run_claims(["madeup_1"], folder, tmp_path / "build", tmp_path / "absent", jobs=1)


def test_failed_reduction_cannot_run(limits, tmp_path):
    island = Network("island", ["P"], ["N", "M"], "0",
                     [Element("R1", ("P", "N"), 100.0, 1)],
                     [Element("C1", ("N", "M"), 1e-15, 2), Element("C2", ("M", "0"), 1e-15, 3)])
    record = claims._check_one("madeup_1", island, limits, tmp_path)
    assert claims.misses_of(record) == {}
    errors = claims.errors_of(record)
    assert list(errors) == ["madeup_1/island:reduce"]
    assert "singular" in errors["madeup_1/island:reduce"]


# ----------------------------------------------------------------------
# References that are zero by topology
# ----------------------------------------------------------------------

@pytest.mark.parametrize("norm, scale", [
    (1.01e-8 * 50.0, 1.01e-8 * 50.0),   # just above dc_zero: its own norm
    (0.99e-8 * 50.0, 50.0),             # just below: the port conductance
])
def test_reference_scale_either_side_of_dc_zero(norm, scale):
    assert claims.reference_scale(norm, 50.0, 1e-8) == pytest.approx(scale, rel=1e-6, abs=0)


def test_error_against_a_zero_reference_uses_the_conductance():
    model = [np.array([[5.7e-14]])]
    exact = [np.array([[0.0]])]
    assert claims.relative_errors(model, exact, 40.0, 1e-8)[0] == pytest.approx(5.7e-14 / 40.0, rel=1e-6, abs=0)
    assert claims.relative_errors(model, exact, 0.0, 0.0)[0] == np.inf


# ----------------------------------------------------------------------
# Generated cases and a chosen set of networks
# ----------------------------------------------------------------------

def case_dir(tmp_path):
    folder = tmp_path / "nets"
    folder.mkdir()
    body = "\n".join(line for line in INVERTER.splitlines() if not line.startswith("X"))
    (folder / "madeup_net.sp").write_text(
        ".subckt madeup_net A.t0 A.t1 Y.t0 Y.t1 A Y\n" + body.replace("VNB", "0") + "\n.ends\n")
    return folder


def test_case_is_reduced_against_node_zero(tmp_path):
    ok = claims.run_claims([], out_dir=tmp_path / "build", pending_path=pending_list(tmp_path),
                           jobs=1, cases=["madeup_net"], cases_dir=case_dir(tmp_path))
    assert ok
    report = json.loads((tmp_path / "build" / "reports" / "claims.json").read_text())
    assert {record["kind"] for record in report["networks"]} == {"case"}
    assert all(record["prima_order"] >= 1 for record in report["networks"])


def test_only_runs_the_named_networks(tmp_path):
    folder = cell_dir(tmp_path)
    listed = pending_list(tmp_path, "claims:madeup_1/Y:admittance a made-up listed miss\n")
    assert claims.run_claims(["madeup_1"], folder, tmp_path / "build", listed, jobs=1, only=["madeup_1/A"])
    report = json.loads((tmp_path / "build" / "reports" / "claims.json").read_text())
    assert [record["network"] for record in report["networks"]] == ["A"]

    # the row of the network run is judged, and fails as stale
    assert not claims.run_claims(["madeup_1"], folder, tmp_path / "build", listed, jobs=1,
                                 only=["madeup_1/Y"])


def test_only_with_an_unknown_network_fails(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    assert not claims.run_claims(["madeup_1"], folder, tmp_path / "build", pending_list(tmp_path),
                                 jobs=1, only=["madeup_1/nokit_net"])
    assert "FAIL claims:madeup_1/nokit_net:select: could not run" in capsys.readouterr().out
    listed = pending_list(tmp_path, "claims:madeup_1/nokit_net:select   a network not in the cell\n")
    assert not claims.run_claims(["madeup_1"], folder, tmp_path / "build", listed,
                                 jobs=1, only=["madeup_1/nokit_net"])


def test_prima_order_of_one_section_by_hand(limits):
    assert claims.prima_order(single_rc(), limits) == (1, True)


def test_prima_order_at_the_looser_bound_is_no_larger(limits):
    network = ladder(60)
    reduced = reducer.reduce(network, limits)
    order, met = claims.prima_order(network, limits)
    assert met and order <= reduced.q1


def test_slowest_poles_by_hand_in_either_path():
    """Two separate sections of 6 ps and 2 ps: slowest first, dense and
    by ARPACK alike."""
    import scipy.sparse as sp
    C = sp.diags([3.0, 1.0, 0.5]).tocsc()
    G = sp.diags([0.5, 0.5, 1.0]).tocsc()
    for limit in (500, 2):
        assert claims.slowest(C, G, 2, dense_limit=limit) == pytest.approx([6.0, 2.0])


def test_network_of_many_long_nets_gets_a_short_file_name(tmp_path):
    # 40 nets with 20-character names, joined by coupling to one hub net
    names = [f"wire_{k:02d}".ljust(20, "q") for k in range(40)]
    lines = ["R_hub hub hub.n0 50", "C_hub hub.n0 VNB 0.1f"]
    for k, name in enumerate(names):
        lines += [f"R{k} {name} {name}.n0 50", f"C{k} {name}.n0 VNB 0.1f",
                  f"C_x{k} {name}.n0 hub.n0 0.01f"]
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__madeup_40.spice").write_text(
        f"* made-up cell\n.subckt sky130_fd_sc_hd__madeup_40 hub {' '.join(names)} VNB\n"
        + "\n".join(lines) + "\n.ends\n")
    ok = claims.run_claims(["madeup_40"], folder, tmp_path / "build", pending_list(tmp_path), jobs=1)
    assert ok
    report = json.loads((tmp_path / "build" / "reports" / "claims.json").read_text())
    record, = report["networks"]
    assert record["network"] == "hub+40"
    assert record["nets"] == ["hub"] + names
    assert (tmp_path / "build" / "reduced" / "madeup_40" / "hub+40.npz").is_file()


def test_network_name_is_cut_with_its_index():
    assert mna.network_name(["a"], 1) == "a"
    assert mna.network_name(["a", "b", "c"], 1) == "a+2"
    long = mna.network_name(["n" * 200], 7)
    assert len(long) <= mna.NAME_LIMIT and long.endswith("~7")
