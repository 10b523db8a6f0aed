# ----------------------------------------------------------------------
# test_transient.py  Own solver and its check against ngspice
# ----------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sp

from networks import ladder, single_rc
from test_claims import cell_dir, pending_list
from sorrel import claims, playback, reduce, transient, waveform
from sorrel.netlist import Element
from sorrel.transient import Load, Model, Ramp

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "test_transient"
VDD = 1.8
SLOPE = VDD / 20.0      # V/ps of the 20 ps ramp


def ramp_response(time, tau, rise=20.0, vdd=VDD):
    """Voltage on C of one RC (time constant TAU) driven by a ramp from 0
    to VDD in RISE, worked by hand: a (t - tau (1 - exp(-t/tau))) on the
    ramp, then an exponential approach to VDD."""
    slope = vdd / rise
    time = np.asarray(time, dtype=float)
    on_ramp = slope * (time - tau * (1.0 - np.exp(-time / tau)))
    at_end = slope * (rise - tau * (1.0 - np.exp(-rise / tau)))
    after = vdd - (vdd - at_end) * np.exp(-(time - rise) / tau)
    return np.where(time <= rise, on_ramp, after)


def two_port_wire(ohms):
    """A resistor of OHMS between ports P0 and P1 and nothing else."""
    g = 1.0 / (ohms * 1e-3)
    G = sp.csc_matrix([[g, -g], [-g, g]])
    return Model("wire", ["P0", "P1"], G, sp.csc_matrix((2, 2)))


# ----------------------------------------------------------------------
# One RC by hand
# ----------------------------------------------------------------------

def test_hand_value_of_the_ramp_response():
    # tau 6 ps at 20 ps: 0.09 (20 - 6 (1 - exp(-10/3))) = 1.2793 V
    assert float(ramp_response(20.0, 6.0)) == pytest.approx(1.2793, abs=1e-4)


@pytest.mark.parametrize("method, step, tolerance", [
    ("backward-euler", 0.01, 2e-4),
    ("trapezoidal", 0.1, 1e-5),
])
def test_single_rc_matches_the_hand_response(method, step, tolerance):
    waves = transient.run(transient.full_model(single_rc()), [Ramp("P")], 60.0, step, method,
                          nodes=["N"])
    exact = ramp_response(waves.time, 6.0)
    assert np.max(np.abs(waves.voltages["N"] - exact)) < tolerance
    assert np.interp(20.0, waves.time, waves.voltages["N"]) == pytest.approx(1.2793, abs=3e-4)
    assert np.allclose(waves.voltages["P"], Ramp("P").value(waves.time))


@pytest.mark.parametrize("method, order", [("backward-euler", 1), ("trapezoidal", 2)])
def test_error_falls_with_the_order_of_the_method(method, order):
    model = transient.full_model(single_rc())
    errors = []
    for step in (0.4, 0.2, 0.1):
        waves = transient.run(model, [Ramp("P")], 60.0, step, method, nodes=["N"])
        errors.append(np.max(np.abs(waves.voltages["N"] - ramp_response(waves.time, 6.0))))
    for coarse, fine in zip(errors, errors[1:]):
        assert coarse / fine == pytest.approx(2.0 ** order, rel=0.1)


def test_ramp_behind_resistance_adds_to_the_time_constant():
    # 1 kOhm in front of 2 kOhm and 3 fF: tau 9 ps
    source = Ramp("P", resistance=1.0)
    waves = transient.run(transient.full_model(single_rc()), [source], 80.0, 0.05,
                          "trapezoidal", nodes=["N"])
    assert np.max(np.abs(waves.voltages["N"] - ramp_response(waves.time, 9.0))) < 1e-4


def test_load_capacitor_at_a_port():
    # 2 kOhm wire into 4 fF at the far port: tau 8 ps
    waves = transient.run(two_port_wire(2000.0), [Ramp("P0"), Load("P1", 4.0)], 80.0, 0.05,
                          "trapezoidal")
    assert np.max(np.abs(waves.voltages["P1"] - ramp_response(waves.time, 8.0))) < 1e-4


def test_ramp_values_off_its_corners():
    source = Ramp("P", start=5.0, rise=20.0, low=VDD, high=0.0)
    assert np.allclose(source.value([0.0, 5.0, 10.0, 25.0, 40.0]), [VDD, VDD, 0.75 * VDD, 0.0, 0.0])


def test_falling_ramp_from_the_dc_state():
    source = Ramp("P", start=5.0, rise=20.0, low=VDD, high=0.0)
    model = transient.full_model(single_rc())
    waves = transient.run(model, [source], 80.0, 0.05, "trapezoidal", nodes=["N"], start="dc")
    shifted = np.clip(waves.time - 5.0, 0.0, None)
    assert np.max(np.abs(waves.voltages["N"] - (VDD - ramp_response(shifted, 6.0)))) < 1e-4
    with pytest.raises(transient.TransientError, match="unknown start"):
        transient.run(model, [source], 10.0, 0.1, start="hot")


def test_dc_start_of_a_node_held_by_capacitance_alone_fails():
    floating = Model("float", ["P0", "P1"], sp.csc_matrix((2, 2)), sp.csc_matrix([[1.0, -1.0], [-1.0, 2.0]]))
    with pytest.raises(transient.TransientError, match="float: no DC solution"):
        transient.run(floating, [Ramp("P0")], 10.0, 0.1, start="dc")


def test_slowest_time_constant_of_one_rc():
    assert transient.slowest_time_constant(transient.full_model(single_rc()),
                                           [Ramp("P")]) == pytest.approx(6.0)
    assert waveform.stop_time(6.0) == pytest.approx(20.0 + 42.0)
    assert waveform.stop_time(0.1) == pytest.approx(20.0 + waveform.TAIL_MIN)


# ----------------------------------------------------------------------
# Reduced models and recovered nodes
# ----------------------------------------------------------------------

def test_reduced_run_recovers_internal_nodes_through_the_basis():
    network = ladder(60, ohms=50.0, farads=1e-15, far_port=False)
    limits = claims.load_limits()
    reduced = reduce.reduce(network, limits)
    assert reduced.q2 < len(network.internal)
    middle = network.internal[len(network.internal) // 2]
    far = network.internal[-1]
    full = transient.run(transient.full_model(network), [Ramp("P0")], 800.0, 0.1,
                         nodes=[middle, far])
    small = transient.run(transient.reduced_model(reduced, network.internal), [Ramp("P0")],
                          800.0, 0.1, nodes=[middle, far])
    for node in (middle, far):
        assert np.max(np.abs(small.voltages[node] - full.voltages[node])) < 1e-3
        assert small.voltages[node][-1] == pytest.approx(VDD, abs=2e-3)


def test_reduced_model_with_a_basis_of_the_wrong_shape_fails():
    network = ladder(10)
    reduced = reduce.reduce(network, claims.load_limits())
    with pytest.raises(transient.TransientError, match="basis"):
        transient.reduced_model(reduced, network.internal[:-1])


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_bad_terminations_fail_naming_the_port():
    model = transient.full_model(single_rc())
    with pytest.raises(transient.TransientError, match="Q is not a port"):
        transient.close(model, [Ramp("Q")])
    with pytest.raises(transient.TransientError, match="driven twice"):
        transient.close(model, [Ramp("P"), Ramp("P", resistance=1.0)])
    with pytest.raises(transient.TransientError, match="load at P is not a number"):
        transient.close(model, [Load("P", float("nan"))])
    with pytest.raises(transient.TransientError, match="unknown termination"):
        transient.close(model, ["P"])
    with pytest.raises(transient.TransientError, match="unknown method"):
        transient.run(model, [Ramp("P")], 10.0, 0.1, "gear")
    with pytest.raises(transient.TransientError, match="not a node"):
        transient.run(model, [Ramp("P")], 10.0, 0.1, nodes=["X"])
    with pytest.raises(transient.TransientError, match="must be positive"):
        transient.run(model, [Ramp("P")], 10.0, 0.0)


# ----------------------------------------------------------------------
# The check
# ----------------------------------------------------------------------

def waves_of(values):
    time = np.linspace(0.0, 10.0, 11)
    return transient.Waveforms(time, {port: np.full(11, value) for port, value in values.items()},
                               "trapezoidal", 1.0)


@pytest.mark.parametrize("first, second", [(0.002, 0.005), (0.005, 0.002)])
def test_worst_port_picks_the_larger_difference_in_either_order(first, second):
    time = np.linspace(0.0, 10.0, 21)
    reference = {"A": np.zeros(21), "B": np.zeros(21)}
    volts, port, _ = waveform.worst_port(time, reference, waves_of({"A": first, "B": second}))
    assert volts == pytest.approx(max(first, second))
    assert port == ("A" if first > second else "B")


def test_bound_is_half_a_percent_of_vdd_and_a_case_just_past_it_fails():
    limits = waveform.load_limits()
    bound = waveform.bound_volts(limits, VDD)
    assert bound == pytest.approx(9e-3)
    time = np.linspace(0.0, 10.0, 21)
    reference = {"A": np.zeros(21)}
    net = None
    at = waveform.compare(net, time, reference, {("full", "trapezoidal"): (waves_of({"A": bound}), 0.0)}, bound)
    past = waveform.compare(net, time, reference,
                            {("full", "trapezoidal"): (waves_of({"A": bound * 1.0001}), 0.0)}, bound)
    assert at["full-trapezoidal"]["pass"]
    assert not past["full-trapezoidal"]["pass"]


def test_own_waveform_missing_a_port_fails():
    time = np.linspace(0.0, 10.0, 21)
    with pytest.raises(waveform.WaveformError, match="no waveform at B"):
        waveform.worst_port(time, {"B": np.zeros(21)}, waves_of({"A": 0.0}))


def test_garbled_waveform_file_fails(tmp_path):
    raw = tmp_path / "out.raw"
    raw.write_bytes(b"Title: junk\nNo. Variables: 2\n\x00\x13garbage")
    with pytest.raises(playback.PlaybackError, match="out.raw"):
        playback.read_raw(raw, "transient reference of junk", ["time"])
    with pytest.raises(playback.PlaybackError, match="wrote no"):
        playback.read_raw(tmp_path / "none.raw", "transient reference of junk")


def test_case_driver_takes_the_declared_driver_then_a_feed(tmp_path):
    network = single_rc()
    description = tmp_path / "rc.toml"
    description.write_text('[[port]]\nnode = "P"\nrole = "sink"\n')
    with pytest.raises(waveform.WaveformError, match="no port of network rc"):
        waveform.case_driver(description, network)
    description.write_text('[[port]]\nnode = "P"\nrole = "feed"\n')
    assert waveform.case_driver(description, network) == "P"
    description.write_text('[[port]\nnode = "P"\n')
    with pytest.raises(waveform.WaveformError, match="rc.toml"):
        waveform.case_driver(description, network)
    with pytest.raises(waveform.WaveformError, match="not found"):
        waveform.case_driver(tmp_path / "none.toml", network)


def test_reference_deck_of_a_cell_network_ties_its_datum_to_ground():
    network = single_rc()
    network.datum = "VNB"
    network.capacitors[0].nodes = ("N", "VNB")
    net = waveform.Net("cell", network, "P", Path("unused.npz"))
    deck, vectors = waveform.reference_deck("cell", [net], VDD, 60.0)
    assert ".subckt net1 P VNB" in deck
    assert "x1 n1_1 0 net1" in deck
    assert "v1 n1_1 0 pwl(0 0 20p 1.8)" in deck
    assert vectors == {("cell/rc", "P"): "v(n1_1)"}


def test_ngspice_agrees_with_the_own_solver_on_one_rc():
    # second simulation of the transient waveform: tau 6 ps
    network = ladder(1, ohms=2000.0, farads=3e-15)
    network.capacitors = [Element("C1", ("P1", "0"), 3e-15, 9)]
    network.internal = []
    net = waveform.Net("hand", network, "P0", Path("unused.npz"))
    time_ps, waves, _ = waveform.run_reference(("hand", [net], VDD, 60.0, str(RUNS)))
    reference = waves[("hand/line", "P1")]
    assert np.max(np.abs(reference - ramp_response(time_ps, 6.0))) < 1e-4
    own = transient.run(two_port_wire(2000.0), [Ramp("P0"), Load("P1", 3.0)], 60.1, 0.1)
    volts, port, _ = waveform.worst_port(time_ps, {"P1": reference}, own)
    assert volts < 1e-4


# ----------------------------------------------------------------------
# Whole check on a made-up cell
# ----------------------------------------------------------------------

def test_port_capacitors_to_the_datum_become_loads(tmp_path):
    folder = cell_dir(tmp_path)
    nets, failures = waveform.nets_of(["madeup_1"], extracted_dir=folder, reduced_dir=tmp_path)
    assert not failures
    by_name = {net.network.name: net for net in nets}
    # C3 (Y to VNB) is Y's load; C2 (A to Y) joins two ports and is left out
    assert [element.name for element in by_name["Y"].port_capacitors] == ["C3"]
    assert by_name["A"].port_capacitors == []
    assert waveform.loads(by_name["Y"]) == [Load("Y", pytest.approx(0.4))]
    assert by_name["Y"].driver == "Y"


def test_check_passes_flags_a_bad_model_and_judges_the_list(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    out = tmp_path / "build"
    empty = pending_list(tmp_path)
    assert claims.run_claims(["madeup_1"], folder, out, empty, jobs=1)
    common = dict(cells=["madeup_1"], jobs=1, out_dir=out, run_root=tmp_path / "runs",
                  extracted_dir=folder, reduced_dir=out / "reduced")
    assert waveform.run(pending_path=empty, **common)
    report = json.loads((out / "reports" / "transient.json").read_text())
    assert [record["network"] for record in report["networks"]] == ["A", "Y"]
    assert all(figure["pass"] for record in report["networks"] for figure in record["runs"].values())

    # a reduced model with a thousandth of its conductance
    path = out / "reduced" / "madeup_1" / "Y.npz"
    model = reduce.load(path)
    for name in ("G_pp", "G_pi", "G_ip", "G_ii"):
        setattr(model, name, getattr(model, name) * 1e-3)
    reduce.save(model, path)
    capsys.readouterr()
    assert not waveform.run(pending_path=empty, **common)
    printed = capsys.readouterr().out
    assert "FAIL transient:madeup_1/Y:reduced-trapezoidal" in printed
    assert "transient:madeup_1/Y:full-trapezoidal" not in printed

    rows = "".join(f"transient:madeup_1/Y:reduced-{method}   made-up model with a thousandth of its G\n"
                   for method in transient.METHODS)
    assert waveform.run(pending_path=pending_list(tmp_path, rows), **common)
    stale = rows + "transient:madeup_1/A:full-trapezoidal   a row under which nothing misses\n"
    assert not waveform.run(pending_path=pending_list(tmp_path, stale), **common)


def test_missing_reduced_model_cannot_run_though_listed(tmp_path, capsys):
    folder = cell_dir(tmp_path)
    common = dict(cells=["madeup_1"], jobs=1, out_dir=tmp_path / "build", run_root=tmp_path / "runs",
                  extracted_dir=folder, reduced_dir=tmp_path / "none")
    assert not waveform.run(pending_path=pending_list(tmp_path), **common)
    assert "FAIL transient:madeup_1/A:model: could not run: reduced model not found" in capsys.readouterr().out
    rows = "".join(f"transient:madeup_1/{network}:model   reduced model not made yet\n" for network in "AY")
    assert not waveform.run(pending_path=pending_list(tmp_path, rows), **common)
    report = json.loads((tmp_path / "build" / "reports" / "transient.json").read_text())
    assert set(report["errors"]) == {"madeup_1/A:model", "madeup_1/Y:model"} and report["misses"] == {}


# ----------------------------------------------------------------------
# Table and nets of a generated case
# ----------------------------------------------------------------------

def table_record(network, volts):
    runs = {f"{kind}-{method}": {"volts": volts, "pass": True}
            for kind in waveform.MODELS for method in transient.METHODS}
    return {"source": "line_5000", "network": network, "n": 5000, "p": 2, "stop_ps": 60.0,
            "runs": runs}


def test_worst_row_of_one_record_at_a_fifth_of_a_millivolt():
    text = waveform.table([table_record("line_5000", 0.2e-3)], 9e-3)
    assert text.splitlines()[-1].split() == ["worst"] + ["0.200", "mV"] * 4


@pytest.mark.parametrize("first, second", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_worst_row_takes_the_larger_record_in_either_order(first, second):
    text = waveform.table([table_record("a", first), table_record("b", second)], 9e-3)
    assert text.splitlines()[-1].split() == ["worst"] + ["0.500", "mV"] * 4


def test_generated_case_is_driven_at_its_declared_driver(tmp_path):
    nets, failures = waveform.nets_of(cases=["line_5000"], cases_dir=ROOT / "tests" / "cases" / "nets",
                                      reduced_dir=tmp_path)
    assert failures == {}
    assert [(net.item, net.driver) for net in nets] == [("line_5000/line_5000", "line_5000.t0")]
    # C1 and C5000 tie the two ends to the datum
    assert sorted(element.name for element in nets[0].port_capacitors) == ["C1", "C5000"]
    assert nets[0].model_path == tmp_path / "line_5000" / "line_5000.npz"
