# ----------------------------------------------------------------------
# dominant.py  Level two: projection on dominant eigenvectors
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import LinAlgError, eigh, solve

from .arnoldi import ReductionError, congruence, modal_admittance, orth_columns, relative_error

OMEGA_MAX = 2.0         # rad/ps

# An eigenvalue lam = -1/p within this share of the largest |lam| is a
# pole at infinity, which a node with no capacitance gives, and its sign
# is rounding noise.
INFINITE  = 1e-12


@dataclass
class LevelTwo:
    G: np.ndarray       # nodal, ports first, then the q2 internal coordinates
    C: np.ndarray
    m: int
    kept_lambda: np.ndarray
    dominance: np.ndarray
    error: float
    met: bool
    faults: list = field(default_factory=list)
    basis: np.ndarray = None    # level-one coordinates by the q2 final ones


# ----------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------

def dominance(lam, U, G_pi, C_pi):
    """||R_i|| w / (|p_i| |jw - p_i|) with w = OMEGA_MAX, for lam > 0.
    R_i = -Y_PI(p_i) u_i u_i^T Y_IP(p_i) / lam_i is of rank one."""
    poles = -1.0 / lam
    W = G_pi @ U + poles[None, :] * (C_pi @ U)
    residue = np.sum(W * W, axis=0) / np.abs(lam)
    return residue * OMEGA_MAX / (np.abs(poles) * np.abs(1j * OMEGA_MAX - poles))


def rank(values):
    """Indices of values, largest first; ties keep their order."""
    return np.argsort(-values, kind="stable")


def unit_columns(matrix):
    norms = np.linalg.norm(matrix, axis=0)
    return matrix / np.where(norms > 0.0, norms, 1.0)


# ----------------------------------------------------------------------
# Level two
# ----------------------------------------------------------------------

def level_two(G, C, p, s_values, full, conductance, limits, where=""):
    """Keep the static modes and the m most dominant eigenvectors, with m
    the least count that meets the admittance bound."""
    bound = limits["admittance"]
    G_ii, C_ii = G[p:, p:], C[p:, p:]
    try:
        lam, U = eigh(C_ii, G_ii)
    except LinAlgError as error:
        raise ReductionError(f"{where}: eigh of the level-one pencil failed: {error}")

    cut = INFINITE * (np.max(np.abs(lam)) if lam.size else 0.0)
    faults = [f"level-one pole at {-1.0 / value:.6g} rad/ps is unstable"
              for value in lam if value < -cut]
    stable = np.flatnonzero(lam > cut)
    strength = dominance(lam[stable], U[:, stable], G[:p, p:], C[:p, p:])
    order = rank(strength)
    ranked = stable[order]

    try:
        static = -solve(G_ii, G[p:, :p], assume_a="pos")
    except LinAlgError as error:
        raise ReductionError(f"{where}: level-one G_II is not positive definite: {error}")

    for m in range(len(ranked) + 1):
        Q = orth_columns(unit_columns(np.hstack([static, U[:, ranked[:m]]])))
        G_two, C_two = congruence(G, C, p, Q)
        error = relative_error(modal_admittance(G_two, C_two, p, s_values, where), full,
                               conductance, limits["dc_zero"])
        if error <= bound:
            break

    return LevelTwo(G_two, C_two, m, lam[ranked[:m]], strength[order][:m],
                    error, error <= bound, faults, Q)
