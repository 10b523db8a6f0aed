# ----------------------------------------------------------------------
# arnoldi.py  Level one: block Arnoldi and congruence
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
import scipy.sparse.linalg as spla
from scipy.linalg import LinAlgError, eigh, qr

from ..mna import mna_form

DEFLATION = 1e-12


class ReductionError(RuntimeError):
    pass


@dataclass
class LevelOne:
    G: np.ndarray       # nodal, ports first, then the q1 internal coordinates
    C: np.ndarray
    k: int
    q1: int
    error: float
    met: bool
    basis: np.ndarray = None    # internal nodes by the q1 coordinates
    faults: list = field(default_factory=list)


# ----------------------------------------------------------------------
# Bases
# ----------------------------------------------------------------------

def orthonormalise(block, basis):
    """New orthonormal columns of block against basis: classical block
    Gram-Schmidt twice, then a column-pivoted QR. A column that falls
    below DEFLATION of its norm before orthogonalisation is deflated."""
    norms = np.linalg.norm(block, axis=0)
    for _ in range(2):
        if basis.shape[1]:
            block = block - basis @ (basis.T @ block)
    if block.shape[1] == 0:
        return block
    Q, R, order = qr(block, mode="economic", pivoting=True)
    keep = 0
    for i in range(min(R.shape)):
        if abs(R[i, i]) > DEFLATION * norms[order[i]]:
            keep += 1
        else:
            break
    return Q[:, :keep]


def orth_columns(matrix):
    """Orthonormal basis of the column span by a column-pivoted QR,
    dropping columns below DEFLATION of the first."""
    if matrix.shape[1] == 0:
        return matrix
    Q, R, _ = qr(matrix, mode="economic", pivoting=True)
    diagonal = np.abs(np.diag(R))
    if diagonal.size == 0 or diagonal[0] == 0.0:
        return Q[:, :0]
    return Q[:, :int(np.sum(diagonal > DEFLATION * diagonal[0]))]


def congruence(G, C, p, V):
    """Nodal model projected with diag(I, V): port rows stay coordinates."""
    size = G.shape[0]
    S = np.zeros((size, p + V.shape[1]))
    S[:p, :p] = np.eye(p)
    S[p:, p:] = V
    return S.T @ (G @ S), S.T @ (C @ S)


# ----------------------------------------------------------------------
# Admittance
# ----------------------------------------------------------------------

def modal_admittance(G, C, p, s_values, where=""):
    """Y(s) of a dense symmetric nodal model, summed over the eigenvectors
    of its internal pencil."""
    result = G[:p, :p][None] + s_values[:, None, None] * C[:p, :p][None]
    result = result.astype(complex)
    if G.shape[0] == p:
        return result
    try:
        lam, U = eigh(C[p:, p:], G[p:, p:])
    except LinAlgError as error:
        raise ReductionError(f"{where}: eigh of the internal pencil failed: {error}")
    T = (G[:p, p:] @ U)[None] + s_values[:, None, None] * (C[:p, p:] @ U)[None]
    weight = 1.0 / (1.0 + s_values[:, None] * lam[None])
    return result - np.einsum("fpq,fq,frq->fpr", T, weight, T)


def reference_scale(norm, conductance, dc_zero):
    """A reference below dc_zero of the port conductance is zero by
    topology (an open port at DC) and holds roundoff only, so it is
    measured against the port conductance instead."""
    return norm if norm >= dc_zero * conductance else conductance


def relative_error(model, full, conductance, dc_zero):
    """Worst ||model - full||_F / ||full||_F over the points."""
    worst = 0.0
    for estimate, reference in zip(model, full):
        scale = reference_scale(np.linalg.norm(reference), conductance, dc_zero)
        difference = np.linalg.norm(estimate - reference)
        if scale == 0.0:
            error = 0.0 if difference == 0.0 else np.inf
        else:
            error = difference / scale
        worst = max(worst, error)
    return worst


# ----------------------------------------------------------------------
# Level one
# ----------------------------------------------------------------------

def level_one(G, C, p, s_values, full, conductance, limits, where=""):
    """Grow the block Krylov space of A = G^-1 C, R = G^-1 B from k = 2
    blocks until the admittance meets the level-one bound or k reaches
    its cap."""
    n_internal = G.shape[0] - p
    bound = limits["level_one_admittance"]
    k_max = int(limits["k_max"])
    G_mna, C_mna, B = mna_form(G, C, p)
    try:
        lu = spla.splu(G_mna.tocsc())
    except RuntimeError as error:
        raise ReductionError(f"{where}: G is singular ({error})")

    basis = np.zeros((G_mna.shape[0], 0))
    last = None
    k = 0
    while True:
        block = lu.solve(B.toarray() if last is None else C_mna @ last)
        if not np.all(np.isfinite(block)):
            raise ReductionError(f"{where}: G is singular (solve gave non-finite values)")
        new = orthonormalise(block, basis)
        k += 1
        exhausted = new.shape[1] == 0
        if not exhausted:
            basis = np.hstack([basis, new])
            last = new
        if k < 2 and not exhausted:
            continue

        V = orth_columns(basis[p:p + n_internal])
        G_one, C_one = congruence(G, C, p, V)
        error = relative_error(modal_admittance(G_one, C_one, p, s_values, where), full,
                               conductance, limits["dc_zero"])

        # An exhausted or full-order basis is exact, so more blocks add nothing.
        if error <= bound or exhausted or V.shape[1] == n_internal or k >= k_max:
            break

    return LevelOne(G_one, C_one, k, V.shape[1], error, error <= bound, V)
