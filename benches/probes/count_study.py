# ----------------------------------------------------------------------------
# count_study.py    wrong decisions at three overdrives and four seeds
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from fenland_sizer import kit as kitmod
from fenland_sizer import noise, specification

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "runs" / "count_study"
SCALES = (0.5, 1.0, 2.0)     # overdrive in sigmas of the .noise figure
SEEDS = (1, 2, 3, 4)


def run(process_kit, spec, corner, temp, params, netlist, seed, folder):
    folder = Path(folder)
    bench = folder.parent / f"{folder.name}.spice"
    folder.parent.mkdir(parents=True, exist_ok=True)
    text = (ROOT / noise.COUNT_BENCH).read_text()
    bench.write_text(text.replace(f".option seed = {noise.SEED}", f".option seed = {seed}", 1))
    return noise.count_run(process_kit, spec, corner, temp, params, netlist, folder, bench=bench)


def main():
    parser = argparse.ArgumentParser(prog="count_study")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=0.0)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "comparator.spice")
    args = parser.parse_args()

    spec = specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml")
    process_kit = kitmod.Kit(kitmod.KIT)
    figure = noise.simulate(process_kit, spec, args.corner, args.temp, WORK / "noise", args.netlist)
    source = noise.Source.from_figure(figure.total, figure.band)
    tasks = []
    for scale in SCALES:
        for seed in SEEDS:
            params = {"vref": 0.80, "noise_step": source.step, "noise_v": source.rms, "trnoise_v": 0,
                      "probe_v": scale * figure.total}
            tasks.append(((scale, seed), f"overdrive_{scale * 100:.0f}_seed_{seed}", run,
                          (process_kit, spec, args.corner, args.temp, params, args.netlist, seed)))
    results = kitmod.run_all("count_study", tasks, WORK / "runs")

    print(f"count_study: {args.corner} {args.temp:g} C on {args.netlist}, noise {figure.total * 1e3:.4g} mV rms "
          f"over {figure.band * 1e-3:.4g} kHz")
    print(f"count_study: {'sigmas':>6s} " + " ".join(f"{'seed ' + str(seed):>7s}" for seed in SEEDS)
          + f" {'share':>7s} {'Gaussian':>8s}")
    for scale in SCALES:
        missed = [results[(scale, seed)]["wrong"] + results[(scale, seed)]["undecided"] for seed in SEEDS]
        share = sum(missed) / (len(SEEDS) * noise.DECISIONS)
        gaussian = 0.5 * math.erfc(scale / math.sqrt(2))
        print(f"count_study: {scale:6.2f} " + " ".join(f"{value:7d}" for value in missed)
              + f" {share:7.1%} {gaussian:8.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
