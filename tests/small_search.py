# ----------------------------------------------------------------------------
# small_search.py    the sizer's grid search on a two-size case
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import io
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fenland_sizer import pelgrom, lookup, sizer, specification  # noqa: E402

# The rest of the cell, held fixed: input pair, latch length, reset pair
POINT = np.array([9.86, 2.49, 0.29, 10.0, 0.63, 4.14, 154.46])
CASE = sizer.Case("ff_85c", "ff", 85.0, 0.65)


class Small:
    """The sizer's problem with two free sizes, the plate and the latch width, at ff 85 C and vref 0.65 V.

    Every constraint but the hold is lifted, so the least energy is set by
    the hold alone. Each case is run with 90 steps a period.
    """

    FREE = (6, 2)
    RANGES = ((40.0, 300.0), (0.29, 0.6))

    def __init__(self, tables_folder, coefficients_path):
        spec = specification.load(ROOT / "specs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml",
                                  ROOT / "signoff" / "comparator.toml")
        lifted = dataclasses.replace(spec, offset_target=1.0, area_target=math.inf)
        tables = lookup.Tables(tables_folder)
        self.problem = sizer.Problem(tables, pelgrom.load(coefficients_path), lifted, tables_folder, steps=90)
        self.spec = lifted
        full = self.problem.space
        self.space = tuple(dataclasses.replace(full[index], low=low, high=high)
                           for index, (low, high) in zip(self.FREE, self.RANGES))

    def full(self, values):
        point = POINT.copy()
        for index, value in zip(self.FREE, values):
            point[index] = value
        return point

    def evaluate_many(self, points, chosen):
        found = self.problem.evaluate_many([self.full(values) for values in points], chosen)
        for values, item in zip(points, found):
            item.values = np.asarray(values, dtype=float)
        return found

    def evaluate(self, values, chosen):
        return self.evaluate_many([values], chosen)[0]

    def search(self):
        """The grid search from the middle of both ranges: the sizes reached and their evaluation."""
        values = sizer.grid_search(self, [CASE], sizer.start(self.space), io.StringIO())
        return values, self.evaluate(values, [CASE])


def main():
    parser = argparse.ArgumentParser(description="grid search of the sizer on a two-size case")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--pelgrom", default=str(ROOT / "build" / "tables" / "pelgrom.json"))
    args = parser.parse_args()
    values, found = Small(args.tables, args.pelgrom).search()
    print("sizes " + " ".join(f"{value:.6f}" for value in values))
    print(f"energy {found.energy * 1e15:.9f}")


if __name__ == "__main__":
    main()
