# ------------------------------------------------------------------
# poly7.py    source/drain length beside each gate on written GDS
# ------------------------------------------------------------------
"""Rule poly.7 of the sky130 periphery rules: diffusion extends at least
0.25 um beyond a gate. As in the kit's older KLayout deck
(sky130A.lydrc), every diffusion edge that faces a gate edge across
diffusion is measured square to it, so a step in the diffusion beside a
gate counts. sky130A_mr.drc, which signoff's drc runs, does not code the
rule, and Magic's rules report no error for a diffusion step 0.15 um
beside a gate, so each layout is checked here: the cells', the macro's
and the routed block's GDS."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from agate.verify.licon9 import RuleError, read_cell, region

DIFF = (65, 20)
POLY = (66, 20)
LENGTH_UM = 0.25

# Diffusion edges are searched up to this reach, so a farther one reads
# as clear
REACH_UM = 1.0


@dataclass
class Result:
    cell: str
    gates: int
    length_um: float | None       # least length found within the reach
    short: int                    # edge pairs under the rule's length

    @property
    def passed(self):
        return self.short == 0


# ==================================================================
# Check
# ==================================================================

def measure(layout, cell, name):
    diffusion = region(layout, cell, DIFF).merged()
    gates = diffusion & region(layout, cell, POLY).merged()
    reach = int(round(REACH_UM / layout.dbu))
    pairs = diffusion.enclosing_check(gates, reach, False, db.Metrics.Projection)

    # A gate edge on the diffusion's own edge gives a pair at no distance
    lengths = [pair.distance() * layout.dbu for pair in pairs.each()
               if pair.distance() > 0]
    short = sum(length < LENGTH_UM - 1e-9 for length in lengths)
    return Result(name, gates.count(), min(lengths) if lengths else None, short)


def check(paths):
    results = []
    for path in paths:
        layout, cell = read_cell(path)
        results.append(measure(layout, cell, cell.name))
    if not any(result.gates for result in results):
        raise RuleError("no gate in any layout, so nothing was measured")
    return results


def worst(results):
    """The result with the least length, failing or not."""
    measured = [result for result in results if result.length_um is not None]
    if not measured:
        raise RuleError("no source/drain length was measured")
    return min(measured, key=lambda result: result.length_um)


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.verify.poly7")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds)
        least = worst(results)
    except RuleError as error:
        print(f"poly7: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        length = "none" if result.length_um is None else f"{result.length_um:.3f}"
        state = "ok" if result.passed else "FAIL"
        print(f"{state:4s}  {result.cell:40s} {result.gates:4d} gates  "
              f"least source/drain {length} um  {result.short} short")
    failures = sum(not result.passed for result in results)
    print(f"poly7.least_length_um = {least.length_um:.3f} in {least.cell}")
    print(f"poly7.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
