# ----------------------------------------------------------------------
# test_driver.py  Driver fit and its comparison on a generated net
# ----------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sp

from sorrel import driver, playback, runner, transient
from sorrel.characterise import measure, scout

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "test_driver"
EXTRACTED = ROOT / "tests" / "cases" / "extracted"
VDD = 1.8


def lumped(capacitance):
    return transient.Model("load", ["out"], G=sp.csc_matrix([[0.0]]),
                           C=sp.csc_matrix([[capacitance]]))


# ----------------------------------------------------------------------
# Ramp response and fit
# ----------------------------------------------------------------------

def test_ramp_response_by_hand():
    # 10 ps ramp behind 0.5 kOhm into 10 fF: tau = 5 ps
    ramp = transient.Ramp("out", start=30.0, rise=10.0, low=0.0, high=VDD, resistance=0.5)
    # end of the ramp: (10 - 5 (1 - e^-2)) / 10 of the swing
    assert driver.response(40.0, ramp, 10.0) == pytest.approx(VDD * 0.5676676, rel=1e-6)
    # 10 ps later: 1 - e^-2 (5 / 10) (1 - e^-2)
    assert driver.response(50.0, ramp, 10.0) == pytest.approx(VDD * 0.9414902, rel=1e-6)


def test_fit_recovers_own_solver_rise():
    capacitance = 30.0
    known = transient.Ramp("out", start=40.0, rise=60.0, low=0.0, high=VDD, resistance=1.5)
    waves = transient.run(lumped(capacitance), [known], 600.0, 0.01)
    ramp, rms = driver.fit(waves.time, waves.voltages["out"], capacitance, 0.0, VDD,
                           "buf_8 A->X, output rise")
    assert ramp.start == pytest.approx(known.start, abs=0.01)
    assert ramp.rise == pytest.approx(known.rise, rel=1e-3)
    assert ramp.resistance == pytest.approx(known.resistance, rel=1e-3)
    assert rms < 1e-4


def test_fit_recovers_analytic_fall():
    capacitance = 48.0
    known = transient.Ramp("out", start=200.0, rise=150.0, low=VDD, high=0.0, resistance=2.5)
    time = np.linspace(0.0, 1500.0, 3001)
    ramp, rms = driver.fit(time, driver.response(time, known, capacitance), capacitance,
                           VDD, 0.0, "inv_1 A->Y, output fall")
    assert ramp.start == pytest.approx(known.start, abs=0.01)
    assert ramp.rise == pytest.approx(known.rise, rel=1e-4)
    assert ramp.resistance == pytest.approx(known.resistance, rel=1e-4)
    assert rms < 1e-5


def test_fit_fails_short_of_ninety_percent():
    time = np.linspace(0.0, 500.0, 501)
    wave = 0.6 * VDD * np.clip((time - 100.0) / 100.0, 0.0, 1.0)
    with pytest.raises(driver.DriverError, match="buf_8 A->X, output rise: output never crosses"):
        driver.fit(time, wave, 48.0, 0.0, VDD, "buf_8 A->X, output rise")


# ----------------------------------------------------------------------
# Picks and the net
# ----------------------------------------------------------------------

def test_largest_in_both_orders():
    assert driver.largest({"tree_300.t1": 0.02, "tree_300.t5": 0.07}, "port") == "tree_300.t5"
    assert driver.largest({"tree_300.t5": 0.07, "tree_300.t1": 0.02}, "port") == "tree_300.t5"
    with pytest.raises(driver.DriverError, match="no sink"):
        driver.largest({}, "sink")


def test_net_model_keeps_every_capacitor():
    net = driver.read_net("tree_300")
    assert net.driver == "tree_300.t0"
    assert len(net.sinks) == 6
    # port capacitors are left out of the network by the partition
    assert net.loads
    held = net.model.C.sum() + sum(load.capacitance for load in net.loads)
    assert held == pytest.approx(net.capacitance, rel=1e-12, abs=0)


def test_garbled_raw_file_fails(monkeypatch):
    # ngspice's own shell command cannot redirect into a file, so the
    # run is replaced by one that leaves junk where the raw file goes.
    def junk_run(deck, path, label, points=None, expect=()):
        (Path(path) / "out.raw").write_bytes(b"\x01\xffjunk\x00\x17" * 8)
        (Path(path) / runner.LOG).write_text("")

    monkeypatch.setattr(runner, "run", junk_run)
    job = driver.RunJob("junk", RUNS, "garbled_raw", "nokit A to Y", {"v(a)": "output"})
    with pytest.raises(playback.PlaybackError, match="nokit A to Y: cannot read .*out.raw"):
        driver.simulate(job)


def test_failed_scout_fails_both_edges(monkeypatch, tmp_path):
    def no_scout(job):
        raise measure.MeasureError(f"{job.cell.full} {job.output}: scout refused")

    monkeypatch.setattr(scout, "scout", no_scout)
    records = driver.run(["inv_1"], jobs=1, run_root=tmp_path / "runs", out=tmp_path / "out.json",
                         extracted=EXTRACTED)
    assert not records
    assert [record["error"] for record in records] == [
        f"sky130_fd_sc_hd__inv_1 A to Y, output {edge}: drive scout failed: "
        f"sky130_fd_sc_hd__inv_1 Y: scout refused" for edge in ("fall", "rise")]
    assert all("fit" not in record for record in records)
    assert json.loads((tmp_path / "out.json").read_text())["passed"] is False


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def test_inv_1_against_ngspice(tmp_path):
    out = tmp_path / "driver.json"
    records = driver.run(["inv_1"], jobs=2, run_root=RUNS / "inv_1", out=out, extracted=EXTRACTED)
    assert records, [record["error"] for record in records]
    assert [(record["arc"], record["edge"]) for record in records] == [("A->Y", "fall"),
                                                                       ("A->Y", "rise")]
    assert json.loads(out.read_text())["records"] == list(records)
    net = driver.read_net("tree_300")
    for record in records:
        assert record["fit"]["rise_ps"] > 0.0 and record["fit"]["resistance_kohm"] > 0.0
        assert record["fit"]["rms_mv"] < 0.02 * VDD * 1e3
        assert record["net"]["worst_port"] in net.ports
        assert record["net"]["sink"] in net.sinks


def test_arcs_of_both_senses_run_in_folders_of_their_own():
    from sorrel import kit
    from sorrel.characterise import cells
    from sorrel.characterise.header import read_header
    cell = cells.cell("mux4_2")
    header = read_header(kit.liberty_file("tt"))
    net = driver.read_net("tree_300")
    names = set()
    for arc in cell.arcs:
        if arc.input != "S0":
            continue
        lumped, spread, _ = driver._arc_runs(cell, arc, arc.name, EXTRACTED / f"{cell.full}.spice",
                                             "tt", header, net, measure.Drive(50e-12, 1e3), RUNS)
        names |= {lumped.name, spread.name}
    assert len(names) == 4


def test_dfxtp_1_clock_arc_against_ngspice(tmp_path):
    out = tmp_path / "driver.json"
    records = driver.run(["dfxtp_1"], jobs=2, run_root=RUNS / "dfxtp_1", out=out,
                         extracted=EXTRACTED)
    assert records, [record["error"] for record in records]
    assert [(record["arc"], record["edge"]) for record in records] == [("CLK->Q", "rise"),
                                                                       ("CLK->Q", "fall")]
    for record in records:
        assert record["fit"]["rise_ps"] > 0.0 and record["fit"]["resistance_kohm"] > 0.0
        assert record["fit"]["rms_mv"] < 0.02 * VDD * 1e3
        # the delay runs from the clock edge, so it holds CLK to Q itself
        assert 200.0 < record["net"]["delay_ps"] < 2000.0
