# ----------------------------------------------------------------------------
# listed.py    offset searches without a figure, against their own windows
# ----------------------------------------------------------------------------

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from fenland_sizer import schematic, specification

ROOT = Path(__file__).resolve().parents[3]
OUT = Path(__file__).with_name("listed.toml")
COMMAND = ".venv/bin/python tests/cases/window/listed.py"
OFFSET_SIM = "signoff sim signoff/comparator.toml offset"
WINDOW_SIM = "signoff sim signoff/comparator.toml window --at vref=0.8"

# Run folders of the offset bench, the draw's seed and the command of each.
# A sample that a later draw repeats with the same figures is listed once.
DRAWS = (
    (ROOT / "build/signoff/comparator/spec/offset", 0, OFFSET_SIM + " --corner {corner}"),
    (ROOT / "build/window_cases/ff_85c/spec/offset", 0, OFFSET_SIM + " --corner ff_85c --samples 200"),
    (ROOT / "build/window_cases/fs_85c_seed_2027/spec/offset", 2027,
     OFFSET_SIM + " --corner fs_85c --samples 200 --seed 2027"),
)

# Samples that gave no figure at 14 steps on an earlier sizing
NAMED = (("ff_85c", 0, 142), ("ff_85c", 0, 198), ("fs_85c", 2027, 20270058))

RUN = re.compile(r"^(?P<corner>[a-z]{2}_\d+c)_(?:steps_(?P<steps>\d+)_)?vref_[0-9.]+_sample_(?P<sample>\d+)$")
MEASURE = re.compile(r"^(vp|vn)\s*=\s*(\S+)\s*$", re.MULTILINE)
STEPS = re.compile(r"^steps\s+(\d+)\s*$", re.MULTILINE)
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
UNDECIDED = re.compile(r"^offset: step (\d+) at (\S+) V gave no decision", re.MULTILINE)
EDGES = re.compile(r"^(high_edge_uv|low_edge_uv|window_uv|trip_uv)\s*=\s*(\S+)\s*$", re.MULTILINE)
WINDOW_SAID = re.compile(r"^window: .*$", re.MULTILINE)
SENTINEL = re.compile(r"^vsentinel#branch\s+(\S+)\s*$", re.MULTILINE)
FIGURES = ("high_edge_uv", "low_edge_uv", "window_uv", "trip_uv")

# Keys of every case, of a case with a step without a decision, and of a
# named case that gives a figure now
KEYS = {"corner": str, "seed": int, "sample": int, "steps": int, "offset_command": str}
STEP_KEYS = {"step": int, "step_uv": float, "sense_v": float, "high_edge_uv": float, "low_edge_uv": float,
             "window_uv": float, "trip_uv": float, "distance_uv": float, "explained": bool, "window_command": str}
FIGURE_KEYS = {"offset_10_mv": float, "offset_mv": float}

# Figures in uV are written to 1 fV, far below the last step of the window
# bench's edges, 0.36 nV, and sums of them must agree within AGREE_UV (uV).
# sense_v is written to the 0.1 uV of the measures of vp and vn.
UV_PLACES    = 6
SENSE_PLACES = 7
AGREE_UV     = 1e-5


class ListedError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    steps: int
    offset_mv: float | None
    undecided: tuple     # first step without a decision: index, overdrive (V), sense_v
    applied_v: float | None = None


@dataclass(frozen=True)
class Own:
    """A run of the window bench over the first samples of a draw, about centre_v (V)."""
    folder: Path
    corner: str
    seed: int
    samples: int
    centre_v: float = 0.0

    def covers(self, corner, seed, sample):
        # sign-off seeds sample k of draw S with S*10000 + k, and names the run by it
        first = abs(seed) % 100_000 * 10_000
        return corner == self.corner and seed == self.seed and first < sample <= first + self.samples

    def command(self):
        words = [WINDOW_SIM, f"--corner {self.corner} --samples {self.samples}"]
        if self.seed:
            words.append(f"--seed {self.seed}")
        if self.centre_v:
            words.append(f"--at centre_v={self.centre_v:g}")
        return " ".join(words)


# Runs of the window bench on the listed samples' own draws. Each search
# spans 3 mV about centre_v, so the draw of seed 2027, whose sample
# 20270123 trips near 4.15 mV, is run about its search of 10 steps.
OWN = (
    Own(ROOT / "build/window_cases/own/ff_85c", "ff_85c", 0, 148),
    Own(ROOT / "build/window_cases/own/fs_0c", "fs_0c", 0, 28),
    Own(ROOT / "build/window_cases/own/ss_0c", "ss_0c", 0, 29),
    Own(ROOT / "build/window_cases/own/fs_85c_seed_2027", "fs_85c", 2027, 123, 0.004131),
)


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ListedError(f"{where}: '{text}' is not a number") from None


def read_search(log, window, decision):
    """One offset search replayed from its run log, held against what the log says of it."""
    if not log.is_file():
        raise ListedError(f"{log}: no such run log")
    text = log.read_text()
    counts = {int(value) for value in STEPS.findall(text)}
    if len(counts) != 1:
        raise ListedError(f"{log}: no single step count in the log")
    steps = counts.pop()
    measures = MEASURE.findall(text)
    names = "".join("p" if name == "vp" else "n" for name, _ in measures)
    if names != "pn" * steps:
        raise ListedError(f"{log}: {len(measures)} measures of vp and vn, not one pair for each of {steps} steps")
    low, high, undecided = -window, window, None
    for index in range(steps):
        vp = number(measures[2 * index][1], log)
        vn = number(measures[2 * index + 1][1], log)
        middle, sense = (low + high) / 2, vp - vn
        if sense >= decision:
            high = middle
        elif sense <= -decision:
            low = middle
        elif undecided is None:
            undecided = (index, middle, sense)
    said = UNDECIDED.search(text)
    if (said is None) != (undecided is None):
        raise ListedError(f"{log}: the log and the replayed search differ on a step without a decision")
    if said and (int(said[1]) != undecided[0] or abs(number(said[2], log) - undecided[1]) > 1e-8):
        raise ListedError(f"{log}: the log puts its first step without a decision at step {said[1]}, "
                          f"{said[2]} V, the replay at step {undecided[0]}, {undecided[1]:.9g} V")
    figures = OFFSET.findall(text)
    if len(figures) > 1 or (figures and undecided):
        raise ListedError(f"{log}: {len(figures)} figures from a search with "
                          f"{'a' if undecided else 'no'} step without a decision")
    if not figures and not undecided:
        raise ListedError(f"{log}: no figure, though every step decided")
    offset_mv = number(figures[0], log) if figures else None
    if offset_mv is not None and abs(offset_mv - 500 * (low + high)) > 1e-9:
        raise ListedError(f"{log}: the log gives {offset_mv} mV, the replay {500 * (low + high):.10g} mV")
    # alterparam takes the six digits that the log echoes, not the whole middle
    applied = number(said[2], log) if said else None
    return Search(steps, offset_mv, undecided, applied)


def read_window(log):
    """Edges, window and trip point (uV) of one run of the window bench."""
    if not log.is_file():
        raise ListedError(f"{log}: no such run log")
    text = log.read_text()
    found = {}
    for name, item in EDGES.findall(text):
        if name in found:
            raise ListedError(f"{log}: {name} is printed twice")
        found[name] = number(item, log)
    if set(found) != set(FIGURES):
        said = "; ".join(WINDOW_SAID.findall(text)) or "no line of the bench"
        raise ListedError(f"{log}: no edges ({said})")
    return found


def sentinel(log):
    """The sentinel's current at the first operating point, which follows the run's mismatch draw."""
    drawn = SENTINEL.search(log.read_text()) if log.is_file() else None
    if drawn is None:
        raise ListedError(f"{log}: no current of the sentinel")
    return drawn[1]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def draw_runs(folder):
    """Run folders of a draw by (corner, sample, steps)."""
    if not folder.is_dir():
        raise ListedError(f"{folder}: no such run folder")
    runs = {}
    for path in sorted(folder.iterdir()):
        match = RUN.match(path.name)
        if match:
            steps = int(match["steps"] or schematic.STEPS)
            runs[(match["corner"], int(match["sample"]), steps)] = path
    return runs


def own_run(own, corner, seed, sample):
    """The run folder of the window bench on one sample of a draw, and the run that holds it."""
    for run in own:
        if run.covers(corner, seed, sample):
            folder = run.folder / "spec" / "window"
            found = sorted(folder.glob(f"{corner}_*sample_{sample}")) if folder.is_dir() else []
            if len(found) != 1:
                raise ListedError(f"{folder}: {len(found)} runs of {corner} sample {sample}; "
                                  f"run '{run.command()}' with --out {run.folder}")
            return found[0], run
    raise ListedError(f"no run of the window bench covers {corner} sample {sample} of draw {seed}")


def explained(distance_uv, window_uv):
    """Whether a step without a decision lies within half the window of the trip point."""
    return abs(distance_uv) <= window_uv / 2


def own_window(case, offset_log, search, own):
    """The step without a decision against the window of the same sample."""
    path, run = own_run(own, case["corner"], case["seed"], case["sample"])
    drawn, offset_drawn = sentinel(path / "run.log"), sentinel(offset_log)
    if drawn != offset_drawn:
        raise ListedError(f"{path}: the sentinel drew {drawn} A, in the offset run {offset_drawn} A, "
                          "so the mismatch draws differ")
    figures = read_window(path / "run.log")
    index, _, sense = search.undecided
    step_uv = search.applied_v * 1e6
    distance_uv = step_uv - figures["trip_uv"]
    shown = {name: round(item, UV_PLACES) for name, item in figures.items()}
    return {"step": index, "step_uv": round(step_uv, UV_PLACES), "sense_v": round(sense, SENSE_PLACES), **shown,
            "distance_uv": round(distance_uv, UV_PLACES), "explained": explained(distance_uv, figures["window_uv"]),
            "window_command": run.command()}


def cases(draws, named, own, window, decision):
    found = []
    for folder, seed, command in draws:
        runs = draw_runs(folder)
        wanted = {(corner, sample) for corner, draw, sample in named if draw == seed}
        for (corner, sample, steps), path in sorted(runs.items()):
            if steps == schematic.STEPS:
                continue
            search = read_search(path / "run.log", window, decision)
            if search.offset_mv is not None and (corner, sample) not in wanted:
                continue
            coarse = runs.get((corner, sample, schematic.STEPS))
            if coarse is None:
                raise ListedError(f"{path}: no search of {schematic.STEPS} steps beside it")
            case = {"corner": corner, "seed": seed, "sample": sample, "steps": search.steps}
            offset_10_mv = read_search(coarse / "run.log", window, decision).offset_mv
            if offset_10_mv is not None:
                case["offset_10_mv"] = offset_10_mv
            if search.undecided:
                case.update(own_window(case, path / "run.log", search, own))
            else:
                case["offset_mv"] = search.offset_mv
            case["offset_command"] = command.format(corner=corner)
            if "window_command" in case:
                case["window_command"] = case.pop("window_command")
            if not any(earlier | {"offset_command": case["offset_command"]} == case for earlier in found):
                found.append(case)
    listed = {(case["corner"], case["seed"], case["sample"]) for case in found}
    for key in named:
        if key not in listed:
            raise ListedError(f"no search of {key[0]} sample {key[2]} of draw {key[1]} in the runs")
    return found


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, float):
        text = f"{item:.12g}"
        return text if re.search(r"[.e]", text) else text + ".0"
    return str(item)


def write(found, path):
    lines = [
        "# " + "-" * 76,
        "# listed.toml    offset searches of 14 steps without a figure",
        "# " + "-" * 76,
        "",
        f"# Generated by '{COMMAND}' from the",
        "# offset runs of the last sign-off run and of the two draws of 200",
        "# samples, and from runs of the window bench on each listed sample's own",
        "# draw. make window-cases reruns all but the sign-off run, then this.",
        "# Do not edit by hand.",
        "#",
        "# offset_10_mv is the figure of the search of 10 steps, step the first",
        "# step of the search of 14 steps without a decision, and step_uv the",
        "# input that the bench applied there, the six digits of the step that",
        "# alterparam takes. The edges, window_uv and trip_uv are those of the",
        "# window bench on the same sample, whose sentinel drew the same current",
        "# as in the offset run. A case is explained when its step lies inside",
        "# that window, within half window_uv of trip_uv. A named sample that",
        "# gives a figure now has offset_mv in place of a step.",
    ]
    for case in found:
        width = max(len(key) for key in case)
        lines += ["", "[[case]]"] + [f"{key:<{width}} = {value(item)}" for key, item in case.items()]
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """The cases of a listed file, each held to the keys, types and sums that the check needs."""
    path = Path(path)
    if not path.is_file():
        raise ListedError(f"{path}: no such file")
    try:
        found = tomllib.loads(path.read_text()).get("case")
    except tomllib.TOMLDecodeError as error:
        raise ListedError(f"{path}: {error}") from None
    if not isinstance(found, list) or not found:
        raise ListedError(f"{path}: no [[case]]")
    for index, case in enumerate(found, 1):
        where = f"{path}: case {index}"
        if not isinstance(case, dict):
            raise ListedError(f"{where} is not a table")
        wanted = dict(KEYS, **(STEP_KEYS if "step" in case else FIGURE_KEYS))
        for key in wanted:
            if key not in case:
                raise ListedError(f"{where} lacks {key}")
        for key, kind in dict(wanted, offset_10_mv=float).items():
            item = case.get(key, 0.0)
            if type(item) is not kind or (kind is float and not math.isfinite(item)):
                raise ListedError(f"{where}: {key} = {item!r} is not a {kind.__name__}")
        if "step" in case:
            sums = {"window_uv": case["high_edge_uv"] - case["low_edge_uv"],
                    "trip_uv": (case["high_edge_uv"] + case["low_edge_uv"]) / 2,
                    "distance_uv": case["step_uv"] - case["trip_uv"]}
            for key, expected in sums.items():
                if abs(case[key] - expected) > AGREE_UV:
                    raise ListedError(f"{where}: {key} = {case[key]!r}, but the other figures give {expected:.12g}")
            if case["explained"] != explained(case["distance_uv"], case["window_uv"]):
                raise ListedError(f"{where}: explained = {str(case['explained']).lower()} does not follow "
                                  f"from distance_uv and window_uv")
    return found


def main():
    spec = specification.load(ROOT / "specs/comparator.toml", ROOT / "signoff/comparator.limits.toml",
                              ROOT / "signoff/comparator.toml")
    try:
        found = cases(DRAWS, NAMED, OWN, schematic.WINDOW, spec.limits.row("decision_vref_0p8").least)
    except ListedError as error:
        print(f"listed: {error}", file=sys.stderr)
        return 1
    write(found, OUT)
    print(f"listed: wrote {len(found)} cases to {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
