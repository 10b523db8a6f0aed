# ----------------------------------------------------------------------
# power.py  Internal energy of an event from its charges
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from . import limits as limits_file

LIMITS = limits_file.LIMITS


# A step of a tail within the solver's own tolerance on a branch current
# (the decks' reltol, ngspice's abstol) is noise, and the tail is flat.
STEP_RELTOL = 1e-4
STEP_ABSTOL = 1e-12


class PowerError(RuntimeError):
    pass


class Unreturned(PowerError):
    """A supply current that had not returned to its leakage at the end of
    its window."""


def load_limits(path=LIMITS):
    """(percent, joules) of the full against reduced energy bound, and
    the energy in joules that a window's unreturned current may cost."""
    try:
        values = limits_file.section("playback", ("energy_pct", "energy_fj", "energy_returned_fj"),
                                     path)
    except limits_file.LimitsError as error:
        raise PowerError(str(error)) from None
    return values["energy_pct"], values["energy_fj"] * 1e-15, values["energy_returned_fj"] * 1e-15


def bound(reference, percent, floor):
    """The larger of PERCENT of REFERENCE and FLOOR, in joules."""
    return max(abs(reference) * percent / 100.0, floor)


# ----------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------

@dataclass
class Window:
    """Charges and currents of one event, from one run. Charges and
    currents are taken out of each source into the cell, so a cell that
    draws from a supply gives a positive charge. TAIL holds each supply's
    current at three equally spaced times, SPACING apart, the last at
    the window's end. LEAKAGE holds the supply current of the quiet state
    that the window ends in, where a quiet sample of that state is known."""
    length: float                                   # s
    volts: dict                                     # supply pin -> V
    charges: dict                                   # supply pin -> C over the window
    tail: dict                                      # supply pin -> (A, A, A)
    spacing: float                                  # s
    leakage: dict = field(default_factory=dict)     # supply pin -> A
    loads: dict = field(default_factory=dict)       # output -> C into its load over the window
    edges: dict = field(default_factory=dict)       # output -> "rise", "fall" or None (holds)


def _finite(value, what, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise PowerError(f"{where}: {what} is not a number ({value!r})")
    return float(value)


def left_after(tail, spacing, length, leakage=None, still=0.0):
    """(charge still to flow after the window's end, current taken as
    leakage). A tail whose steps are at most STILL amperes is flat, and
    its end current is its leakage where none is known. A tail that
    decays geometrically toward its leakage leaves its excess at the end
    times the decay time, and where LEAKAGE is not known it is the limit
    of that decay. Any other tail is taken to go on for one more window
    of LENGTH: a tail that moves on at an even or growing pace keeps its
    last pace, and one that has turned about its final level keeps its
    last step for one more spacing. Both keep their end current, less a
    known leakage. The earlier step of a turned tail is the event coming
    to an end (mux4_2 from 74 nA to an overshoot of 0.2 nA), and the
    stacked nodes of a cell can leave a drift of a few nA that lasts far
    longer than any window."""
    back, middle, end = tail
    first, second = back - middle, middle - end
    if max(abs(first), abs(second)) <= still:
        floor = end if leakage is None else leakage
        return abs(end - floor) * spacing, floor
    if second * first > 0.0 and abs(second) < abs(first):
        ratio = second / first
        decay = spacing / math.log(1.0 / ratio)
        floor = end - second * ratio / (1.0 - ratio) if leakage is None else leakage
        return abs(end - floor) * decay, floor
    floor = end if leakage is None else leakage
    if second * first > 0.0:
        return abs(end - floor) * length + abs(second) / spacing * length ** 2 / 2.0, floor
    return abs(second) * spacing + abs(end - floor) * length, floor


def internal_energy(window, vdd, where, returned_floor):
    """Energy of the event in joules: the supply charge over the window,
    less leakage over the same window, times each supply's voltage, less
    VDD times the charge into every load whose output rises. A falling
    output's load discharges to ground and costs the supply nothing. The
    window fails when some supply's current has not returned to its
    leakage, so that more than RETURNED_FLOOR joules would still flow."""
    length = _finite(window.length, "window length", where)
    spacing = _finite(window.spacing, "tail spacing", where)
    if length <= 0.0 or spacing <= 0.0:
        raise PowerError(f"{where}: window of {length:g} s with tail samples {spacing:g} s apart")
    if not window.charges:
        raise PowerError(f"{where}: no supply charge measured")
    energy = 0.0
    for pin, charge in window.charges.items():
        for table, what in ((window.volts, "voltage"), (window.tail, "tail currents")):
            if pin not in table:
                raise PowerError(f"{where}: no {what} of supply {pin}")
        volts = _finite(window.volts[pin], f"voltage of {pin}", where)
        charge = _finite(charge, f"charge of {pin}", where)
        tail = window.tail[pin]
        if not isinstance(tail, (tuple, list)) or len(tail) != 3:
            raise PowerError(f"{where}: {pin} needs three tail currents, not {tail!r}")
        tail = [_finite(value, f"tail current of {pin}", where) for value in tail]
        known = window.leakage.get(pin)
        if known is not None:
            known = _finite(known, f"leakage current of {pin}", where)
        still = STEP_RELTOL * max(abs(value) for value in tail) + STEP_ABSTOL
        left, leakage = left_after(tail, spacing, length, known, still)
        if abs(volts) * left > returned_floor:
            remaining = (f"{abs(volts) * left * 1e15:.3g} fJ still to flow against "
                         f"{returned_floor * 1e15:.3g} fJ")
            raise Unreturned(f"{where}: the current of {pin} had not returned to its leakage at the "
                             f"end of the window ({tail[-1]:.3g} A against {leakage:.3g} A, "
                             f"{remaining})")
        energy += volts * (charge - leakage * length)
    for output, edge in window.edges.items():
        if edge not in ("rise", "fall", None):
            raise PowerError(f"{where}: output {output} has no edge '{edge}'")
        if edge != "rise":
            continue
        if output not in window.loads:
            raise PowerError(f"{where}: no load charge measured on {output}")
        energy -= vdd * _finite(window.loads[output], f"load charge of {output}", where)
    return energy


# ----------------------------------------------------------------------
# Full against reduced
# ----------------------------------------------------------------------

def compare(full, reduced, percent, floor):
    """(error, bound, passed) of a reduced energy against the full one, in
    joules."""
    for value, which in ((full, "full"), (reduced, "reduced")):
        if value is None or not math.isfinite(value):
            raise PowerError(f"energy of the {which} netlist is not a number ({value!r})")
    allowed = bound(full, percent, floor)
    error = reduced - full
    return error, allowed, abs(error) <= allowed


def worst(rows):
    """Row with the largest error over its bound; the first of equal ones."""
    if not rows:
        raise PowerError("no energy rows to compare")
    chosen, largest = None, None
    for row in rows:
        error, allowed = row.get("error_fj"), row.get("bound_fj")
        numbers = all(isinstance(value, (int, float)) and math.isfinite(value)
                      for value in (error, allowed))
        if not numbers or allowed <= 0.0:
            raise PowerError(f"energy row {row}: error of {error} fJ against a bound of {allowed} fJ")
        share = abs(error) / allowed
        if chosen is None or share > largest:
            chosen, largest = row, share
    return chosen
