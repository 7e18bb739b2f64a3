# ----------------------------------------------------------------------------
# pelgrom.py    Pelgrom coefficients from the kit's mismatch models
# ----------------------------------------------------------------------------

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from fenland_sizer import kit as kitmod
from fenland_sizer.kit import DECKS, read_raw

OUTPUT = Path("build/tables/pelgrom.json")
WORK = Path("build/runs/pelgrom")

# Square gates from 0.25 um2 to 16 um2, 400 pairs of each
AREAS = [(0.5, 0.5), (0.7, 0.7), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0)]
PAIRS = 400
MINIMUM_AREAS = 4
TEMP = 27
VDS = 0.05
VGS_STEP = 0.01
VGS_MAX = {"lv": 1.2, "hv": 2.0}
SEED_BASE = 1000


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def threshold_and_beta(vgs, ids, gm, vds=VDS):
    """Threshold by extrapolation from the peak of gm in the linear region, and beta there."""
    vgs, ids, gm = (np.asarray(values, dtype=float) for values in (vgs, ids, gm))
    if not (vgs.shape == ids.shape == gm.shape) or vgs.size < 3:
        raise FitError("gate sweep, current and gm must be equal in length, at least three points")
    if not np.all(np.isfinite(ids)) or not np.all(np.isfinite(gm)):
        raise FitError("current or gm holds values that are not finite")
    peak = int(np.argmax(gm))
    if peak == 0 or peak == vgs.size - 1:
        raise FitError(f"the peak of gm lies at the end of the sweep ({vgs[peak]:g} V)")
    threshold = vgs[peak] - ids[peak] / gm[peak] - vds / 2
    beta = gm[peak] / vds
    return threshold, beta


def pair_sigmas(thresholds, betas):
    """Sigma of the threshold difference (V) and of the relative beta difference over pairs."""
    thresholds, betas = np.asarray(thresholds, dtype=float), np.asarray(betas, dtype=float)
    if thresholds.size != betas.size or thresholds.size < 4 or thresholds.size % 2:
        raise FitError("pairs need an even count of at least four devices")
    delta_vt = thresholds[0::2] - thresholds[1::2]
    delta_beta = (betas[0::2] - betas[1::2]) / (0.5 * (betas[0::2] + betas[1::2]))
    return float(np.std(delta_vt, ddof=1)), float(np.std(delta_beta, ddof=1))


def fit(areas, sigmas):
    """Slope of sigma against 1/sqrt(WL) through the origin, with relative residuals.

    The fit weighs each area by its relative error, because the spread of a
    sigma estimate from a fixed count of pairs is a fixed fraction of it.
    """
    areas, sigmas = np.asarray(areas, dtype=float), np.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape:
        raise FitError("areas and sigmas differ in length")
    if len(set(np.round(areas, 9))) < MINIMUM_AREAS:
        raise FitError(f"a fit needs at least {MINIMUM_AREAS} gate areas, not {len(set(np.round(areas, 9)))}")
    if np.any(~np.isfinite(areas)) or np.any(areas <= 0) or np.any(~np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise FitError("areas and sigmas must be positive and finite")
    x = 1.0 / np.sqrt(areas)
    slope = float(np.sum(x / sigmas) / np.sum(x**2 / sigmas**2))
    residuals = (sigmas - slope * x) / sigmas
    return slope, residuals


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

def deck(kit, name, w, l, seed, pairs=PAIRS):
    part = kitmod.device(name)
    return DECKS.get_template("pelgrom.sp").render(
        device=part, w=w, l=l, seed=seed, pairs=pairs, temp=TEMP, vds=VDS, sign=part.sign,
        vgs_max=VGS_MAX[part.flavour], vgs_step=VGS_STEP, library=kit.library(part.flavour))


def sample(kit, name, w, l, seed, folder, pairs=PAIRS):
    """Sigma of threshold and beta mismatch over the pairs of one gate area."""
    part = kitmod.device(name)
    kitmod.run_ngspice(kit, folder, deck(kit, name, w, l, seed, pairs), "pelgrom.sp")
    traces = read_raw(Path(folder) / "pelgrom.raw")
    vgs = traces.get("v(g)")
    if vgs is None:
        raise kitmod.SimulationError(f"{folder}: no gate sweep in the raw file")
    thresholds, betas = [], []
    for index in range(2 * pairs):
        prefix = f"@n.x{index}.{part.instance}"
        if f"{prefix}[ids]" not in traces or f"{prefix}[gm]" not in traces:
            raise kitmod.SimulationError(f"{folder}: no trace of instance x{index}")
        threshold, beta = threshold_and_beta(vgs, traces[f"{prefix}[ids]"], traces[f"{prefix}[gm]"])
        thresholds.append(threshold)
        betas.append(beta)
    sigma_vt, sigma_beta = pair_sigmas(thresholds, betas)
    return {"w": w, "l": l, "pairs": pairs, "seed": seed,
            "mean_vt_v": float(np.mean(thresholds)),
            "sigma_dvt_mv": 1e3 * sigma_vt, "sigma_dbeta_pct": 100 * sigma_beta}


def build(kit, devices=None, output=OUTPUT, jobs=None, out=sys.stdout, work=WORK):
    devices = devices or list(kitmod.DEVICES)
    for name in devices:
        kitmod.device(name)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    print(f"pelgrom: {PAIRS} pairs at each gate area", file=out, flush=True)
    tasks = []
    for name in devices:
        for index, (w, l) in enumerate(AREAS):
            seed = SEED_BASE + 100 * list(kitmod.DEVICES).index(name) + index
            tasks.append(((name, index), f"{name}_{w:g}x{l:g}", sample, (kit, name, w, l, seed)))
    samples = kitmod.run_all("pelgrom", tasks, work, jobs, out)

    result = {"kit": kit.name, "library": "mos_tt_mismatch", "temp": TEMP, "vds": VDS,
              "method": "threshold extrapolated from the peak of gm in the linear region",
              "generator": "fenland-sizer pelgrom (fenland_sizer/pelgrom.py)", "devices": {}}
    print(f"{'device':13s} {'a_vt_mv_um':>10s} {'rms_res':>8s} {'a_beta_pct_um':>13s} {'rms_res':>8s}", file=out)
    for name in devices:
        rows = [samples[(name, index)] for index in range(len(AREAS))]
        areas = [row["w"] * row["l"] for row in rows]
        a_vt, residual_vt = fit(areas, [row["sigma_dvt_mv"] for row in rows])
        a_beta, residual_beta = fit(areas, [row["sigma_dbeta_pct"] for row in rows])
        for row, vt_part, beta_part in zip(rows, residual_vt, residual_beta):
            row["residual_vt"] = float(vt_part)
            row["residual_beta"] = float(beta_part)
        entry = {"a_vt_mv_um": a_vt, "a_beta_pct_um": a_beta,
                 "residual_vt_rms": float(np.sqrt(np.mean(residual_vt**2))),
                 "residual_beta_rms": float(np.sqrt(np.mean(residual_beta**2))),
                 "areas": rows}
        result["devices"][name] = entry
        print(f"{name:13s} {a_vt:10.3f} {entry['residual_vt_rms']:8.3f} "
              f"{a_beta:13.3f} {entry['residual_beta_rms']:8.3f}", file=out)
    output.write_text(json.dumps(result, indent=2) + "\n")
    print(f"pelgrom: wrote {output} in {time.monotonic() - start:.1f} s", file=out, flush=True)
    return result


def load(path=OUTPUT):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no {path}; build it with 'make pelgrom'")
    try:
        result = json.loads(path.read_text())
        for name, entry in result["devices"].items():
            kitmod.device(name)
            for key in ("a_vt_mv_um", "a_beta_pct_um"):
                if not (isinstance(entry[key], float) and math.isfinite(entry[key]) and entry[key] > 0):
                    raise FitError(f"{path}: {name} has no positive {key}")
    except (ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: cannot be read ({error})") from error
    return result
