import math
import re
from pathlib import Path
from typing import Callable, NamedTuple, Optional, Tuple, Union

RTL = Path(__file__).resolve().parent.parent / "rtl" / "ligaf_cal.sv"
CLOCK_S = 1 / 32768
BITS = 8
FREQUENCIES = (50, 150, 300)

Periods = Union[None, float, Tuple[float, float]]


class Constants(NamedTuple):
    typical_code: Tuple[int, int, int]  # by setting: 50, 150, 300 Hz
    target_cycles: Tuple[int, int, int]
    edges: Tuple[int, int, int]
    wait_cycles: int
    settle_cycles: int
    sync_stages: int


class Step(NamedTuple):
    trial: int
    period: float  # steady period, s
    kept: bool
    cycles: int  # clock cycles from release to the decision


class Result(NamedTuple):
    code: int
    err: bool
    steps: list
    time_s: float  # from the clock edge that takes cal_en to cal_done or cal_err


# RTL CONSTANTS
def _localparam(text: str, name: str, path: Path) -> int:
    line = re.compile(rf"^\s*localparam\b[^=;]*\b{name}\s*=\s*(.*?)\s*;", re.M)
    found = line.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one localparam {name}, found {len(found)}")
    number = re.fullmatch(r"(?:\d*'d)?(\d+)", found[0].replace("_", ""))
    if number is None:
        raise ValueError(f"{path}: localparam {name} = {found[0]!r} is not a decimal number")
    return int(number.group(1))


def read_constants(path: Union[str, Path] = RTL) -> Constants:
    path = Path(path)
    text = path.read_text()

    def per_setting(prefix):
        return tuple(_localparam(text, f"{prefix}_{hz}", path) for hz in FREQUENCIES)

    constants = Constants(
        typical_code=per_setting("TYPICAL_CODE"),
        target_cycles=per_setting("TARGET_CYCLES"),
        edges=per_setting("EDGES"),
        wait_cycles=_localparam(text, "WAIT_CYCLES", path),
        settle_cycles=_localparam(text, "SETTLE_CYCLES", path),
        sync_stages=_localparam(text, "SYNC_STAGES", path),
    )

    if not all(0 < code < 2**BITS for code in constants.typical_code):
        raise ValueError(f"{path}: typical codes {constants.typical_code} outside 1..255")
    if not all(count > 0 for count in constants.target_cycles + constants.edges):
        raise ValueError(f"{path}: target cycles and edge counts must be positive")
    return constants


def setting_of(fsel: int) -> int:
    """Setting index from the fsel pins (0 to 3, 3 as 2) or the cutoff in Hz."""
    if fsel in FREQUENCIES:
        return FREQUENCIES.index(fsel)
    if fsel in (0, 1, 2, 3):
        return min(fsel, 2)
    raise ValueError(f"fsel {fsel} is neither a pin value nor one of {FREQUENCIES} Hz")


def window_s(fsel: int, constants: Optional[Constants] = None) -> float:
    constants = constants or read_constants()
    return constants.target_cycles[setting_of(fsel)] * CLOCK_S


def boundary_s(fsel: int, first_extra_s: float = 0.0, constants: Optional[Constants] = None) -> float:
    """Steady period at which a trial's M-th edge lands on target cycle N.

    The first period is the steady one plus first_extra_s. A shorter period loses the race.
    """
    constants = constants or read_constants()
    setting = setting_of(fsel)
    return (constants.target_cycles[setting] * CLOCK_S - first_extra_s) / constants.edges[setting]


# RACE
def edges_before(t: float, period: float, first: float) -> int:
    """Edges of the divided wave before time t. Edge k comes at first + (k - 1) period."""
    if not math.isfinite(first) or t <= first:
        return 0
    if not math.isfinite(period):
        return 1
    return math.ceil((t - first) / period)


def race(period: float, first: float, edges: int, target: int, sync_stages: int) -> Tuple[bool, int, int]:
    """Lost or kept, the cycle of the decision, and the edges seen.

    The divided wave is sampled on every clock edge after release, and a change
    between two samples is one edge. Two edges in one clock period cancel, as
    they do in the synchroniser. An edge sampled on cycle j is counted on
    cycle j + sync_stages, and the window stays open for those extra cycles,
    so the race is lost when the M-th edge is sampled by cycle N.
    """
    level = 0
    seen = 0
    for cycle in range(1, target + 1):
        sample = edges_before(cycle * CLOCK_S, period, first) % 2
        if sample != level:
            level = sample
            seen += 1
            if seen == edges:
                return True, cycle + sync_stages, seen
    return False, target + sync_stages, seen


def _periods(value: Periods) -> Tuple[float, float]:
    if value is None:
        return math.inf, math.inf
    if isinstance(value, tuple):
        return float(value[0]), float(value[1])
    return float(value), float(value)


# SEARCH
def search(period: Callable[[int], Periods], fsel: int, constants: Optional[Constants] = None) -> Result:
    """Successive approximation of the DAC code, as ligaf_cal runs it.

    period(trial) gives the oscillator's steady and first periods in seconds,
    as a pair, or one period for both, or None for an oscillator that never
    fires. A faster oscillator than the target means a trial code too high.
    """
    constants = constants or read_constants()
    setting = setting_of(fsel)
    edges = constants.edges[setting]
    target = constants.target_cycles[setting]

    code = 0
    steps = []
    cycles = constants.wait_cycles
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        steady, first = _periods(period(trial))
        lost, decided, seen = race(steady, first, edges, target, constants.sync_stages)
        cycles += constants.settle_cycles + decided

        if bit == BITS - 1 and seen == 0:
            steps.append(Step(trial, steady, True, decided))
            return Result(constants.typical_code[setting], True, steps, cycles * CLOCK_S)

        if not lost:
            code = trial
        steps.append(Step(trial, steady, not lost, decided))

    return Result(code, False, steps, cycles * CLOCK_S)
