# ----------------------------------------------------------------------
# __init__.py  Two-level passive reduction of RC networks
# ----------------------------------------------------------------------

import zipfile
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
import scipy.sparse.linalg as spla

from . import arnoldi, dominant
from .arnoldi import ReductionError

OMEGA_MAX   = dominant.OMEGA_MAX
GRID_LOW    = 1e-6      # rad/ps
GRID_POINTS = 200


def frequency_grid():
    """200 log-spaced points from 1e-6 to 2 rad/ps, and 0."""
    return np.concatenate([[0.0], np.logspace(np.log10(GRID_LOW), np.log10(OMEGA_MAX), GRID_POINTS)])


@dataclass
class Reduced:
    name: str
    ports: list
    datum: str
    n: int                      # ports and internal nodes
    n_internal: int
    q1: int
    q2: int
    k: int
    m: int
    poles: np.ndarray           # kept poles, rad/ps
    kept_lambda: np.ndarray     # kept eigenvalues of the level-one pencil, ps
    dominance: np.ndarray       # of the kept poles, in rank order
    G_pp: np.ndarray
    C_pp: np.ndarray
    G_pi: np.ndarray
    C_pi: np.ndarray
    G_ip: np.ndarray
    C_ip: np.ndarray
    G_ii: np.ndarray
    C_ii: np.ndarray
    level_one_G: np.ndarray     # nodal, ports first
    level_one_C: np.ndarray
    level_one_error: float
    final_error: float
    basis: np.ndarray           # internal nodes by the q2 coordinates: v_I = basis z
    faults: list = field(default_factory=list)

    @property
    def p(self):
        return len(self.ports)

    def node_matrices(self):
        G = np.block([[self.G_pp, self.G_pi], [self.G_ip, self.G_ii]])
        C = np.block([[self.C_pp, self.C_pi], [self.C_ip, self.C_ii]])
        return G, C


# ----------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------

def prepare(network):
    """Nodal G and C, port count, grid, full admittance on the grid and
    port conductance: what both levels compare against."""
    G, C = network.node_matrices()
    p = network.p
    s_values = 1j * frequency_grid()
    full = node_admittance(G, C, p, s_values, network.name)
    return G, C, p, s_values, full, np.linalg.norm(G[:p, :p].toarray())


def reduce(network, limits):
    """Level one (block Arnoldi) then level two (dominant eigenvectors)."""
    G, C, p, s_values, full, conductance = prepare(network)

    one = arnoldi.level_one(G, C, p, s_values, full, conductance, limits, network.name)
    two = dominant.level_two(one.G, one.C, p, s_values, full, conductance, limits, network.name)
    q2 = two.G.shape[0] - p
    return Reduced(
        name=network.name, ports=list(network.ports), datum=network.datum,
        n=network.n, n_internal=len(network.internal),
        q1=one.q1, q2=q2, k=one.k, m=two.m,
        poles=-1.0 / two.kept_lambda, kept_lambda=two.kept_lambda,
        dominance=two.dominance,
        G_pp=two.G[:p, :p], C_pp=two.C[:p, :p],
        G_pi=two.G[:p, p:], C_pi=two.C[:p, p:],
        G_ip=two.G[p:, :p], C_ip=two.C[p:, :p],
        G_ii=two.G[p:, p:], C_ii=two.C[p:, p:],
        level_one_G=one.G, level_one_C=one.C,
        level_one_error=one.error, final_error=two.error,
        basis=one.basis @ two.basis,
        faults=one.faults + two.faults)


def node_admittance(G, C, p, s_values, where=""):
    """Y(s) of a sparse nodal network with the first p nodes as ports,
    by the Schur complement of the internal block at each s."""
    G = G.tocsr()
    C = C.tocsr()
    G_pp, C_pp = G[:p, :p].toarray(), C[:p, :p].toarray()
    G_pi, C_pi = G[:p, p:], C[:p, p:]
    G_ip, C_ip = G[p:, :p], C[p:, :p]
    G_ii, C_ii = G[p:, p:], C[p:, p:]
    result = np.empty((len(s_values), p, p), dtype=complex)
    for number, s in enumerate(s_values):
        Y = G_pp + s * C_pp
        if G_ii.shape[0]:
            try:
                lu = spla.splu((G_ii + s * C_ii).astype(complex).tocsc())
            except RuntimeError as error:
                raise ReductionError(f"{where}: internal block singular at s = {s}: {error}")
            coupling = (G_ip + s * C_ip).toarray().astype(complex)
            Y = Y - (G_pi + s * C_pi) @ lu.solve(coupling)
        result[number] = Y
    return result


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def model_path(folder, cell, network_name):
    """File of one network's model: FOLDER/CELL/NAME.npz."""
    return Path(folder) / cell / f"{network_name.replace('/', '_')}.npz"


TEXT = ("name", "datum")
LISTS = ("ports", "faults")


def save(reduced, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {}
    for item in fields(reduced):
        value = getattr(reduced, item.name)
        if item.name in LISTS:
            arrays[item.name] = np.array(value, dtype=str)
        else:
            arrays[item.name] = np.asarray(value)
    partial = path.with_name(path.name + ".part")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    partial.replace(path)
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReductionError(f"reduced model not found: {path}")
    try:
        with np.load(path, allow_pickle=False) as data:
            values = {}
            for item in fields(Reduced):
                if item.name not in data:
                    raise ReductionError(f"{path}: field '{item.name}' missing")
                array = data[item.name]
                if item.name in TEXT:
                    values[item.name] = str(array)
                elif item.name in LISTS:
                    values[item.name] = [str(entry) for entry in array]
                elif item.type in ("int", int):
                    values[item.name] = int(array)
                elif item.type in ("float", float):
                    values[item.name] = float(array)
                else:
                    values[item.name] = np.array(array, dtype=float)
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise ReductionError(f"{path}: cannot read the reduced model: {error}")
    reduced = Reduced(**values)
    _check_shapes(reduced, path)
    return reduced


def _check_shapes(reduced, path):
    p, q2, q1 = reduced.p, reduced.q2, reduced.q1
    expected = {
        "G_pp": (p, p), "C_pp": (p, p), "G_pi": (p, q2), "C_pi": (p, q2),
        "G_ip": (q2, p), "C_ip": (q2, p), "G_ii": (q2, q2), "C_ii": (q2, q2),
        "level_one_G": (p + q1, p + q1), "level_one_C": (p + q1, p + q1),
        "poles": (reduced.m,), "kept_lambda": (reduced.m,),
        "basis": (reduced.n_internal, q2),
    }
    for name, shape in expected.items():
        if getattr(reduced, name).shape != shape:
            raise ReductionError(f"{path}: {name} is {getattr(reduced, name).shape}, expected {shape}")
