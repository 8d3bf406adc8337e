#!/usr/bin/env python3
"""Self-checks of a deck's oscillator transient, on the table that the deck wrote."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lib import circuit, oscillator_check  # noqa: E402


def main(table):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise circuit.BenchError("not run by signoff: SIGNOFF_DIR unset")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(Path(folder) / "cells.spice")
    probe = oscillator_check.Probe(netlist)
    verdict = probe.judge(oscillator_check.read_table(Path(folder) / table))
    print(f"flips_judged = {verdict.flips}")
    print(f"flip_mv = {verdict.flip_mv:.3f}")
    print(f"slope_ratio = {verdict.slope_ratio:.3f}")
    print(f"node_low_v = {verdict.lowest_v:.3f}")
    print(f"node_high_v = {verdict.highest_v:.3f}")

    # ngspice's own count of the analyses' processor time, from "rusage time"
    log = (Path(folder) / "run.log").read_text(errors="replace")
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)$", log, re.M)
    if len(times) != 1:
        raise circuit.BenchError(f"run.log holds {len(times)} analysis times, one expected")
    print(f"cpu_s = {float(times[0]):.1f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise circuit.BenchError("usage: oscillator_post.py TABLE")
        main(sys.argv[1])
    except (circuit.BenchError, ValueError, OSError) as error:
        print(f"oscillator check failed: {error}", file=sys.stderr)
        sys.exit(1)
