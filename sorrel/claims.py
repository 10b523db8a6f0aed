# ----------------------------------------------------------------------
# claims.py  Claims and passivity checks of reduced networks
# ----------------------------------------------------------------------

import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import scipy.linalg as la
import scipy.sparse.linalg as spla
from scipy.optimize import linear_sum_assignment

from . import files, kit, mna, netlist, pending
from . import limits as limits_file
from . import reduce as reducer
from .reduce.dominant import INFINITE

LIMITS = limits_file.LIMITS
CASES_DIR = Path("tests/cases/nets")
DENSE_POLES = 500       # internal nodes; ARPACK at and above
EXTRA_MOMENTS = 2       # reported beyond the matched ones
SLOWEST       = 24      # slowest full-network poles kept for the pole map

LIMIT_KEYS = (
    "level_one_admittance", "k_max", "eigenvalue_survival", "block_moments",
    "dc_first_moment", "nonnegative_floor", "asymmetry", "positive_real_floor",
    "admittance", "dc_zero",
)


class ClaimsError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Rows of the table
# ----------------------------------------------------------------------

# key, heading, sense, limit. "max" passes at or below the limit, "min"
# at or above it, "negative" strictly below zero, "exact" at zero.
ROWS = (
    ("level-one-admittance", "L1 adm",   "max",      "level_one_admittance"),
    ("eigenvalue-survival",  "survival", "max",      "eigenvalue_survival"),
    ("dominance",            "dominance", "exact",   None),
    ("block-moments",        "moments",  "max",      "block_moments"),
    ("dc-first-moment",      "DC+M1",    "max",      "dc_first_moment"),
    ("stable-poles",         "max Re p", "negative", None),
    ("nonnegative-definite", "NND",      "min",      "nonnegative_floor"),
    ("c-symmetric",          "C asym",   "max",      "asymmetry"),
    ("positive-real",        "PR",       "min",      "positive_real_floor"),
    ("admittance",           "adm",      "max",      "admittance"),
)
SENSE = {key: sense for key, _, sense, _ in ROWS}
LIMIT_OF = {key: limit for key, _, _, limit in ROWS}


def load_limits(path=LIMITS):
    try:
        values = limits_file.section("claims", LIMIT_KEYS, path)
    except limits_file.LimitsError as error:
        raise ClaimsError(str(error)) from None
    values["k_max"] = int(values["k_max"])
    return values


def passes(key, figure, limits):
    sense = SENSE[key]
    if figure is None:
        return True
    if not np.isfinite(figure):
        return False
    if sense == "max":
        return figure <= limits[LIMIT_OF[key]]
    if sense == "min":
        return figure >= limits[LIMIT_OF[key]]
    if sense == "negative":
        return figure < 0.0
    return figure == 0


def worse(key, first, second):
    """The worse of two figures of one row; None is a row with nothing
    to judge."""
    if first is None:
        return second
    if second is None:
        return first
    if not np.isfinite(first) or not np.isfinite(second):
        return first if not np.isfinite(first) else second
    if SENSE[key] == "min":
        return min(first, second)
    return max(first, second)


def bound_text(key, limits):
    sense = SENSE[key]
    if sense == "max":
        return f"at most {limits[LIMIT_OF[key]]:g}"
    if sense == "min":
        return f"at least {limits[LIMIT_OF[key]]:g}"
    if sense == "negative":
        return "below 0"
    return "0"


# ----------------------------------------------------------------------
# Admittance and moments from MNA matrices
# ----------------------------------------------------------------------

def mna_admittance(G, C, B, s_values):
    """B^T (G + sC)^-1 B at each s, sparse or dense."""
    p = B.shape[1]
    result = np.empty((len(s_values), p, p), dtype=complex)
    sparse = hasattr(G, "tocsc")
    right = B.toarray() if sparse else B
    for number, s in enumerate(s_values):
        matrix = (G + s * C).astype(complex)
        if sparse:
            try:
                solution = spla.splu(matrix.tocsc()).solve(right.astype(complex))
            except RuntimeError as error:
                raise ClaimsError(f"G + sC singular at s = {s}: {error}")
        else:
            solution = la.solve(matrix, right)
        result[number] = right.T @ solution
    return result


def mna_moments(G, C, B, count):
    """Block moments M_j = B^T A^j R, A = G^-1 C, R = G^-1 B."""
    sparse = hasattr(G, "tocsc")
    right = B.toarray() if sparse else B
    if sparse:
        try:
            solve = spla.splu(G.tocsc()).solve
        except RuntimeError as error:
            raise ClaimsError(f"G singular: {error}")
    else:
        factor = la.lu_factor(G)
        solve = lambda rhs: la.lu_solve(factor, rhs)
    vector = solve(right)
    moments = []
    for _ in range(count):
        moments.append(right.T @ vector)
        vector = solve(C @ vector)
    return moments


def reference_scale(norm, conductance, dc_zero):
    """A reference below dc_zero of the port conductance is zero by
    topology and holds roundoff only, so it is measured against the port
    conductance instead."""
    return norm if norm >= dc_zero * conductance else conductance


def relative_errors(model, reference, conductance=0.0, dc_zero=0.0):
    """||model - reference||_F / ||reference||_F at each point."""
    errors = []
    for estimate, exact in zip(model, reference):
        scale = reference_scale(np.linalg.norm(exact), conductance, dc_zero)
        difference = np.linalg.norm(estimate - exact)
        if scale == 0.0:
            errors.append(0.0 if difference == 0.0 else np.inf)
        else:
            errors.append(difference / scale)
    return np.array(errors)


def worst_point(errors, points):
    """Largest error and the point where it falls."""
    index = int(np.argmax(errors))
    return float(errors[index]), float(points[index])


def nodal_mna(G_node, C_node, p):
    return mna.mna_form(np.asarray(G_node, dtype=float), np.asarray(C_node, dtype=float), p)


# ----------------------------------------------------------------------
# Eigenvalue survival and poles
# ----------------------------------------------------------------------

def pencil_eigenvalues(C_ii, G_ii):
    """Eigenvalues lam of C u = lam G u, general form, so an asymmetric
    model is judged as it is."""
    if C_ii.shape[0] == 0:
        return np.zeros(0, dtype=complex)
    return la.eig(C_ii, G_ii, right=False)


def match(wanted, found):
    """One-to-one matching of wanted eigenvalues among found ones, least
    total relative distance. Returns the relative error of each wanted."""
    wanted = np.asarray(wanted, dtype=complex)
    found = np.asarray(found, dtype=complex)
    if wanted.size == 0:
        return np.zeros(0)
    if found.size < wanted.size:
        return np.full(wanted.size, np.inf)
    cost = np.abs(wanted[:, None] - found[None, :]) / np.abs(wanted[:, None])
    cost = np.where(np.isfinite(cost), cost, 1e300)
    rows, cols = linear_sum_assignment(cost)
    errors = np.full(wanted.size, np.inf)
    errors[rows] = cost[rows, cols]
    return errors


def survival(kept_lambda, C_ii, G_ii):
    errors = match(kept_lambda, pencil_eigenvalues(C_ii, G_ii))
    if errors.size == 0:
        return None, "no pole kept"
    index = int(np.argmax(errors))
    return float(errors[index]), f"lambda {np.real(kept_lambda[index]):.6g} ps"


def largest_real_pole(lam):
    """Largest Re p of p = -1/lam over the finite poles; None without
    poles. An eigenvalue within INFINITE of the largest is a pole at
    infinity."""
    lam = np.asarray(lam, dtype=complex)
    bounded = np.abs(lam[np.isfinite(lam)])
    cut = INFINITE * (np.max(bounded) if bounded.size else 0.0)
    finite = lam[(np.abs(lam) > cut) & np.isfinite(lam)]
    infinite = lam[~np.isfinite(lam)]
    poles = list(-1.0 / finite) + [0.0] * infinite.size
    if not poles:
        return None
    return float(max(np.real(poles)))


def full_poles_near(C_ii, G_ii, targets, dense_limit=DENSE_POLES):
    """Eigenvalue of the full internal pencil nearest each target lambda,
    dense below dense_limit nodes, shift-invert ARPACK above."""
    targets = np.asarray(targets, dtype=float)
    size = C_ii.shape[0]
    if size < dense_limit:
        full = la.eigh(C_ii.toarray(), G_ii.toarray(), eigvals_only=True)
        return np.array([full[np.argmin(np.abs(full - target))] for target in targets])
    nearest = []
    start = np.ones(size)
    for target in targets:
        values = spla.eigsh(C_ii.tocsc(), k=1, M=G_ii.tocsc(), sigma=target,
                            which="LM", v0=start, return_eigenvectors=False)
        nearest.append(values[0])
    return np.array(nearest)


def pole_errors(final_lambda, C_ii, G_ii, dense_limit=DENSE_POLES):
    """Relative error of each final pole against the nearest full pole."""
    final_lambda = np.real(np.asarray(final_lambda, dtype=complex))
    final_lambda = final_lambda[final_lambda > 0]
    if final_lambda.size == 0:
        return []
    nearest = full_poles_near(C_ii, G_ii, final_lambda, dense_limit)
    final_poles = -1.0 / final_lambda
    full_poles = -1.0 / nearest
    return [float(abs(a - b) / abs(b)) for a, b in zip(final_poles, full_poles)]


# ----------------------------------------------------------------------
# Dominance, recomputed
# ----------------------------------------------------------------------

def sufficient_set(G_one, C_one, p, s_values, full, conductance, limits):
    """Smallest m whose model (static modes and the m most dominant poles of
    the level-one model) meets the admittance bound, and its eigenvalues.
    Worked in the modal coordinates of the level-one internal block, where
    that model's internal pencil is diagonal."""
    G_pi, C_pi = G_one[:p, p:], C_one[:p, p:]
    lam, U = la.eigh(C_one[p:, p:], G_one[p:, p:])
    modal_G = G_pi @ U
    modal_C = C_pi @ U
    static = -modal_G.T

    stable = np.flatnonzero(lam > 0)
    poles = -1.0 / lam[stable]
    at_pole = modal_G[:, stable] + poles[None, :] * modal_C[:, stable]
    norm = np.linalg.norm(at_pole, axis=0) ** 2 / lam[stable]
    strength = norm * reducer.OMEGA_MAX / (np.abs(poles) * np.hypot(reducer.OMEGA_MAX, poles))
    ranked = stable[np.argsort(-strength, kind="stable")]

    base = G_one[:p, :p][None] + s_values[:, None, None] * C_one[:p, :p][None]
    for m in range(len(ranked) + 1):
        kept = ranked[:m]
        rest = np.setdiff1d(np.arange(lam.size), kept)
        rest_basis = la.orth(_unit(static[rest]), rcond=reducer.arnoldi.DEFLATION)
        Y = base.astype(complex)
        if kept.size:
            T = modal_G[None, :, kept] + s_values[:, None, None] * modal_C[None, :, kept]
            Y = Y - np.einsum("fpq,fq,frq->fpr", T, 1.0 / (1.0 + s_values[:, None] * lam[kept][None]), T)
        if rest_basis.shape[1]:
            T = (modal_G[:, rest] @ rest_basis)[None] + s_values[:, None, None] * (modal_C[:, rest] @ rest_basis)[None]
            inner = rest_basis.T @ (lam[rest][:, None] * rest_basis)
            for number, s in enumerate(s_values):
                block = np.eye(rest_basis.shape[1]) + s * inner
                Y[number] -= T[number] @ np.linalg.solve(block, T[number].T)
        if np.max(relative_errors(Y, full, conductance, limits["dc_zero"])) <= limits["admittance"]:
            return m, lam[kept]
    return len(ranked), lam[ranked]


def _unit(matrix):
    norms = np.linalg.norm(matrix, axis=0)
    return matrix / np.where(norms > 0, norms, 1.0)


def dominance_row(kept_lambda, expected_lambda, tolerance):
    """Size of the difference between the kept set and the expected one,
    matched one to one within tolerance."""
    kept = np.asarray(kept_lambda, dtype=float)
    expected = np.asarray(expected_lambda, dtype=float)
    if kept.size == 0 or expected.size == 0:
        return kept.size + expected.size
    cost = np.abs(kept[:, None] - expected[None, :]) / np.abs(expected[None, :])
    rows, cols = linear_sum_assignment(cost)
    matched = int(np.sum(cost[rows, cols] <= tolerance))
    return (kept.size - matched) + (expected.size - matched)


# ----------------------------------------------------------------------
# Passivity
# ----------------------------------------------------------------------

def least_ratio(matrix):
    """Least eigenvalue of the symmetric part over the 2-norm of the matrix."""
    symmetric = (matrix + matrix.T) / 2.0
    scale = np.linalg.norm(matrix, 2)
    if scale == 0.0:
        return 0.0
    return float(np.linalg.eigvalsh(symmetric)[0] / scale)


def nonnegative(G, C):
    ratios = {"G": least_ratio(G), "C": least_ratio(C)}
    name = min(ratios, key=ratios.get)
    return ratios[name], f"least in {name}"


def asymmetry(C):
    scale = np.linalg.norm(C, 2)
    if scale == 0.0:
        return 0.0
    return float(np.linalg.norm(C - C.T, 2) / scale)


def positive_real(Y_values, omegas, conductance=0.0, dc_zero=0.0):
    """Least eigenvalue of Y + Y^H over ||Y||_2 at each point; the worst
    ratio and its frequency."""
    ratios = []
    for Y in Y_values:
        hermitian = Y + Y.conj().T
        scale = reference_scale(np.linalg.norm(Y, 2), conductance, dc_zero)
        least = np.linalg.eigvalsh(hermitian)[0]
        if scale > 0.0:
            ratios.append(least / scale)
        else:
            ratios.append(0.0 if least >= 0.0 else -np.inf)
    ratios = np.array(ratios)
    index = int(np.argmin(ratios))
    return float(ratios[index]), float(omegas[index])


# ----------------------------------------------------------------------
# One network
# ----------------------------------------------------------------------

def check(network, reduced, limits, dense_limit=DENSE_POLES):
    """Every row for one network, recomputed from the full network and
    the two models held in reduced."""
    p = network.p
    grid = reducer.frequency_grid()
    s_values = 1j * grid
    G_node, C_node = network.node_matrices()
    G, C, B = network.mna()
    conductance = np.linalg.norm(G_node[:p, :p].toarray())
    dc_zero = limits["dc_zero"]
    full = mna_admittance(G, C, B, s_values)
    rows = {}

    def row(key, figure, detail):
        rows[key] = {"figure": figure, "pass": bool(passes(key, figure, limits)),
                     "bound": bound_text(key, limits), "detail": detail}

    # level one
    G_one, C_one, B_one = nodal_mna(reduced.level_one_G, reduced.level_one_C, p)
    level_one_Y = mna_admittance(G_one, C_one, B_one, s_values)
    error, omega = worst_point(relative_errors(level_one_Y, full,
                                                      conductance, dc_zero), grid)
    row("level-one-admittance", error, f"k {reduced.k} (cap {limits['k_max']}), worst at {omega:.3g} rad/ps")

    count = reduced.k + EXTRA_MOMENTS
    exact = mna_moments(G, C, B, count)
    level_one = mna_moments(G_one, C_one, B_one, count)
    # Only M_0 is an admittance; the higher moments are judged plainly.
    scales = [conductance] + [0.0] * (count - 1)
    moment_one = [float(relative_errors([a], [b], g, dc_zero)[0]) for a, b, g in zip(level_one, exact, scales)]
    matched = moment_one[:reduced.k]
    j = int(np.argmax(matched))
    row("block-moments", matched[j], f"worst at j = {j} of 0 to {reduced.k - 1}")

    # final model
    G_final_node, C_final_node = reduced.node_matrices()
    G_final, C_final, B_final = nodal_mna(G_final_node, C_final_node, p)
    final_moments = mna_moments(G_final, C_final, B_final, 2 + EXTRA_MOMENTS)
    moment_final = [float(relative_errors([a], [b], g, dc_zero)[0])
                    for a, b, g in zip(final_moments, exact, scales)]
    j = int(np.argmax(moment_final[:2]))
    row("dc-first-moment", moment_final[j], "DC admittance" if j == 0 else "first moment")

    final_Y = mna_admittance(G_final, C_final, B_final, s_values)
    error, omega = worst_point(relative_errors(final_Y, full, conductance, dc_zero), grid)
    row("admittance", error, f"worst at {omega:.3g} rad/ps")

    # poles
    final_lambda = pencil_eigenvalues(reduced.C_ii, reduced.G_ii)
    figure, detail = survival(reduced.kept_lambda, reduced.C_ii, reduced.G_ii)
    row("eigenvalue-survival", figure, detail)

    one_lambda = pencil_eigenvalues(reduced.level_one_C[p:, p:], reduced.level_one_G[p:, p:])
    final_real = largest_real_pole(final_lambda)
    one_real = largest_real_pole(one_lambda)
    if one_real is not None and one_real >= 0.0 and (final_real is None or one_real >= final_real):
        row("stable-poles", one_real, "level-one model")
    else:
        row("stable-poles", final_real, "final model" if final_real is not None else "no pole")

    m, expected = sufficient_set(reduced.level_one_G, reduced.level_one_C, p, s_values,
                                 full, conductance, limits)
    difference = dominance_row(reduced.kept_lambda, expected, limits["eigenvalue_survival"])
    row("dominance", difference,
        f"kept {len(reduced.kept_lambda)}, smallest sufficient set has {m}")

    # passivity
    figure, detail = nonnegative(G_final, C_final)
    row("nonnegative-definite", figure, detail)
    row("c-symmetric", asymmetry(C_final), "")
    omegas = np.concatenate([grid, np.abs(reduced.poles)])
    Y_points = np.concatenate([final_Y, mna_admittance(G_final, C_final, B_final, 1j * np.abs(reduced.poles))])
    figure, omega = positive_real(Y_points, omegas, np.linalg.norm(reduced.G_pp, 2), dc_zero)
    row("positive-real", figure, f"least at {omega:.3g} rad/ps")

    errors = pole_errors(final_lambda, C_node[p:, p:], G_node[p:, p:], dense_limit)
    kept_errors = pole_errors(reduced.kept_lambda, C_node[p:, p:], G_node[p:, p:], dense_limit)
    entries = [(0, 0)] + ([(1, 0)] if p > 1 else [])
    return {
        "rows": rows,
        "level_one_moments": moment_one,
        "final_moments": moment_final,
        "pole_errors": errors,
        "kept_pole_errors": kept_errors,
        "level_one_poles": [float(-1.0 / value) for value in np.real(one_lambda) if value > 0],
        "full_slowest_poles": [float(-1.0 / value) for value in
                               slowest(C_node[p:, p:], G_node[p:, p:], SLOWEST, dense_limit)],
        "curves": {f"Y{i + 1}{j + 1}": {"full": np.abs(full[:, i, j]),
                                        "level_one": np.abs(level_one_Y[:, i, j]),
                                        "final": np.abs(final_Y[:, i, j])}
                   for i, j in entries},
    }


def slowest(C_ii, G_ii, count, dense_limit=DENSE_POLES):
    """The COUNT largest eigenvalues of the full internal pencil, that is
    its slowest poles, dense below dense_limit nodes and by ARPACK above."""
    size = C_ii.shape[0]
    if size < dense_limit:
        values = la.eigh(C_ii.toarray(), G_ii.toarray(), eigvals_only=True)
    else:
        values = spla.eigsh(C_ii.tocsc(), k=min(count, size - 1), M=G_ii.tocsc(), which="LA",
                            v0=np.ones(size), return_eigenvectors=False)
    values = np.sort(values[values > 0])[::-1]
    return values[:count]


def prima_order(network, limits):
    """Internal order that level one alone needs to meet the final
    admittance bound, and whether it met it within the block cap."""
    alone = dict(limits, level_one_admittance=limits["admittance"])
    one = reducer.arnoldi.level_one(*reducer.prepare(network), alone, network.name)
    return one.q1, one.met


def _check_one(cell, network, limits, out_dir, kind="cell"):
    started = time.perf_counter()
    record = {"cell": cell, "kind": kind, "network": network.name, "nets": list(network.nets),
              "n": network.n, "p": network.p,
              "n_internal": len(network.internal), "q1": None, "q2": None,
              "k": None, "m": None, "reason": None}

    # Any failure becomes a miss of this network with its message, so
    # that one bad network cannot stop the run or pass unseen.
    try:
        reduced = reducer.reduce(network, limits)
    except Exception as error:
        record["reason"] = f"reduction failed: {type(error).__name__}: {error}"
        record["seconds"] = time.perf_counter() - started
        return record
    record.update(q1=reduced.q1, q2=reduced.q2, k=reduced.k, m=reduced.m,
                  poles=[float(pole) for pole in reduced.poles],
                  faults=list(reduced.faults))
    try:
        reducer.save(reduced, reducer.model_path(Path(out_dir) / "reduced", cell, network.name))
        record.update(check(network, reduced, limits))
        record["prima_order"], record["prima_met"] = prima_order(network, limits)
    except Exception as error:
        record["reason"] = f"check failed: {type(error).__name__}: {error}"
    record["seconds"] = time.perf_counter() - started
    return record


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def errors_of(record):
    """item -> reason of a network whose reduction or check could not
    run (an exception); empty for a network that was checked."""
    if not record.get("reason"):
        return {}
    key = "reduce" if record["reason"].startswith("reduction") else "check"
    return {f"{record['cell']}/{record['network']}:{key}": record["reason"]}


def misses_of(record):
    """item -> measured error text for every row a record misses. A
    network that could not be checked has none (see errors_of)."""
    item = f"{record['cell']}/{record['network']}"
    if record.get("reason"):
        return {}
    found = {}
    for key, _, _, _ in ROWS:
        result = record["rows"][key]
        if not result["pass"]:
            found[f"{item}:{key}"] = f"{figure_text(result['figure'])} ({result['bound']}; {result['detail']})"
    return found


def figure_text(value):
    if value is None:
        return "-"
    if isinstance(value, int):
        return str(value)
    return f"{value:.2e}"


def text_table(headings, lines):
    widths = [max(len(row[i]) for row in [headings] + lines) for i in range(len(headings))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [headings] + lines) + "\n"


def summary_table(records):
    """Text table of every network with the figure of each row."""
    headings = ["cell", "network", "n", "p", "q1", "q2"] + [heading for _, heading, _, _ in ROWS] + ["verdict"]
    lines = []
    for record in records:
        line = [record["cell"], record["network"], str(record["n"]), str(record["p"]),
                figure_text(record["q1"]), figure_text(record["q2"])]
        if record.get("reason"):
            line += ["-"] * len(ROWS) + ["miss: " + record["reason"]]
        else:
            line += [figure_text(record["rows"][key]["figure"]) for key, _, _, _ in ROWS]
            line += ["pass" if not misses_of(record) else "miss"]
        lines.append(line)
    worst = worst_by_row(records)
    lines.append(["worst", "", "", "", "", ""] + [figure_text(worst[key]) for key, _, _, _ in ROWS] + [""])
    return text_table(headings, lines)


def worst_by_row(records):
    """Worst figure of each row over the records that were checked."""
    worst = {key: None for key, _, _, _ in ROWS}
    for record in records:
        if record.get("reason"):
            continue
        for key in worst:
            worst[key] = worse(key, worst[key], record["rows"][key]["figure"])
    return worst


def cell_table(summaries):
    """Networks reduced, kept and missed, and the worst of each row, by cell."""
    headings = ["cell", "networks", "reduced", "order dropped", "kept networks", "kept elements", "missed"]
    lines = []
    for summary in summaries:
        if "error" in summary:
            lines.append([summary["cell"], "-", "-", "-", "-", "-", "netlist: " + summary["error"]])
            continue
        counts = summary["counts"]
        kept_networks = ", ".join(f"{count} {reason}" for reason, count in counts["kept networks"].items()) or "none"
        kept = ", ".join(f"{count} {reason}" for reason, count in counts["kept"].items()) or "none"
        missed = "; ".join(f"{network}: {', '.join(row.split(':')[-1] for row in rows)}"
                           for network, rows in summary["missed"].items()) or "none"
        lines.append([summary["cell"], str(counts["networks"]), str(summary["reduced"]),
                      str(summary["order dropped"]), kept_networks, kept, missed])
    text = text_table(headings, lines)

    headings = ["cell"] + [heading for _, heading, _, _ in ROWS] + ["L1 beyond", "final beyond", "pole median", "pole worst"]
    lines = []
    for summary in summaries:
        if "error" in summary:
            continue
        line = [summary["cell"]] + [figure_text(summary["worst"][key]) for key, _, _, _ in ROWS]
        line += [figure_text(summary[key]) for key in ("level-one moments beyond", "final moments beyond",
                                                   "pole error median", "pole error worst")]
        lines.append(line)
    return text + "\n" + text_table(headings, lines)


def sources(cells=(), cases=(), extracted_dir="build/extracted", cases_dir=CASES_DIR):
    """(name, netlist, datum, kind) of each cell and generated case."""
    found = []
    for cell in cells:
        short = kit.short_name(cell)
        found.append((short, Path(extracted_dir) / f"{kit.full_name(short)}.spice", "VNB", "cell"))
    for case in cases:
        found.append((case, Path(cases_dir) / f"{case}.sp", "0", "case"))
    return found


def run_claims(cells=(), extracted_dir="build/extracted", out_dir="build",
               pending_path="signoff/pending", jobs=None, limits_path=LIMITS,
               cases=(), cases_dir=CASES_DIR, only=None):
    """Partition, reduce and check every network of the cells and
    generated cases; write the models and reports; judge the misses
    against the list of unmet figures. ONLY, a list of NAME/NETWORK,
    runs those networks alone, and then only their rows can be stale.
    Returns True when every network was checked, nothing unlisted
    misses and no row is stale. A netlist that can't be read or
    partitioned, an unknown network of ONLY and a reduction or check that
    raises could not run, and fail whatever the list says."""
    started = time.perf_counter()
    limits = load_limits(limits_path)
    listed = pending.load(pending_path)
    out_dir = Path(out_dir)

    # partition
    cell_records, tasks, misses, errors = [], [], {}, {}
    for name, path, datum, kind in sources(cells, cases, extracted_dir, cases_dir):
        try:
            subckt = netlist.read(path)
            part = mna.partition(subckt, datum)
        except (netlist.NetlistError, mna.PartitionError) as error:
            errors[f"{name}:netlist"] = str(error)
            cell_records.append({"cell": name, "kind": kind, "error": str(error)})
            continue
        cell_records.append({"cell": name, "kind": kind, "counts": part.counts})
        tasks += [(name, network, kind) for network in part.networks
                  if only is None or f"{name}/{network.name}" in only]
    if only is not None:
        missing = sorted(set(only) - {f"{name}/{network.name}" for name, network, _ in tasks})
        for item in missing:
            errors[f"{item}:select"] = "no such network"

    # reduce and check
    workers = jobs or len(os.sched_getaffinity(0))
    workers = max(1, min(workers, len(tasks)))
    records = []
    if tasks:
        records = _map_networks(tasks, limits, out_dir, workers)
    for record in records:
        misses.update(misses_of(record))
        errors.update(errors_of(record))

    # reports
    elapsed = time.perf_counter() - started
    report = {"limits": limits, "seconds": elapsed, "workers": workers,
              "cells": _cell_summaries(cell_records, records), "networks": records,
              "errors": errors}
    files.write_json(out_dir / "reports" / "claims.json", report, default=_json_value)
    text = (summary_table(records) + "\n" + cell_table(report["cells"])
            + f"\n{len(records)} networks in {elapsed:.1f} s on {workers} workers\n")
    files.write(out_dir / "reports" / "claims.txt", text)
    print(text, end="")

    scope = None if only is None else sorted(set(only) | {record["cell"] for record in cell_records})
    return pending.report("claims", misses, listed, scope, errors)


def _map_networks(tasks, limits, out_dir, workers):
    """Workers are spawned with one BLAS thread each, so that a pool of
    them does not oversubscribe the cores."""
    threads = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")
    saved = {name: os.environ.get(name) for name in threads}
    os.environ.update({name: "1" for name in threads})
    try:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            futures = [pool.submit(_check_one, cell, network, limits, out_dir, kind)
                       for cell, network, kind in tasks]
            return [future.result() for future in futures]
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def _cell_summaries(cell_records, records):
    summaries = []
    for cell in cell_records:
        mine = [record for record in records if record["cell"] == cell["cell"]]
        checked = [record for record in mine if not record.get("reason")]
        summary = dict(cell)
        summary["reduced"] = len(checked)
        summary["order dropped"] = sum(1 for record in checked if record["q2"] < record["n_internal"])
        failed = {record["network"]: sorted({**misses_of(record), **errors_of(record)}) for record in mine}
        summary["missed"] = {network: items for network, items in failed.items() if items}
        summary["worst"] = worst_by_row(mine)
        beyond_one = [error for record in checked for error in record["level_one_moments"][record["k"]:]]
        beyond_final = [error for record in checked for error in record["final_moments"][2:]]
        poles = [error for record in checked for error in record["pole_errors"]]
        summary["level-one moments beyond"] = max(beyond_one) if beyond_one else None
        summary["final moments beyond"] = max(beyond_final) if beyond_final else None
        summary["pole error median"] = float(np.median(poles)) if poles else None
        summary["pole error worst"] = max(poles) if poles else None
        summaries.append(summary)
    return summaries


def _json_value(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"cannot write {type(value).__name__} to JSON")
