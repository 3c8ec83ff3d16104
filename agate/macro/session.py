# ------------------------------------------------------------------
# session.py    decode bench and stand-in in one ngspice session
# ------------------------------------------------------------------

# The sign-off's decode bench also runs the stand-in's toggles after its
# walk, with the characteriser's numerics, so that the extracted macro is
# loaded once a corner. Their figures go to standin.json beside the
# bench's report, for make standin.

import json
import pathlib
import sys

from agate.macro import characterize, decode, standin
from agate.macro.characterize import MacroCharError


class Standin:
    def __init__(self):
        self.grids = {}

    def grid(self, corner):
        if corner.name not in self.grids:
            try:
                self.grids[corner.name] = characterize.read_grid(corner.name)
            except MacroCharError as error:
                raise decode.DecodeError(str(error))
        return self.grids[corner.name]

    def lines(self, corner, folder):
        (pathlib.Path(folder) / standin.RESULT).unlink(missing_ok=True)
        grid = self.grid(corner)
        return (["destroy all", f"option {characterize.NUMERICS}"]
                + characterize.control_lines(standin.job(grid), grid) + ["rusage all"])

    def finish(self, corner, netlist, folder):
        # A window that did not settle fails make standin, not the walk
        grid = self.grid(corner)
        folder = pathlib.Path(folder)
        log = folder / "decode.log"
        found = {"corner": corner.name, "netlist": str(netlist),
                 "circuit_sha256": standin.circuit_digest(netlist),
                 "centre": list(grid.centre)}
        try:
            parsed = characterize.parse_output(log.read_text(errors="replace"), str(log))
            found["edges"] = characterize.judge_job(standin.job(grid), grid, parsed, str(log))
        except MacroCharError as error:
            found["error"] = str(error)
        (folder / standin.RESULT).write_text(json.dumps(found, indent=0))


def main(argv=None):
    return decode.main(argv, Standin(), prog="python3 -m agate.macro.session")


if __name__ == "__main__":
    sys.exit(main())
