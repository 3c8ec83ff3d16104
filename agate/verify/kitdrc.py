# ------------------------------------------------------------------
# kitdrc.py    the kit's KLayout DRC deck on one GDS
# ------------------------------------------------------------------

import argparse
import collections
import os
import pathlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from agate.verify import licon9

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"

# Front end, back end and grid rules. The seal ring and floating metal
# groups are left off, because a block has no seal ring and its
# unconnected fill metal is no fault.
GROUPS = {"feol": "true", "beol": "true", "offgrid": "true",
          "seal": "false", "floating_met": "false"}


class DrcError(Exception):
    pass


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = pathlib.Path(root) / pdk / DECK
    if not path.is_file():
        raise DrcError(f"the kit's DRC deck {path} is missing")
    return path


def top_cell(gds):
    try:
        layout, top = licon9.read_cell(gds)
    except licon9.RuleError as error:
        raise DrcError(str(error)) from None
    return top.name


# ==================================================================
# Report
# ==================================================================

def read_report(path, top):
    # Violations by rule name; the report must name the checked top cell
    path = pathlib.Path(path)
    if not path.is_file():
        raise DrcError(f"{path}: the deck wrote no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{path}: unreadable report ({error})") from None
    if root.tag != "report-database":
        raise DrcError(f"{path}: not a KLayout report database")
    named = root.findtext("top-cell")
    if named != top:
        raise DrcError(f"{path}: report of cell {named}, not {top}")
    items = root.find("items")
    if items is None:
        raise DrcError(f"{path}: the report has no items section")

    found = collections.Counter()
    for item in items:
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise DrcError(f"{path}: a violation names no rule")
        try:
            count = int(item.findtext("multiplicity") or "1")
        except ValueError:
            raise DrcError(f"{path}: a violation of {category} has an unreadable "
                           f"multiplicity") from None
        found[category] += count
    return found


# ==================================================================
# Run
# ==================================================================

def run(gds, report, threads):
    if shutil.which("klayout") is None:
        raise DrcError("klayout is not on the PATH")
    gds, report = pathlib.Path(gds), pathlib.Path(report)
    top = top_cell(gds)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    command = ["klayout", "-b", "-r", str(deck_path()),
               "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}",
               "-rd", f"thr={threads}"]
    for group, value in GROUPS.items():
        command += ["-rd", f"{group}={value}"]
    log = report.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise DrcError(f"klayout exited with {done.returncode}, see {log}")
    return top, read_report(report, top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.verify.kitdrc",
                                     description="Runs the kit's KLayout DRC deck on a GDS "
                                                 "and fails on any violation.")
    parser.add_argument("gds")
    parser.add_argument("--report", required=True, help="report database to write")
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        top, found = run(args.gds, args.report, args.threads)
    except DrcError as error:
        print(f"kitdrc: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(found.items()):
        print(f"kitdrc: {rule:<20} {count}")
    total = sum(found.values())
    print(f"kitdrc: {total} violations in {top} ({args.gds})")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
