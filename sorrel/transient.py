# ----------------------------------------------------------------------
# transient.py  Fixed-step integration of RC models and terminations
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
import scipy.linalg as la
import scipy.sparse as sp
import scipy.sparse.linalg as spla

from . import mna

METHODS = ("backward-euler", "trapezoidal")


class TransientError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Terminations
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Ramp:
    """Ideal source at a port: LOW until START, a linear ramp of RISE ps,
    then HIGH. With RESISTANCE (kOhm) the source sits behind it."""
    port: str
    start: float = 0.0
    rise: float = 20.0
    low: float = 0.0
    high: float = 1.8
    resistance: float = 0.0

    def value(self, time):
        if self.rise <= 0.0:
            return np.where(np.asarray(time) < self.start, self.low, self.high)
        fraction = np.clip((np.asarray(time, dtype=float) - self.start) / self.rise, 0.0, 1.0)
        return self.low + (self.high - self.low) * fraction


@dataclass(frozen=True)
class Load:
    """Capacitor of CAPACITANCE fF from a port to the datum, negative if
    the netlist has it so."""
    port: str
    capacitance: float


# ----------------------------------------------------------------------
# Models
# ----------------------------------------------------------------------

@dataclass
class Model:
    """Nodal G (mS) and C (fF) of a network, ports first. A reduced model
    holds BASIS, so that v_I = BASIS z recovers the internal nodes of the
    full network from the reduced coordinates z."""
    name: str
    ports: list
    G: object
    C: object
    internal: list = field(default_factory=list)
    basis: object = None

    @property
    def p(self):
        return len(self.ports)

    @property
    def size(self):
        return self.G.shape[0]


def full_model(network):
    G, C = network.node_matrices()
    return Model(network.name, list(network.ports), G.tocsc(), C.tocsc(), list(network.internal))


def reduced_model(reduced, internal):
    """Model of a reduced network; INTERNAL names the rows of its basis."""
    G, C = reduced.node_matrices()
    basis = np.asarray(reduced.basis, dtype=float)
    if basis.shape != (len(internal), G.shape[0] - reduced.p):
        raise TransientError(f"{reduced.name}: basis is {basis.shape}, expected "
                             f"({len(internal)}, {G.shape[0] - reduced.p})")
    return Model(reduced.name, list(reduced.ports), sp.csc_matrix(G), sp.csc_matrix(C),
                 list(internal), basis)


# ----------------------------------------------------------------------
# Closed circuit
# ----------------------------------------------------------------------

@dataclass
class System:
    """C x' + G x = sum_k u_k(t) b_k of a model closed by its
    terminations. Unknowns are the terminal node of each port, the
    current of each ideal source, then the model's own MNA unknowns
    (nodes and port currents)."""
    G: object
    C: object
    sources: list           # (Ramp, sparse column b_k)
    terminal: dict          # port -> row of its terminal node
    offset: int             # first row of the model's unknowns
    model: Model
    algebraic: np.ndarray   # rows with no capacitance


def close(model, terminations):
    """Assemble the model and its terminations as in equation (2) of the
    second reference: the terminal circuit and the model's MNA form,
    joined by the selector D. A port with no termination is open."""
    p = model.p
    ports = list(model.ports)
    terminal = {port: k for k, port in enumerate(ports)}
    seen = set()
    ramps, loads = [], []
    for item in terminations:
        if not isinstance(item, (Ramp, Load)):
            raise TransientError(f"{model.name}: unknown termination {item!r}")
        if item.port not in terminal:
            raise TransientError(f"{model.name}: {item.port} is not a port (ports: {', '.join(ports)})")
        if isinstance(item, Ramp):
            if item.port in seen:
                raise TransientError(f"{model.name}: port {item.port} is driven twice")
            if item.resistance < 0.0 or item.rise < 0.0:
                raise TransientError(f"{model.name}: ramp at {item.port} has a negative "
                                     f"resistance or rise time")
            seen.add(item.port)
            ramps.append(item)
        elif isinstance(item, Load):
            # Magic writes a small negative capacitor now and then, and it
            # is simulated as written.
            if not np.isfinite(item.capacitance):
                raise TransientError(f"{model.name}: load at {item.port} is not a number")
            loads.append(item)

    ideal = [ramp for ramp in ramps if ramp.resistance == 0.0]
    outside = p + len(ideal)
    G_mna, C_mna, B = mna.mna_form(sp.csr_matrix(model.G), sp.csr_matrix(model.C), p)
    size = outside + G_mna.shape[0]

    rows, cols, values = [], [], []
    crow, ccol, cvalues = [], [], []
    sources = []

    def add(r, c, v):
        rows.append(r), cols.append(c), values.append(v)

    # terminal circuit
    for ramp in ramps:
        k = terminal[ramp.port]
        if ramp.resistance > 0.0:
            add(k, k, 1.0 / ramp.resistance)
            sources.append((ramp, _column(size, k, 1.0 / ramp.resistance)))
    for number, ramp in enumerate(ideal):
        k, j = terminal[ramp.port], p + number
        add(k, j, 1.0)
        add(j, k, 1.0)
        sources.append((ramp, _column(size, j, 1.0)))
    for load in loads:
        k = terminal[load.port]
        crow.append(k), ccol.append(k), cvalues.append(load.capacitance)

    # selector D between terminal nodes and the model's port currents and voltages
    B = B.tocoo()
    for r, k, v in zip(B.row, B.col, B.data):
        add(k, outside + r, v)
        add(outside + r, k, -v)

    G_phi = sp.csr_matrix((values, (rows, cols)), shape=(size, size))
    C_phi = sp.csr_matrix((cvalues, (crow, ccol)), shape=(size, size))
    G = (G_phi + sp.block_diag([sp.csr_matrix((outside, outside)), G_mna])).tocsc()
    C = (C_phi + sp.block_diag([sp.csr_matrix((outside, outside)), C_mna])).tocsc()

    row_weight = np.asarray(abs(C).sum(axis=1)).ravel()
    algebraic = np.flatnonzero(row_weight == 0.0)
    return System(G, C, sources, terminal, outside, model, algebraic)


def _column(size, row, value):
    return sp.csc_matrix(([value], ([row], [0])), shape=(size, 1))


def drive(system, time):
    """Right-hand side at one time."""
    total = np.zeros(system.G.shape[0])
    for ramp, column in system.sources:
        total[column.indices] += column.data * float(ramp.value(time))
    return total


# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

# Unknowns up to which the step matrices are kept dense
DENSE = 400


@dataclass
class Waveforms:
    time: np.ndarray
    voltages: dict          # port or node name -> waveform
    method: str
    step: float


def integrate(system, stop, step, method="trapezoidal", nodes=(), start="zero"):
    """Fixed-step run from t = 0 to the first step at or past STOP. The
    run starts from x = 0, or with START "dc" from the DC solution with
    the sources at their value at t = 0. Backward Euler solves (C/h + G) x1 = C/h x0 + b1. The
    trapezoidal rule solves (2C/h + G) x1 = (2C/h - G) x0 + b0 + b1,
    except that rows with no capacitance are imposed at the new point,
    so that a source or a node without capacitance does not ring. One LU
    serves every step; a small system keeps its step matrix dense. NODES
    names internal nodes of the model to record as well; a reduced model
    recovers them through its basis."""
    if method not in METHODS:
        raise TransientError(f"unknown method '{method}' (known: {', '.join(METHODS)})")
    if not step > 0.0 or not stop > 0.0:
        raise TransientError(f"{system.model.name}: step {step} and stop {stop} must be positive")
    count = int(np.ceil(stop / step - 1e-9))
    time = step * np.arange(count + 1)
    size = system.G.shape[0]

    G, C = system.G, system.C
    if method == "backward-euler":
        left = (C / step + G).tocsc()
        right = (C / step).tocsr()
    else:
        left = (2.0 * C / step + G).tocsc()
        right = (2.0 * C / step - G).tolil()
        right[system.algebraic, :] = 0.0
        right = right.tocsr()

    # sources: u_k(t) at every point, and the columns for the new and old point
    inputs = np.array([ramp.value(time) for ramp, _ in system.sources]).reshape(-1, count + 1)
    columns = (sp.hstack([column for _, column in system.sources]).tocsr()
               if system.sources else sp.csr_matrix((size, 0)))
    old_columns = columns.tolil()
    if method == "backward-euler":
        old_columns[:, :] = 0.0
    else:
        old_columns[system.algebraic, :] = 0.0
    old_columns = old_columns.tocsr()

    try:
        lu = spla.splu(left)
    except RuntimeError as error:
        raise TransientError(f"{system.model.name}: closed circuit is singular at step "
                             f"{step} ps ({error})")
    names, probe = _probes(system, nodes)
    records = np.empty((len(names), count + 1))
    x = initial(system, start)
    records[:, 0] = probe @ x

    if size <= DENSE:
        step_matrix = lu.solve(right.toarray())
        new_gain = lu.solve(columns.toarray())
        old_gain = lu.solve(old_columns.toarray())
        new_part = (new_gain @ inputs[:, 1:]).T
        old_part = (old_gain @ inputs[:, :-1]).T
        for n in range(1, count + 1):
            x = step_matrix @ x + new_part[n - 1] + old_part[n - 1]
            records[:, n] = probe @ x
    else:
        for n in range(1, count + 1):
            x = lu.solve(right @ x + columns @ inputs[:, n] + old_columns @ inputs[:, n - 1])
            records[:, n] = probe @ x
    if not np.all(np.isfinite(records)):
        raise TransientError(f"{system.model.name}: {method} run gave values that are not finite")
    return Waveforms(time, dict(zip(names, records)), method, step)


def initial(system, start):
    if start == "zero":
        return np.zeros(system.G.shape[0])
    if start != "dc":
        raise TransientError(f"unknown start '{start}' (known: zero, dc)")
    try:
        x = spla.splu(system.G.tocsc()).solve(drive(system, 0.0))
    except RuntimeError as error:
        raise TransientError(f"{system.model.name}: no DC solution at t = 0, a node is held "
                             f"by capacitance alone ({error})")
    if not np.all(np.isfinite(x)):
        raise TransientError(f"{system.model.name}: no DC solution at t = 0")
    return x


def _probes(system, nodes):
    """Names and the matrix that takes x to their voltages, ports first."""
    model = system.model
    names = list(system.terminal)
    rows = [np.eye(1, system.G.shape[0], system.terminal[port]).ravel() for port in names]
    start = system.offset + model.p
    index = {node: i for i, node in enumerate(model.internal)}
    for node in nodes:
        if node in names:
            continue
        if node not in index:
            raise TransientError(f"{model.name}: {node} is not a node of the network")
        row = np.zeros(system.G.shape[0])
        if model.basis is None:
            row[start + index[node]] = 1.0
        else:
            row[start:start + model.basis.shape[1]] = model.basis[index[node]]
        names.append(node)
        rows.append(row)
    return names, sp.csr_matrix(np.array(rows))


def run(model, terminations, stop, step, method="trapezoidal", nodes=(), start="zero"):
    return integrate(close(model, terminations), stop, step, method, nodes, start)


# ----------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------

def slowest_time_constant(model, terminations):
    """Largest finite time constant (ps) of the closed circuit, from the
    dense pencil of a small model; a node held by capacitance alone has
    an infinite one and is passed over."""
    system = close(model, terminations)
    if system.G.shape[0] > 2000:
        raise TransientError(f"{model.name}: {system.G.shape[0]} unknowns is too many for a "
                             f"dense eigenvalue problem; use the reduced model")
    lam = la.eigvals(system.C.toarray(), system.G.toarray())
    lam = lam[np.isfinite(lam)]
    lam = np.real(lam[np.abs(lam) > 0.0])
    return float(lam.max()) if lam.size and lam.max() > 0.0 else 0.0
