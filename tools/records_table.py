#!/usr/bin/env python3
"""Statistics of the 30-sample records, as the list-table of doc/records.rst.

Reads every sample's command.log under the run folders given (make records
writes build/records and build/records_50) and prints one row a corner,
setting and figure. A sample still running when its run was stopped, or one
that failed, is left out and named on stderr with its last error line, and the
Samples column gives the count.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

FIGURES = [("cutoff, model's search", "fc_err_pct", "%"), ("cutoff, transistor search", "transistor_fc_err_pct", "%"),
           ("model's cutoff against the filter's", "model_err_pct", "%"), ("ripple", "ripple_db", " dB"),
           ("transistor search's code from the model's", "search_code_diff", " codes"),
           ("flip's distance from the threshold, transistor search", "transistor_flip_mv", " mV"),
           ("second trial, fresh simulator against after the model's runs", "fresh_steady_change_pct", "%")]
SAMPLE = re.compile(r"^(?P<corner>\w+?)_fsel_(?P<fsel>[\d.]+)_sample_\d+$")


def collect(folders):
    values = defaultdict(list)
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/calibrated_both/*/command.log")):
            found = SAMPLE.match(log.parent.name)
            if not found:
                continue
            text = log.read_text()
            key = (found["corner"], int(float(found["fsel"])))
            hits = [re.search(rf"^{name} = (\S+)$", text, re.M) for _, name, _ in FIGURES]
            if not all(hits):
                errors = [line for line in text.splitlines() if "failed" in line or "Error" in line]
                state = f"failed: {errors[-1]}" if errors else "not finished"
                print(f"left out, {state}: {log.parent.parent.parent.parent.name}/{log.parent.name}", file=sys.stderr)
                continue
            for (label, _, unit), hit in zip(FIGURES, hits):
                values[key + (label, unit)].append(float(hit[1]))
    return values


def main():
    values = collect(sys.argv[1:])
    if not values:
        raise SystemExit("no samples found")
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Corner, setting\n     - Figure\n     - Samples\n     - Mean\n     - Sigma\n"
          "     - Lowest\n     - Highest\n     - Mean +- 3 sigma")
    for (corner, fsel, label, unit), data in sorted(values.items()):
        data = np.array(data)
        mean, sigma = data.mean(), data.std(ddof=1)
        print(f"   * - {corner}, {fsel} Hz\n     - {label}\n     - {len(data)}\n"
              f"     - {mean:+.2f}{unit}\n     - {sigma:.2f}{unit}\n     - {data.min():+.2f}{unit}\n"
              f"     - {data.max():+.2f}{unit}\n     - {mean - 3 * sigma:+.2f} to {mean + 3 * sigma:+.2f}{unit}")


if __name__ == "__main__":
    main()
