# ----------------------------------------------------------------------
# test_cases.py  Reduction of the generated RC nets
# ----------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sorrel import claims, mna, netlist, pending
from sorrel import limits as limits_file
from sorrel import reduce as reducer
from sorrel.reduce import arnoldi

from networks import two_port

ROOT = Path(__file__).parent.parent
NETS = ROOT / "tests" / "cases" / "nets"


def network(name):
    return mna.partition(netlist.read(NETS / f"{name}.sp"), "0").networks[0]


@pytest.fixture(scope="module")
def tree_1000(limits):
    net = network("tree_1000")
    return net, reducer.reduce(net, limits)


@pytest.fixture(scope="module")
def htree(limits):
    net = network("htree_2000")
    return net, reducer.reduce(net, limits)


# ----------------------------------------------------------------------
# Orders and claims
# ----------------------------------------------------------------------

def test_level_two_drops_order_on_tree_1000(tree_1000, limits):
    net, reduced = tree_1000
    assert reduced.q2 < reduced.q1
    rows = claims.check(net, reduced, limits)["rows"]
    assert all(row["pass"] for row in rows.values()), rows


def test_htree_repeated_poles_survive(htree, limits):
    net, reduced = htree
    kept = np.sort(reduced.kept_lambda)
    pairs = np.isclose(kept[1:], kept[:-1], rtol=1e-9, atol=0.0)
    assert pairs.any(), "no repeated pole kept"
    figure, _ = claims.survival(reduced.kept_lambda, reduced.C_ii, reduced.G_ii)
    assert figure <= limits["eigenvalue_survival"]


def test_kept_poles_of_the_htree_are_poles_of_the_full_network(htree):
    """Each kept pole against the nearest pole of the full network. Its
    miss is listed, so the test holds the list to the figure both ways."""
    net, reduced = htree
    G, C = net.node_matrices()
    p = net.p
    errors = claims.pole_errors(reduced.kept_lambda, C[p:, p:], G[p:, p:])
    worst = max(errors)
    bound = limits_file.section("poles", ("kept_pole",))["kept_pole"]
    misses = {"htree_2000:kept-poles": f"{worst:.2e}"} if worst > bound else {}
    unlisted, stale = pending.judge("test", misses, pending.load(ROOT / "signoff" / "pending"),
                                    scope=["htree_2000"])
    assert not unlisted, f"kept pole {worst:.2e} from the full network, not listed"
    assert not stale, "kept poles now match the full network; remove the row"


# ----------------------------------------------------------------------
# Deflation
# ----------------------------------------------------------------------

def test_dependent_column_of_a_block_is_deflated():
    basis = np.eye(5)[:, :2]
    block = np.array([[1.0, 0.0], [0.0, 0.0], [0.0, 1.0], [0.0, 2.0], [0.0, 0.0]])
    block = np.hstack([block, block[:, :1] * 3.0 + basis[:, 1:2]])
    assert arnoldi.orthonormalise(block, basis).shape[1] == 1


def test_exhausted_krylov_space_stops_level_one(limits):
    """The two-port network has one internal node, so the Krylov space of
    its MNA is exhausted after a few blocks, which deflate to nothing."""
    strict = dict(limits, level_one_admittance=0.0)
    one = arnoldi.level_one(*reducer.prepare(two_port()), strict)
    assert one.q1 == 1
    assert one.k < limits["k_max"]


# ----------------------------------------------------------------------
# Least-dominant fault
# ----------------------------------------------------------------------

PROBE = """
import json, sys
from sorrel import claims, mna, netlist, reduce
net = mna.partition(netlist.read(sys.argv[1]), "0").networks[0]
model = reduce.reduce(net, claims.load_limits())
print(json.dumps({"m": model.m, "lambda": sorted(model.kept_lambda.tolist()), "file": reduce.__file__}))
"""


def test_least_dominant_patch_changes_the_model(tmp_path, limits):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "sorrel", copy / "sorrel")
    shutil.copytree(ROOT / "spec", copy / "spec")
    patch = ROOT / "tests" / "faults" / "least_dominant.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, "-c", PROBE, str(NETS / "tree_300.sp")],
                            cwd=copy, check=True, capture_output=True, text=True)
    patched = json.loads(result.stdout)
    assert patched["file"].startswith(str(copy))

    clean = reducer.reduce(network("tree_300"), limits)
    assert (patched["m"], patched["lambda"]) != (clean.m, sorted(clean.kept_lambda.tolist()))
    assert patched["m"] > clean.m
