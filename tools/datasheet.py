#!/usr/bin/env python3
"""Make the datasheet's runs, then its curves (doc/*.png) and its table of error terms (doc/error_terms.rst)."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss", "ff")
SETTINGS = (50, 150, 300)
IREFS = {"075": "0.75 nA", "100": "1 nA", "125": "1.25 nA"}
TERMS = ["dac", "drain_conductance", "threshold", "comparator_delay", "reset", "clock_quantisation"]
S1_LAYOUT_UM2 = 76301   # the drawn ligaf_s1, as signoff run signoff/ligaf_s1.toml reports it
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def sim(*args):
    command = ["signoff", "sim", "signoff/ligaf.toml", *args]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def folder(bench, corner, **at):
    found = sorted((RUNS / "blocks" / "spec" / bench).glob(f"{corner}*"))
    for name, value in at.items():
        found = [path for path in found if f"{name}_{value}" in path.name]
    if len(found) != 1:
        raise SystemExit(f"expected one run of {bench} at {corner} {at}, found {[p.name for p in found]}")
    return found[0]


def figures(path):
    """The "name = value" lines of a command's log; a name printed again keeps its first value."""
    found = {}
    for line in (path / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), float(match.group(2)))
    return found


def all_figures(path):
    found = {}
    for line in (path / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


# CURVES
def gain_plot():
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    colours = {50: "tab:blue", 150: "tab:green", 300: "tab:red"}
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for fsel in SETTINGS:
        for corner in CORNERS:
            data = np.loadtxt(folder("calibrated", corner, fsel=fsel) / "response_100.txt")
            axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), styles[corner], color=colours[fsel],
                          label=f"{fsel} Hz {corner}" if fsel == 150 or corner == "tt" else None)
    axes.set_xlim(1, 3000)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Calibrated gain, iref 1 nA (solid tt, dashed ss, dotted ff)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "gain.png")


def noise_plot():
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        data = np.loadtxt(folder("noise", corner) / "noise_density.txt")
        gain = figures(folder("noise", corner))["passband_gain"]
        axes.loglog(data[:, 0], 1e9 * data[:, 1] / gain, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise / passband gain (nV/rtHz)")
    axes.set_title("Output noise density, 150 Hz setting, s1 extracted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "noise_density.png")


def calibration_plot():
    runs = sorted((RUNS / "whole" / "spec" / "whole_cal").glob("tt*"))
    if len(runs) != 1:
        raise SystemExit(f"expected one whole_cal run at tt, found {runs}")
    with open(runs[0] / "whole_trace.txt") as table:
        table.readline()
        data = np.loadtxt(table)
    t = 1e3 * data[:, 0]
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.step(t, data[:, 1], where="post", label="trial code (oscillator)")
    axes.step(t, data[:, 2], where="post", label="code (filter)")
    axes.fill_between(t, 0, 255 * data[:, 3], step="post", alpha=0.15, color="tab:grey", label="osc_run")
    axes.plot(t, 255 * data[:, 4], color="tab:red", lw=0.8, label="cal_done")
    axes.set_xlabel("time from power-up (ms)")
    axes.set_ylabel("code")
    axes.set_ylim(0, 260)
    axes.set_title("Whole circuit and logic at tt, 150 Hz, iref 0.75 nA (whole_cal)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, "calibration_trace.png")


def ecg_plot():
    data = np.loadtxt(folder("ecg", "tt") / "ecg_waveforms.txt")
    t = data[:, 0]
    shown = t >= 0.8
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(t[shown], 1e3 * data[shown, 1], color="tab:grey", lw=0.8, label="input")
    axes.plot(t[shown], 1e3 * data[shown, 2], color="tab:blue", label="filter, transistors")
    axes.plot(t[shown], 1e3 * data[shown, 3], "--", color="tab:red", lw=0.9, label="ideal Chebyshev")
    axes.set_xlabel("time (s)")
    axes.set_ylabel("differential (mV)")
    rms = figures(folder("ecg", "tt"))["rms_diff_pct"]
    axes.set_title(f"ECG-like record at code 100, tt: difference {rms:.2f}% rms", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, "ecg.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/{name}")


# SPREAD BEFORE CALIBRATION, POWER AND AREA BY BLOCK
def model_run(corner, fsel):
    found = sorted((RUNS / "model" / "spec" / "model").glob(f"{corner}_fsel_{fsel}*"))
    if len(found) != 1:
        raise SystemExit(f"expected one model run at {corner} {fsel} Hz, found {found}")
    return figures(found[0])


def spread_table():
    lines = [".. Generated by tools/datasheet.py from the model runs it makes; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Setting", "     - Typical code"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for fsel in SETTINGS:
        lines += [f"   * - {fsel} Hz", f"     - {typical_code(fsel)}"]
        lines += [f"     - {model_run(corner, fsel)['fc_typical_err_pct']:+.1f}%" for corner in CORNERS]
    (DOC / "spread.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/spread.rst")


def typical_code(fsel):
    sys.path.insert(0, str(ROOT))
    from model import search
    return search.read_constants().typical_code[search.setting_of(fsel)]


def power_table():
    blocks = ["bias", "dac", "s1", "s2", "cmfb1", "cmfb2", "osc", "compa", "compb", "lvlupa", "lvlupb"]
    lines = [".. Generated by tools/datasheet.py from the model runs it makes; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Block"] + [f"     - {c} (nW)" for c in CORNERS]
    for block in blocks:
        lines += [f"   * - {block}"] + [f"     - {model_run(c, 150)[f'power_{block}_nw']:.2f}" for c in CORNERS]
    lines += ["   * - sum"] + [f"     - {sum(model_run(c, 150)[f'power_{b}_nw'] for b in blocks):.2f}" for c in CORNERS]
    (DOC / "power_by_block.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/power_by_block.rst")


def drawn_areas(cell):
    """MIM and gate area of a cell's schematic netlist, in um2."""
    sys.path.insert(0, str(ROOT))
    from benches.lib import netlist
    text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text().lower()
    mim = gates = 0.0
    for line in netlist._lines(text):
        words = line.split()
        sizes = dict(re.findall(r"\b(w|l|mult)=([0-9.e+-]+)", line))
        if not words[0].startswith("x") or "w" not in sizes:
            continue
        area = float(sizes["w"]) * float(sizes["l"]) * float(sizes.get("mult", 1))
        if netlist.MIM in words:
            mim += area
        elif netlist.NFET in words or netlist.PFET in words:
            gates += area
    return mim, gates


def area_table(s1_layout_um2):
    cells = ["ligaf_s1", "ligaf_s2", "ligaf_cmfb", "ligaf_cmfb", "ligaf_bias", "ligaf_dac", "ligaf_osc",
             "ligaf_comp", "ligaf_comp", "ligaf_lvlup", "ligaf_lvlup"]
    mim, gates = drawn_areas("ligaf_s1")
    factor = s1_layout_um2 / (mim + gates)
    lines = [".. Generated by tools/datasheet.py from the schematic netlists and the drawn s1; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - MIM (um2)", "     - Gates (um2)",
             "     - Area (um2)", "     - Source"]
    total = 0.0
    for cell in cells:
        mim, gates = drawn_areas(cell)
        area = s1_layout_um2 if cell == "ligaf_s1" else factor * (mim + gates)
        total += area
        source = "layout" if cell == "ligaf_s1" else f"estimate, {factor:.2f} x (MIM + gates)"
        lines += [f"   * - {cell}", f"     - {mim:,.0f}", f"     - {gates:,.0f}", f"     - {area:,.0f}", f"     - {source}"]
    lines += ["   * - analog total", "     -", "     -", f"     - {total:,.0f}", "     - s1 drawn, the rest estimated"]
    (DOC / "area_by_block.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/area_by_block.rst")


# ERROR TERMS
def error_table():
    """Each term's change from tt, which adds up with tt's own error to the model's error at the corner."""
    lines = [".. Generated by tools/datasheet.py from the calibrated runs it makes; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Setting, iref", "     - Corner"] + [f"     - {name.replace('_', ' ')}" for name in TERMS] + [
             "     - tt error", "     - Sum", "     - Model", "     - Transistors"]
    for fsel in SETTINGS:
        reference = figures(folder("calibrated", "tt", fsel=fsel))
        for suffix, iref in IREFS.items():
            for corner in CORNERS:
                found = figures(folder("calibrated", corner, fsel=fsel))
                deltas = [found[f"term_{name}_{suffix}"] - reference[f"term_{name}_{suffix}"] for name in TERMS]
                base = math.log(1 + reference[f"model_fc_err_pct_{suffix}"] / 100) * 100
                total = 100 * (math.exp((base + sum(deltas)) / 100) - 1)
                model = found[f"model_fc_err_pct_{suffix}"]
                transistor = all_figures(folder("calibrated", corner, fsel=fsel))["fc_err_pct"][list(IREFS).index(suffix)]
                row = [f"{fsel} Hz, {iref}", corner] + [f"{d:+.2f}" for d in deltas] + [
                    f"{reference[f'model_fc_err_pct_{suffix}']:+.2f}", f"{total:+.2f}", f"{model:+.2f}", f"{transistor:+.2f}"]
                lines.append("   * - " + row[0])
                lines += [f"     - {cell}" for cell in row[1:]]
    (DOC / "error_terms.rst").write_text("\n".join(lines) + "\n")
    print("wrote doc/error_terms.rst")


def main():
    if "--plots-only" not in sys.argv:
        sim("calibrated", "noise", "ecg", "--corner", ",".join(CORNERS), "--samples", "0", "--out", str(RUNS / "blocks"))
        sim("whole_cal", "--corner", "tt", "--out", str(RUNS / "whole"))
        sim("model", "--corner", ",".join(CORNERS), "--at", "fsel=50,150,300", "--out", str(RUNS / "model"))
    gain_plot()
    noise_plot()
    calibration_plot()
    ecg_plot()
    error_table()
    spread_table()
    power_table()
    area_table(S1_LAYOUT_UM2)
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), str(ROOT / "tools" / "plot_layout.py")], cwd=ROOT, check=True)


if __name__ == "__main__":
    main()
