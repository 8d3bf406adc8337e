import re
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ligaf.limits.toml"
RES_PARAMETERS = {"nom": "nom", "high": "high", "low": "low"}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


class CornerError(ValueError):
    pass


def corners(path=LIMITS):
    """The locked corners by name."""
    with open(path, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def header(text, corner):
    """A header of the kit's models moved to another corner of the locked file.

    A bench that no corner bears on gets one header from signoff, and the
    logic's bench needs the model at all three.
    """
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rules = [
        (r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
        (r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice"),
        (r"corners/\w+\.spice", f"corners/{process}.spice"),
        (r"corners/\w+/specialized_cells", f"corners/{process}/specialized_cells"),
        (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice", lambda m: f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}{m.group(1) or ''}.spice"),
        (r"^\.temp .*$", f".temp {corner['temp']:g}"),
        (r"^\.param vdd=.*$", f".param vdd={corner['vdd']:g}"),
        (r"^\.param dvdd=.*$", f".param dvdd={corner['params']['dvdd']:g}"),
        (r"^\* \w+$", f"* {corner['name']}"),
    ]
    for pattern, replacement in rules:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count == 0:
            raise CornerError(f"the header has no line for {pattern}")
    return text
