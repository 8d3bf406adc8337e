"""Bench circuit around the ligaf top level, shared by the command benches."""
import os
import resource
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = {50: (0, 0), 150: (0, 1), 300: (1, 0)}   # fsel: (rng1, rng0)
SOURCE_OHMS = 1e6        # input source impedance
LOAD_FARADS = 1e-12      # gate load, a side
LOGIC_OHMS = 10e3        # logic driver and wire
LOGIC_FARADS = 20e-15
EDGE_SECONDS = 100e-9


LEVELS = ["ligaf_filter.spice", "ligaf.spice"]


class BenchError(RuntimeError):
    pass


def environment():
    """The corner and run folder that signoff hands a command."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_DVDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}
    seed = os.environ.get("SIGNOFF_SEED", "")
    env["seed"] = seed if seed.isdigit() else ""
    env["fsel"] = os.environ.get("SIGNOFF_FSEL", "")
    return env


def setting(fsel):
    fsel = int(float(fsel))
    if fsel not in SETTINGS:
        raise BenchError(f"no setting for fsel = {fsel}")
    return fsel


def bit_params(name, value):
    """A code as a .param and its bits as dependent parameters, so alterparam moves all."""
    lines = [f".param {name}={value}"]
    for k in range(8):
        lines.append(f".param {name}{k}={{floor({name}/{2 ** k})-2*floor({name}/{2 ** (k + 1)})}}")
    return lines


def logic_input(pin, level):
    """A dvdd-level logic line driven through a real source impedance."""
    return [f"v{pin} {pin}_drive 0 {level}",
            f"r{pin} {pin}_drive {pin} {LOGIC_OHMS:g}",
            f"c{pin} {pin} 0 {LOGIC_FARADS:g}"]


def top_level(fsel, code, trial=None, osc_en=0, osc_run=0, iref="1n",
              avdd="{vdd}", inputs=None):
    """Netlist lines of the ligaf top with its sources and loads.

    code, trial, osc_en and osc_run are parameters (alterparam code=...).
    inputs gives the two input sources' values; by default both sit at the
    common mode with opposite half-unit ac drives and sines of peak amp at fin.
    """
    rng1, rng0 = SETTINGS[setting(fsel)]
    trial = code if trial is None else trial
    lines = ["* SUPPLIES AND REFERENCE",
             f"vavdd avdd 0 {avdd}",
             "vdvdd dvdd 0 {dvdd}",
             f"iiref avdd iref {iref}",
             "", "* LOGIC LINES"]
    lines += bit_params("code", code) + bit_params("trial", trial)
    lines += [f".param rng0={rng0} rng1={rng1} en={osc_en} run={osc_run}"]
    pins = [f"code{k}" for k in range(8)] + [f"trial{k}" for k in range(8)]
    for pin in pins + ["rng0", "rng1"]:
        lines += logic_input(pin, f"{{dvdd*{pin}}}")
    lines += logic_input("osc_en", "{dvdd*en}") + logic_input("osc_run", "{dvdd*run}")
    plus, minus = inputs or ("dc 0 ac 0.5 sin(0 {amp} {fin})", "dc 0 ac -0.5 sin(0 {-amp} {fin})")
    lines += ["", "* INPUT AND LOAD",
              "* The driving stage sits on the filter's vcm, as the datasheet asks.",
              ".param amp=0 fin=50",
              "edriver driver_cm 0 vcm 0 1",
              f"vinp inp_drive driver_cm {plus}",
              f"vinn inn_drive driver_cm {minus}",
              f"rinp inp_drive inp {SOURCE_OHMS:g}",
              f"rinn inn_drive inn {SOURCE_OHMS:g}",
              f"coutp outp 0 {LOAD_FARADS:g}",
              f"coutn outn 0 {LOAD_FARADS:g}",
              "cosc osc_out 0 20f",
              "", "* DEVICE UNDER TEST",
              "xligaf avdd dvdd 0 iref inp inn outp outn vcm " + " ".join(pins)
              + " rng0 rng1 osc_en osc_run osc_out ligaf"]
    return lines


def deck(title, env, body, control):
    """A whole deck that simulates through signoff's header and netlist."""
    lines = [title,
             f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in LEVELS] + [""] + body + ["", ".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(env, name, text):
    path = Path(env["dir"]) / name
    path.write_text(text)
    return path


def processor_seconds():
    """User and system time of this process and of every simulator it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
