# ----------------------------------------------------------------------
# test_acref.py  MNA admittance against an ngspice AC run
# ----------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from sorrel import acref, mna, netlist, reduce
from test_claims import cell_dir, pending_list

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "test_acref"

# P -- 2 kOhm -- N -- 3 fF -- 0, with 0.5 fF at P
SERIES = """* series RC
.subckt series P
R1 P N 2k
C1 N 0 3f
C2 P 0 0.5f
.ends
"""


def series(tmp_path):
    path = tmp_path / "series.sp"
    path.write_text(SERIES)
    network, = mna.partition(netlist.read(path), "0").networks
    return path, network


def test_series_rc_by_hand(tmp_path):
    # Y = s C1 / (1 + s R C1); C2 at the port is outside the network
    path, network = series(tmp_path)
    omegas, reference = acref.ngspice_admittance("series", network,
                                                 acref.original_cards(path, network), RUNS)
    assert omegas == pytest.approx([0.0, 0.02, 0.2, 2.0], rel=1e-9, abs=0)
    s = 1j * omegas
    hand = s * 3.0 / (1.0 + s * 2.0 * 3.0)
    assert reference[:, 0, 0] == pytest.approx(hand, rel=1e-9, abs=1e-15)
    # at 0.2 rad/ps: j0.6 / (1 + j1.2) mS = 0.2951 + j0.2459 mS
    assert reference[2, 0, 0] == pytest.approx(0.29508 + 0.24590j, rel=1e-4)
    error, _ = acref.check_network("series", path, network, RUNS)
    assert error < 1e-12


def test_network_of_many_ports(tmp_path):
    """32 ports, 1024 currents: more than the 1000 vectors that ngspice's
    write command takes in one line, as on the merged networks of the
    corrected netlists (buf_8's X+1 has 43 ports). Each port has 1 kOhm to
    the hub N, so at DC Y = (I - J/32) mS."""
    ports = [f"P{k}" for k in range(32)]
    lines = ["* star of 45 ports", f".subckt star {' '.join(ports)}"]
    lines += [f"R{k} P{k} N 1k" for k in range(32)] + ["C1 N 0 2f", ".ends", ""]
    path = tmp_path / "star.sp"
    path.write_text("\n".join(lines))
    network, = mna.partition(netlist.read(path), "0").networks
    assert network.p == 32
    omegas, reference = acref.ngspice_admittance("star", network,
                                                 acref.original_cards(path, network), RUNS)
    hand = np.eye(32) - np.full((32, 32), 1.0 / 32.0)
    assert reference[0].real == pytest.approx(hand, rel=1e-9, abs=1e-12)
    error, _ = acref.check_network("star", path, network, RUNS)
    assert error < 1e-9


def test_a_stamping_fault_is_caught(tmp_path, monkeypatch):
    path, network = series(tmp_path)
    monkeypatch.setattr(mna, "FF_PER_FARAD", 2e15)
    error, omega = acref.check_network("series", path, network, RUNS)
    assert error > 0.1 and omega > 0.0


@pytest.mark.parametrize("errors", [(1e-7, 3e-6), (3e-6, 1e-7)])
def test_worst_point_in_either_order(errors):
    omegas = np.array([0.0, 2.0])
    reference = np.ones((2, 1, 1), dtype=complex)
    model = reference + np.array(errors)[:, None, None]
    error, omega = acref.compare(omegas, reference, model)
    assert error == pytest.approx(3e-6)
    assert omega == omegas[int(np.argmax(errors))]


def test_bound_and_a_case_just_past_it():
    bound = acref.load_limits()["ngspice_relative"]
    assert bound == pytest.approx(1e-6)
    assert acref.passes(bound, bound)
    assert not acref.passes(bound * 1.000001, bound)
    assert not acref.passes(float("nan"), bound)


def test_largest_network_and_ties_by_name():
    def network(name, internal):
        return mna.Network(name, ["P"], [f"n{k}" for k in range(internal)], "0")
    for order in ((network("b", 3), network("a", 3)), (network("a", 3), network("b", 3))):
        assert acref.largest(list(order) + [network("c", 2)]).name == "a"
    assert acref.largest([network("c", 2), network("d", 5)]).name == "d"


def test_card_that_moved_fails_naming_the_line(tmp_path):
    path, network = series(tmp_path)
    path.write_text(SERIES.replace("R1 P N 2k", "* R1 moved"))
    with pytest.raises(acref.ReferenceError, match=r"series.sp:3: expected the card of R1"):
        acref.original_cards(path, network)


def test_run_on_a_made_up_cell(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    assert acref.run(["madeup_1"], extracted_dir=folder, out_dir=tmp_path / "build",
                     run_root=tmp_path / "runs", pending_path=pending_list(tmp_path))
    assert "madeup_1  A" in capsys.readouterr().out
    stale = pending_list(tmp_path, "acref:madeup_1/A:admittance   a row under which nothing misses\n")
    assert not acref.run(["madeup_1"], extracted_dir=folder, out_dir=tmp_path / "build",
                         run_root=tmp_path / "runs", pending_path=stale)


def test_a_reference_that_cannot_run_fails_though_listed(tmp_path, monkeypatch, capsys):
    def crash(title, path, network, run_root):
        raise RuntimeError("ngspice exited 1")

    monkeypatch.setattr(acref, "check_network", crash)
    listed = pending_list(tmp_path, "acref:madeup_1/A:run   ngspice run not made yet\n")
    assert not acref.run(["madeup_1"], extracted_dir=cell_dir(tmp_path), out_dir=tmp_path / "build",
                         run_root=tmp_path / "runs", pending_path=listed)
    assert "FAIL acref:madeup_1/A:run: could not run: RuntimeError: ngspice exited 1" in capsys.readouterr().out


# ----------------------------------------------------------------------
# Report of the sweep
# ----------------------------------------------------------------------

def test_sweep_of_the_report_starts_at_dc(tmp_path, monkeypatch):
    monkeypatch.setattr(acref, "check_network", lambda title, path, network, run_root: (2e-7, 0.2))
    assert acref.run(["madeup_1"], extracted_dir=cell_dir(tmp_path), out_dir=tmp_path / "build",
                     run_root=tmp_path / "runs", pending_path=pending_list(tmp_path))
    report = json.loads((tmp_path / "build" / "reports" / "acref.json").read_text())
    assert report["omegas"] == [0.0, 0.02, 0.2, 2.0]
    assert [(record["network"], record["omega"]) for record in report["networks"]] == [("A", 0.2)]
