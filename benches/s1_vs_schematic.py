#!/usr/bin/env python3
"""After each run of benches/s1_section.sp: the same deck on the schematic.

signoff leaves the run's deck (run.sp), its cells (cells.spice) and its
listing (run.log) in $SIGNOFF_DIR. This runs that deck once more with the
schematic's ligaf_s1 (build/xschem/ligaf_s1.spice) in place of the one
simulated, at the same corner, and prints the schematic's figures and how far
the run's Q and natural frequency lie from them, in %. dev_pct is the larger
of the two magnitudes.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "xschem" / "ligaf_s1.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def swap_cell(cells, replacement):
    """cells with its .subckt ligaf_s1 ... .ends replaced."""
    start = re.search(r"^\.subckt\s+ligaf_s1\b", cells, re.M | re.I)
    if not start:
        raise RuntimeError("no ligaf_s1 in cells.spice")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(cells, start.end())
    return cells[:start.start()] + replacement.strip() + "\n" + cells[end.end():]


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    deck = (run_dir / "run.sp").read_text()
    measured = figures((run_dir / "run.log").read_text(errors="replace"))
    cells = swap_cell((run_dir / "cells.spice").read_text(), SCHEMATIC.read_text())
    (run_dir / "schematic_cells.spice").write_text(cells)
    deck = re.sub(r"^\.include\s+cells\.spice\s*$", ".include schematic_cells.spice", deck, flags=re.M)
    (run_dir / "schematic_run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "schematic_run.sp"], cwd=run_dir, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace")
    (run_dir / "schematic_run.log").write_text(result.stdout + result.stderr)
    reference = figures(result.stdout)
    if result.returncode != 0 or "q" not in reference or "f0_hz" not in reference:
        raise RuntimeError("the schematic run failed; see schematic_run.log")
    q_dev = (measured["q"] / reference["q"] - 1) * 100
    f0_dev = (measured["f0_hz"] / reference["f0_hz"] - 1) * 100
    print(f"q_sch = {reference['q']:.4f}")
    print(f"f0_sch_hz = {reference['f0_hz']:.3f}")
    print(f"q_dev_pct = {q_dev:.3f}")
    print(f"f0_dev_pct = {f0_dev:.3f}")
    print(f"dev_pct = {max(abs(q_dev), abs(f0_dev)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError) as error:
        print(f"s1_vs_schematic failed: {error}", file=sys.stderr)
        sys.exit(1)
