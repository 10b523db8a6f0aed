# ----------------------------------------------------------------------
# test_transient_bench.py  Macromodel deck of the transient benchmark
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np

from networks import ladder
from sorrel import claims, playback, reduce, transient, waveform

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "test_transient_bench"
VDD = 1.8

spec = importlib.util.spec_from_file_location("transient_bench", ROOT / "scripts" / "transient_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_played_back_macromodel_agrees_with_the_own_reduced_run():
    # second simulation of the reduced model: ngspice on its subcircuit
    network = ladder(30, ohms=100.0, farads=1e-15)
    reduced = reduce.reduce(network, claims.load_limits())
    net = waveform.Net("hand", network, "P0", Path("unused.npz"))
    deck, vectors, elements = bench.macromodel_deck(net, reduced, VDD, 60.0)
    assert elements > 0
    found = playback.simulate(deck, RUNS, "macromodel", "macromodel of a ladder",
                              ["time"] + list(vectors.values()))
    played = {port: np.real(found[vector.lower()]) for port, vector in vectors.items()}
    time_ps = np.real(found["time"]) * 1e12
    own = transient.run(transient.reduced_model(reduced, network.internal),
                        [transient.Ramp("P0", 0.0, 20.0, 0.0, VDD)], 60.1, 0.1)
    volts, port, _ = waveform.worst_port(time_ps, played, own)
    assert volts < 1e-3
    far = np.interp(40.0, time_ps, played["P1"])
    assert 0.5 < far < VDD
