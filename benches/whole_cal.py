#!/usr/bin/env python3
"""Whole circuit and logic from power-up through a complete search, then the filter at its code.

The circuit is the one of benches/whole_step.sp. The reference runs 25% low,
beyond the corners, so the search must move the code well away from the
typical one; a run that ends without cal_done, or with cal_err, fails.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lib import calibrate, circuit, measure, oscillator_check  # noqa: E402
from benches.lib.ngspice import NgspiceError, run_batch  # noqa: E402
from model import search  # noqa: E402

IREF = "0.75n"
CAL_EN_S = 1e-3        # tcal of whole_step.sp
LOGIC = ROOT / "build" / "ligaf_cal.vvp"
WAVE = "whole_cal_oscillator.txt"


def stop_s():
    """cal_en, then the longest search (the wait and every race held to its window), and 1 ms to spare."""
    constants = search.read_constants()
    race = constants.settle_cycles + max(constants.target_cycles) + constants.sync_stages + 2
    cycles = 4 + constants.wait_cycles + search.BITS * race
    return CAL_EN_S + cycles * search.CLOCK_S + 1e-3


def search_deck(env):
    text = (ROOT / "benches" / "whole_step.sp").read_text()
    circuit_part = text.split("\n.control", 1)[0]
    title, body = circuit_part.split("\n", 1)

    # ngspice lower-cases the d_cosim path, so the logic is linked under a lower-case name
    link = Path(env["dir"]) / "ligaf_cal.vvp"
    if not LOGIC.exists():
        raise circuit.BenchError(f"{LOGIC} is missing: run make logic")
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    body = body.replace("$ROOT/spice/", f"{ROOT}/spice/")
    body, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["ligaf_cal.vvp"]', body)
    body, iref_count = re.subn(r"\.param iref=\S+", f".param iref={IREF}", body)
    if count != 1 or iref_count != 1:
        raise circuit.BenchError("whole_step.sp no longer has one d_cosim model and one iref parameter")

    bits = [f"code{k}" for k in range(8)]
    trials = [f"trial{k}" for k in range(8)]
    probe = oscillator_check.Probe(env["netlist"])
    checked = [name for name in probe.vectors() if name not in ("v(dvdd)", "v(osc_run)")]
    control = ["save v(dvdd) v(cal_done) v(cal_err) v(osc_run) " + " ".join(f"v({bit})" for bit in bits + trials),
               "save " + " ".join(checked),
               f"option trtol={calibrate.TRUNCATION_TOLERANCE} chgtol={calibrate.CHARGE_TOLERANCE:g}",
               f"tran 1u {stop_s():g} 0 {calibrate.LONGEST_STEP_S:g}",
               "let trial_code = " + " + ".join(f"{2 ** k}*(v({bit}) gt v(dvdd)/2)" for k, bit in enumerate(trials)),
               "let filter_code = " + " + ".join(f"{2 ** k}*(v({bit}) gt v(dvdd)/2)" for k, bit in enumerate(bits)),
               "let done_level = v(cal_done) gt v(dvdd)/2",
               "let run_level = v(osc_run) gt v(dvdd)/2",
               "set wr_singlescale",
               "wrdata whole_trace.txt trial_code filter_code run_level done_level",
               "set wr_vecnames",
               f"wrdata {WAVE} " + " ".join(probe.vectors()),
               "let half = v(dvdd)[0]/2",
               "let last = length(time) - 1",
               "let whole_code = " + " + ".join(f"{2 ** k}*(v({bit})[last] gt half)" for k, bit in enumerate(bits)),
               "let whole_done = v(cal_done)[last] gt half",
               "let whole_err = v(cal_err)[last] gt half",
               "meas tran done_at when v(cal_done)=half rise=1",
               "print whole_code whole_done whole_err"]
    lines = [title.replace("from power-up through the first search step", "from power-up through a whole search"),
             f".include {env['header']}", f".include {env['netlist']}", body,
             ".control", "set num_threads=1"] + control + [".endc", ".end"]
    return circuit.write(env, "whole_cal.sp", "\n".join(lines) + "\n"), probe


def ac_deck(env, fsel, code):
    body = circuit.top_level(fsel, code, iref=IREF)
    control = [f"ac dec 50 {fsel / 100:g} {fsel * 30:g}",
               "let gain = mag(v(outp)-v(outn))",
               "wrdata whole_ac.txt gain"]
    return circuit.write(env, "whole_ac.sp", circuit.deck("LIGAF filter at the code the logic chose", env, body, control))


def main():
    env = circuit.environment()
    fsel = circuit.setting(os.environ.get("SIGNOFF_FSEL", "150"))

    deck, probe = search_deck(env)
    found = run_batch(deck, env["dir"])
    verdict = probe.judge(oscillator_check.read_table(Path(env["dir"]) / WAVE))
    print(f"flips_judged = {verdict.flips}")
    print(f"flip_mv = {verdict.flip_mv:.3f}")
    print(f"slope_ratio = {verdict.slope_ratio:.3f}")
    for name in ("whole_code", "whole_done", "whole_err", "done_at"):
        if name not in found:
            raise circuit.BenchError(f"the whole-circuit run printed no {name}")
    code = int(found["whole_code"])
    print(f"whole_code = {code}")
    print(f"cal_time_ms = {found['done_at'] * 1e3 - 1:.2f}")
    if found["whole_done"] != 1 or found["whole_err"] != 0:
        raise circuit.BenchError(f"calibration ended with cal_done {found['whole_done']:g}, cal_err {found['whole_err']:g}")

    run_batch(ac_deck(env, fsel, code), env["dir"])
    table = Path(env["dir"]) / "whole_ac.txt"
    freq, gain = calibrate.read_wrdata(table)
    fc, ripple = calibrate.cutoff_and_ripple(freq, gain)
    print(f"cutoff_hz = {fc:.2f}")
    print(f"ripple_db = {ripple:.3f}")
    print(f"fc_err_pct = {measure.fc_err_pct(fc, fsel):.3f}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {circuit.processor_seconds():.1f}")
    except (circuit.BenchError, NgspiceError, ValueError, OSError) as error:
        print(f"whole_cal failed: {error}", file=sys.stderr)
        sys.exit(1)
