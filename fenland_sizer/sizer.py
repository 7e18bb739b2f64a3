# ----------------------------------------------------------------------------
# sizer.py    chooses the comparator's sizes from its design inputs
# ----------------------------------------------------------------------------

import itertools
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fenland_sizer import comparator, footprint, lookup, pelgrom, shifter
from fenland_sizer.comparator import EquationError

SIZING = Path("sizing/comparator.toml")

# Cell template, with the device flavours of the first cut
MODELS = {
    "N1": "sg13_hv_nmos", "N2": "sg13_hv_nmos",
    "P1": "sg13_lv_pmos", "P2": "sg13_lv_pmos",
    "RN": "sg13_hv_nmos", "RP": "sg13_hv_nmos",
    "P3": "sg13_hv_pmos", "P4": "sg13_hv_pmos",
    "N3": "sg13_hv_nmos", "N4": "sg13_hv_nmos",
    "CS": "cap_cmim",
}
INPUT_FINGERS = 2    # a pair cell holds one finger of each input device
DUMMIES       = 1    # at each end of the input row and of the latch stack

# Search
GRID        = 0.01     # um, every searched size is a whole number of these
PLATE_GRID  = 0.05     # um
AREA_WEIGHT = 1e-3     # fJ a um2, breaks ties between sizings of equal energy
MAX_ROUNDS  = 4        # of adding the cases that bind at the last point
FAILED      = -1.0     # constraint value of a point whose equations fail

# Widest sizes searched. Past these the area target binds long before
# anything else, so they only bound the search.
WIDEST = {"input": 40.0, "latch": 4.0, "reset": 4.0}


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Search variables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Variable:
    name:    str
    devices: tuple
    key:     str
    low:     float
    high:    float
    grid:    float

    def snap(self, value):
        steps = round(value / self.grid)
        return round(min(max(steps * self.grid, self.low), self.high), 6)


def variables(tables):
    """Every searched size, bounded by the generators' limits and the tables' lengths."""
    def lengths(model):
        axis = tables[model].axes[0]
        return float(axis[0]), float(axis[-1])

    single = footprint.SINGLE_WIDTH_MIN / 1000
    plate = (footprint.PLATE_MIN / 1000, footprint.PLATE_MAX / 1000)
    input_finger = footprint.INPUT_FINGER_MIN / 1000
    return (
        Variable("input width",  ("N1", "N2"), "w", INPUT_FINGERS * input_finger, WIDEST["input"], 2 * GRID),
        Variable("input length", ("N1", "N2"), "l", *lengths(MODELS["N1"]), GRID),
        Variable("latch width",  ("P1", "P2"), "w", single, WIDEST["latch"], GRID),
        Variable("latch length", ("P1", "P2"), "l", *lengths(MODELS["P1"]), GRID),
        Variable("reset width",  ("RN", "RP"), "w", single, WIDEST["reset"], GRID),
        Variable("reset length", ("RN", "RP"), "l", *lengths(MODELS["RN"]), GRID),
        Variable("plate area",   ("CS",), "area", plate[0] ** 2, plate[1] ** 2, PLATE_GRID ** 2),
    )


def start(space):
    """The middle of every range on a log scale, on the grid, which needs no earlier sizing."""
    return np.array([variable.snap(math.sqrt(variable.low * variable.high)) for variable in space])


def sizing(space, values, spec):
    """The sizing table of a point, with the fixed output stage, the matched groups and the plate fitted."""
    devices = {name: {"model": model} for name, model in MODELS.items()}
    plate = None
    for variable, value in zip(space, values):
        for name in variable.devices:
            if variable.key == "area":
                plate = float(value)
            else:
                devices[name][variable.key] = float(value)
    for name, (w, l) in spec.output_stage.items():
        devices[name].update(w=w, l=l)
    for name, entry in devices.items():
        if name != "CS":
            entry["fingers"] = INPUT_FINGERS if name in ("N1", "N2") else 1
    table = {
        "cell": {"name": "comparator", "ports": list(spec.ports)},
        "device": devices,
        "match": {"input": {"devices": ["N1", "N2"], "dummies": DUMMIES},
                  "latch": {"devices": ["P1", "P2"], "dummies": DUMMIES}},
    }
    devices["CS"].update(zip(("w", "l"), fit(table, plate)))
    return table


PLATE_SIDES = 29    # widths tried for the plate, from the least to the most


def fit(table, area):
    """The plate's (w, l) of an area, in um, that gives the cell the least box; the squarer wins a tie.

    The plate lies over the devices, so the width that follows their box
    leaves the cell no larger than they make it.
    """
    low, high = footprint.PLATE_MIN / 1000, footprint.PLATE_MAX / 1000
    best = None
    for width in np.linspace(low, high, PLATE_SIDES):
        width = round(round(width / PLATE_GRID) * PLATE_GRID, 6)
        length = round(round(area / width / PLATE_GRID) * PLATE_GRID, 6)
        if not low <= length <= high:
            continue
        table["device"]["CS"].update(w=width, l=length)
        box = footprint.footprint(table).area
        key = (round(box, 6), abs(math.log(width / length)))
        if best is None or key < best[0]:
            best = (key, width, length)
    if best is None:
        raise footprint.FootprintError(f"no plate of {low:g} um to {high:g} um a side holds {area:.2f} um2")
    return best[1], best[2]


def values(space, table):
    """The point of a sizing table, in um (the plate as its area in um2)."""
    found = []
    for variable in space:
        entry = table["device"][variable.devices[0]]
        found.append(entry["w"] * entry["l"] if variable.key == "area" else entry[variable.key])
    return np.array(found, dtype=float)


# ----------------------------------------------------------------------------
# Figures of one case
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    corner: str      # name of the specification's corner
    process: str
    temp: float
    vref: float

    def __str__(self):
        return f"{self.corner} vref {self.vref:.2f} V"


def cases(spec):
    return [Case(corner.name, corner.process, corner.temp, vref) for corner in spec.corners
            for vref in spec.case_vrefs]


@dataclass(frozen=True)
class Figures:
    case:    Case
    energy:  float    # J
    hold:    float    # least hold margin
    sigma:   float    # V
    high:    float    # V
    low:     float    # V
    reset:   float    # V_S at the minimum, V
    regeneration: float = math.nan    # e-folds of a balanced latch before the deadline
    failure: str = ""


def case_figures(tables, coefficients, cell, spec, case, steps=comparator.STEPS):
    """Every figure that a constraint or the energy reads, at one case, with the input 3 mV above vref."""
    try:
        cycle = comparator.cycle(tables, cell, spec, case.process, case.temp, case.vref, spec.overdrive, steps)
        cycle.at_decision()
        energy = sum(comparator.energy(tables, cell, spec, cycle).values())
        hold = comparator.hold(tables, cell, spec, cycle).margin
        sigma, _ = comparator.offset(tables, coefficients, cell, cycle)
        high, low = comparator.output_levels(tables, cell, spec, cycle)
        # The offset search, which decides within microvolts of the trip
        # point, is run at the offset row's vref alone.
        regeneration = math.inf
        if case.vref in spec.limits.condition("offset_sigma", "vref"):
            regeneration = comparator.regeneration(tables, cell, spec, cycle, spec.latch_wiring).gain
    except (EquationError, lookup.TableError, ValueError, ZeroDivisionError) as error:
        return Figures(case, *([math.nan] * 7), failure=str(error))
    return Figures(case, energy, hold, sigma, high, low, cycle.at_minimum(), regeneration)


# Each worker process loads the tables once.
_WORKER = {}


def _initialise(tables_folder, coefficients, spec, steps):
    _WORKER.update(tables=lookup.Tables(tables_folder), coefficients=coefficients, spec=spec, steps=steps)


def _work(task):
    table, case = task
    cell = comparator.Cell.from_sizing(table)
    return case_figures(_WORKER["tables"], _WORKER["coefficients"], cell, _WORKER["spec"], case, _WORKER["steps"])


# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Constraint:
    name:   str      # row or rule that it names
    value:  float    # share inside the bound; negative outside
    shown:  str      # figure against bound, for the report


@dataclass
class Evaluation:
    values:      np.ndarray
    table:       dict
    figures:     list
    area:        float
    energy:      float
    worst:       Figures | None
    constraints: list = field(default_factory=list)

    @property
    def feasible(self):
        return all(constraint.value >= 0 for constraint in self.constraints)


def worst(figures, key, largest=True):
    """The figures with the largest (or least) value of key; the first listed wins a tie."""
    if not figures:
        raise SizingError("no case to pick the worst from")
    for item in figures:
        if math.isnan(getattr(item, key)):
            raise SizingError(f"{key} at {item.case} is not a number")
    pick = max if largest else min
    return pick(figures, key=lambda item: getattr(item, key))


CONSTRAINTS = ("offset_sigma", "hold", "regeneration", "output_high", "output_low", "cs_reset", "area")


def constraints(spec, figures, area):
    """Each constraint as a share inside its bound."""
    failed = [item for item in figures if item.failure]
    if failed:
        first = failed[0]
        return [Constraint("decision", FAILED, f"the equations fail at {first.case}: {first.failure}")]
    limits = spec.limits
    sigma = worst(figures, "sigma")
    hold = worst(figures, "hold", largest=False)
    high = worst(figures, "high", largest=False)
    low = worst(figures, "low")
    reset = worst(figures, "reset")
    growth = worst(figures, "regeneration", largest=False)
    high_limit = limits.row("output_high").least
    low_limit = limits.row("output_low").most
    reset_limit = spec.reset_limit
    return [
        Constraint("offset_sigma", 1 - sigma.sigma / spec.offset_target,
                   f"{sigma.sigma * 1e3:.3f} mV at {sigma.case}, target {spec.offset_target * 1e3:.3f} mV"),
        Constraint("hold", math.log(hold.hold / spec.hold_factor),
                   f"{hold.hold:.3f} at {hold.case}, factor {spec.hold_factor:g}"),
        # capped, since cases off the offset row's vref have no bound
        Constraint("regeneration", min(growth.regeneration / spec.regeneration - 1, 1.0),
                   f"{growth.regeneration:.2f} at {growth.case}, target {spec.regeneration:g}"),
        Constraint("output_high", (high.high - high_limit) / high_limit,
                   f"{high.high:.4f} V at {high.case}, limit {high_limit:g} V"),
        Constraint("output_low", 1 - low.low / low_limit,
                   f"{low.low * 1e6:.3f} uV at {low.case}, limit {low_limit:g} V"),
        Constraint("cs_reset", 1 - reset.reset / reset_limit,
                   f"{reset.reset * 1e3:.3f} mV at {reset.case}, limit {reset_limit * 1e3:g} mV"),
        Constraint("area", 1 - area / spec.area_target,
                   f"{area:.2f} um2, target {spec.area_target:.2f} um2"),
    ]


# ----------------------------------------------------------------------------
# Problem
# ----------------------------------------------------------------------------

class Problem:
    """The equations at a set of cases, for one specification, counted as they run."""

    def __init__(self, tables, coefficients, spec, tables_folder, jobs=1, steps=comparator.STEPS):
        self.tables, self.coefficients, self.spec = tables, coefficients, spec
        self.space = variables(tables)
        self.steps = steps
        self.evaluations = 0
        self.pool = None
        if jobs > 1:
            self.pool = ProcessPoolExecutor(jobs, initializer=_initialise,
                                            initargs=(str(tables_folder), coefficients, spec, steps))

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()

    def figures(self, tables, chosen):
        """Figures of every sizing table at every chosen case, a list for each table."""
        tasks = [(table, case) for table in tables for case in chosen]
        self.evaluations += len(tasks)
        if self.pool is None:
            found = [case_figures(self.tables, self.coefficients, comparator.Cell.from_sizing(table), self.spec,
                                  case, self.steps) for table, case in tasks]
        else:
            found = list(self.pool.map(_work, tasks))
        return [found[index:index + len(chosen)] for index in range(0, len(found), len(chosen))]

    def evaluate(self, values, chosen):
        """Figures, area, energy and constraints of a point given as sizes in um."""
        return self.evaluate_many([values], chosen)[0]

    def evaluate_many(self, points, chosen):
        """Evaluations of several points, their cases shared among the workers together."""
        results, built = [], []
        for values in points:
            try:
                table = sizing(self.space, values, self.spec)
                area = footprint.footprint(table).area
            except footprint.FootprintError as error:
                results.append(Evaluation(values, {}, [], math.nan, math.nan, None,
                                          [Constraint("device limits", FAILED, str(error))]))
                continue
            results.append(None)
            built.append((len(results) - 1, values, table, area))
        for (index, values, table, area), found in zip(built, self.figures([item[2] for item in built], chosen)):
            result = Evaluation(values, table, found, area, math.nan, None,
                                constraints(self.spec, found, area))
            if result.constraints[0].name != "decision":
                result.worst = worst(found, "energy")
                result.energy = result.worst.energy
            results[index] = result
        return results


def objective(evaluation):
    """Worst energy in fJ, and a little of the area to break ties."""
    if not math.isfinite(evaluation.energy):
        return 1e3
    return evaluation.energy * 1e15 + AREA_WEIGHT * evaluation.area


def violation(evaluation):
    """Sum of the shares by which constraints are outside their bounds; 0 inside."""
    return sum(max(0.0, -constraint.value) for constraint in evaluation.constraints)


def binding(figures):
    """The cases that set each figure's worst value."""
    found = []
    for key, largest in (("energy", True), ("hold", False), ("sigma", True), ("regeneration", False),
                         ("high", False), ("low", True), ("reset", True)):
        case = worst(figures, key, largest).case
        if case not in found:
            found.append(case)
    return found


# ----------------------------------------------------------------------------
# Grid search
# ----------------------------------------------------------------------------

# The last bits of the equations follow the host's vector code and the
# tables' own rounding, some 1e-7 of a figure, so the grid search compares
# every figure in whole steps far above that.
ENERGY_STEP = 1e-3    # fJ, of the objective
SHARE_STEP  = 1e-4    # of a constraint's share inside its bound

LEVELS      = (0.32, 0.16, 0.08, 0.04, 0.02, 0.01, 0.0)    # step as a share of each size; 0 is one grid step
FINE_LEVELS = LEVELS[-3:]                                 # of a round after the first
REACH       = 2    # steps along each size of the moves that the model ranks
CANDIDATES  = 6    # moves of least modelled merit evaluated at each step


def rank(outside, objective_value):
    """Whole steps of the violation, or of the objective where nothing is outside."""
    return (1, outside) if outside else (0, round(objective_value / ENERGY_STEP))


def outside_steps(shares):
    """Whole steps by which shares lie outside their bounds; a share just under 0 counts as one."""
    return sum(max(0, -math.floor(share / SHARE_STEP)) for share in shares)


def merit(evaluation):
    """The grid search's order of points: inside every bound by the objective, else by the sum outside.

    Both are counted in whole steps, so that a point's place does not turn
    on the last bits of its figures, and a tie goes to the smaller sizes in
    their order, so that it does not turn on the path to it either.
    """
    return (rank(outside_steps(constraint.value for constraint in evaluation.constraints), objective(evaluation))
            + tuple(float(value) for value in evaluation.values))


def grid_steps(space, evaluation, level):
    """The step of each size at a level, a whole number of its grid steps and at least one.

    The plate's grid step is one grid step of its length at its width.
    """
    found = []
    for variable, value in zip(space, evaluation.values):
        if variable.key == "area":
            # a point past the generators' limits has no plate to read
            width = evaluation.table["device"]["CS"]["w"] if evaluation.table else math.sqrt(value)
            unit = width * PLATE_GRID
        else:
            unit = variable.grid
        found.append(max(1, round(value * level / unit)) * unit)
    return np.array(found)


def moved(space, values, steps, offset):
    """The point offset by whole steps, held inside the bounds of every size."""
    point = values + offset * steps
    return np.round([min(max(value, variable.low), variable.high) for variable, value in zip(space, point)], 6)


class Model:
    """Each case's shares and energy and the area, linear in the sizes about a point.

    The slope along each size is taken from the point one step away along
    it, as every figure of the constraints and the objective is.
    """

    def __init__(self, spec, centre, neighbours, steps):
        self.spec = spec
        self.cases = len(centre.figures)
        self.centre = self.figures(centre)
        slopes = []
        for neighbour, step in zip(neighbours, steps):
            found = self.figures(neighbour)
            slopes.append(np.zeros_like(self.centre) if found is None else (found - self.centre) / step)
        self.slopes = np.array(slopes)

    def figures(self, evaluation):
        """Shares of every case, energies in fJ and the area, as one vector; None where the equations fail."""
        if evaluation is None or evaluation.worst is None:
            return None
        shares = [constraint.value for item in evaluation.figures
                  for constraint in constraints(self.spec, [item], evaluation.area)]
        return np.array(shares + [item.energy * 1e15 for item in evaluation.figures] + [evaluation.area])

    def ranks(self, offsets, steps):
        """Whole-step rank of each move, as merit gives it: a flag of a point outside, then its value."""
        predicted = self.centre[None] + (offsets * steps[None]) @ self.slopes
        count = len(CONSTRAINTS) * self.cases
        least = predicted[:, :count].reshape(len(offsets), self.cases, -1).min(axis=1)
        outside = np.maximum(0, -np.floor(least / SHARE_STEP)).sum(axis=1)
        scored = np.round((predicted[:, count:-1].max(axis=1) + AREA_WEIGHT * predicted[:, -1]) / ENERGY_STEP)
        return np.where(outside > 0, 1, 0), np.where(outside > 0, outside, scored)


OFFSETS = {}


def offsets(size):
    """Every move of up to REACH steps along every size, in a fixed order, without the null move."""
    if size not in OFFSETS:
        found = np.array(list(itertools.product(range(-REACH, REACH + 1), repeat=size)), dtype=float)
        OFFSETS[size] = found[np.any(found != 0, axis=1)]
    return OFFSETS[size]


def single_steps(space, values, unit):
    """One step along each size, up, or down where the size stands on its upper bound.

    The signed steps are returned with the points.
    """
    points, signed = [], []
    for index, variable in enumerate(space):
        sign = -1 if values[index] + unit[index] > variable.high + 1e-9 else +1
        offset = np.zeros(len(space))
        offset[index] = sign
        points.append(moved(space, values, unit, offset))
        signed.append(sign * unit[index])
    return points, np.array(signed)


def grid_search(problem, chosen, values, out=sys.stdout, levels=LEVELS):
    """From sizes on the grid, the point of least merit that the steps of each level reach.

    At each step the point one step of the level away along each size is
    evaluated. From these a linear model of every case's figures ranks
    every move of up to REACH steps along every size at once, and the
    CANDIDATES moves of least modelled merit are evaluated as well. The
    search moves to the best of them while its merit is less, and the
    level ends where none is.
    """
    seen = {}

    def evaluate(points):
        fresh = [point for point in points if tuple(point) not in seen]
        for point, found in zip(fresh, problem.evaluate_many(fresh, chosen)):
            seen[tuple(point)] = found
        return [seen[tuple(point)] for point in points]

    space, size = problem.space, len(problem.space)
    current = evaluate([np.asarray(values, dtype=float)])[0]
    steps = 0
    for level in levels:
        while True:
            unit = grid_steps(space, current, level)
            points, signed = single_steps(space, current.values, unit)
            tried = evaluate(points)
            proposed = []
            # a point whose equations fail gives no figures to model
            if current.worst is not None:
                flags, scores = Model(problem.spec, current, tried, signed).ranks(offsets(size), unit)
                for index in np.lexsort((scores, flags)):
                    point = moved(space, current.values, unit, offsets(size)[index])
                    if tuple(point) not in seen and not any(np.array_equal(point, item) for item in proposed):
                        proposed.append(point)
                    if len(proposed) == CANDIDATES:
                        break
            best = min(tried + evaluate(proposed), key=merit)
            if merit(best) >= merit(current):
                break
            current = best
            steps += 1
            print(f"size:     level {level:g}, step {steps}: worst energy {current.energy * 1e15:.3f} fJ, "
                  f"outside by {violation(current):.2e}", file=out, flush=True)
    print(f"size:   grid over {len(chosen)} cases, {steps} steps, {len(seen)} points, "
          f"worst energy {current.energy * 1e15:.2f} fJ, outside by {violation(current):.2e}", file=out, flush=True)
    return current.values


def size(problem, out=sys.stdout, begin=None):
    """The least-energy sizing on the grid that holds every constraint at every case.

    The search starts at the middle of every range, or at begin (sizes in
    um). Each round runs the grid search over the cases that set a worst
    value, evaluates the point reached at every case and adds each case
    that now sets one. A round after the first starts at the finer levels,
    since it starts near the answer.
    """
    space = problem.space
    every = cases(problem.spec)
    point = start(space) if begin is None else np.array([variable.snap(value) for variable, value in zip(space, begin)])
    first = problem.evaluate(point, every)
    chosen = binding(first.figures) if first.worst is not None else every[:1]
    where = "the middle of every range" if begin is None else "the given sizes"
    print(f"size: start at {where}; {len(every)} cases, searched over those that bind", file=out, flush=True)
    levels = LEVELS
    for round_number in range(1, MAX_ROUNDS + 1):
        print(f"size: round {round_number}: " + ", ".join(str(case) for case in chosen), file=out, flush=True)
        point = grid_search(problem, chosen, point, out, levels)
        found = problem.evaluate(point, every)
        if found.constraints[0].name in ("decision", "device limits"):
            raise SizingError(f"the search ended where {found.constraints[0].shown}")
        added = [case for case in binding(found.figures) if case not in chosen]
        if not added:
            break
        chosen += added
        levels = FINE_LEVELS
    else:
        print(f"size: the cases that bind still changed after {MAX_ROUNDS} rounds", file=out, flush=True)
    return verified(found)


def verified(result):
    """The result, or an error that names every constraint it breaks."""
    broken = [constraint for constraint in result.constraints if constraint.value < 0]
    if broken:
        raise SizingError("no sizing meets " + "; ".join(f"{constraint.name} ({constraint.shown})"
                                                          for constraint in broken))
    return result


# ----------------------------------------------------------------------------
# Stage equation
# ----------------------------------------------------------------------------

def stages(tables, table, spec):
    """The shifter stage window for the chosen input pair and C_S."""
    pair = table["device"]["N1"]
    cell = comparator.Cell.from_sizing(table)
    latch = shifter.Latch(shifter.Part(pair["model"], pair["w"], pair["l"]), cell.cs)
    operating = shifter.Operating.from_limits(spec.limits.path)
    chosen = shifter.choose(shifter.windows(tables, latch, operating))
    if chosen.open:
        return {"count": chosen.stages, "shifter": str(chosen.shifter)}
    return {"count": "none", "nearest": str(chosen.shifter), "closed_by": chosen.closed_by}


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

ROLES = {
    "P1": "decision latch", "N1": None, "RN": "reset of the latch nodes and C_S", "CS": "C_S",
    "P3": "output stage",
}


def number(value):
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def write(table, staged, path, spec_path):
    lines = [
        "# " + "-" * 76,
        "# comparator.toml    device sizes of the comparator",
        "# " + "-" * 76,
        "",
        f"# Generated by 'fenland-sizer size {spec_path}' (make sizing).",
        "# Do not edit by hand.",
        "#",
        "# w and l are in um and w is the total width of the device. fingers is the",
        "# number of parallel units that the layout draws, each of width w/fingers;",
        "# LVS merges them back into one device. dummies is the number of dummy",
        "# gates at each end of a matched array.",
        "",
        "[cell]",
        f'name  = "{table["cell"]["name"]}"',
        "ports = [" + ", ".join(f'"{port}"' for port in table["cell"]["ports"]) + "]",
    ]
    for name, entry in table["device"].items():
        if ROLES.get(name):
            lines += ["", f"# {ROLES[name]}"]
        lines += ["", f"[device.{name}]", f'model   = "{entry["model"]}"', f"w       = {number(entry['w'])}",
                  f"l       = {number(entry['l'])}"]
        if "fingers" in entry:
            lines.append(f"fingers = {entry['fingers']}")
    lines += ["", "# matched arrays"]
    for group, entry in table["match"].items():
        lines += ["", f"[match.{group}]", "devices = [" + ", ".join(f'"{name}"' for name in entry["devices"]) + "]",
                  f"dummies = {entry['dummies']}"]
    lines += ["", "# level-shifter stages of the output buffer study, from the stage equation", "", "[stages]"]
    width = max(len(key) for key in staged)
    for key, value in staged.items():
        shown = str(value) if isinstance(value, int) else '"' + str(value).replace('"', "'") + '"'
        lines.append(f"{key:{width}s} = {shown}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(problem, result, out=sys.stdout):
    print("size: chosen sizes", file=out)
    for variable, value in zip(problem.space, result.values):
        print(f"size:   {variable.name:13s} {value:8.3f} um  ({variable.low:g} to {variable.high:g})", file=out)
    print(f"size: C_S {comparator.Cell.from_sizing(result.table).cs * 1e15:.1f} fF, area {result.area:.2f} um2",
          file=out)
    print("size: constraints (share inside the bound; the least are active)", file=out)
    for constraint in sorted(result.constraints, key=lambda item: item.value):
        print(f"size:   {constraint.name:13s} {constraint.value:+8.3f}  {constraint.shown}", file=out)
    print(f"size: {'case':18s} {'energy':>7s} {'hold':>9s} {'sigma':>6s} {'regen':>6s} {'high':>7s} {'low':>8s} "
          f"{'VS,min':>7s}", file=out)
    print(f"size: {'':18s} {'fJ':>7s} {'x':>9s} {'mV':>6s} {'e':>6s} {'V':>7s} {'uV':>8s} {'mV':>7s}", file=out)
    for item in result.figures:
        print(f"size: {str(item.case):18s} {item.energy * 1e15:7.2f} {item.hold:9.2f} {item.sigma * 1e3:6.3f} "
              f"{item.regeneration:6.1f} {item.high:7.4f} {item.low * 1e6:8.3f} {item.reset * 1e3:7.3f}", file=out)
    print(f"size: worst energy {result.energy * 1e15:.2f} fJ at {result.worst.case}", file=out)


def run(tables_folder, pelgrom_path, spec, spec_path, output, jobs=None, out=sys.stdout):
    begin = time.monotonic()
    tables = lookup.Tables(tables_folder)
    coefficients = pelgrom.load(pelgrom_path)
    jobs = jobs or len(os.sched_getaffinity(0))
    problem = Problem(tables, coefficients, spec, tables_folder, jobs)
    try:
        result = size(problem, out)
    finally:
        problem.close()
    report(problem, result, out)
    staged = stages(tables, result.table, spec)
    print(f"size: stages {staged['count']}" + (f", nearest {staged['nearest']}: {staged['closed_by']}"
                                               if staged["count"] == "none" else ""), file=out)
    write(result.table, staged, output, spec_path)
    print(f"size: wrote {output}", file=out)
    print(f"size: done in {time.monotonic() - begin:.1f} s, {problem.evaluations} evaluations of the equations "
          f"at one case, on {jobs} workers", file=out)
    return result
