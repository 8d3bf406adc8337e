"""A mismatch sample keeps its draws from the search to the measurement."""
import os
from pathlib import Path

import pytest

from benches.lib import calibrate
from model import search
from benches.lib.ngspice import Simulator

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_diodes.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice",
          "rescap/res_typical__cap_typical.spice"]
CELLS = ["ligaf_s1", "ligaf_s2", "ligaf_cmfb", "ligaf_bias", "ligaf_dac", "ligaf_osc", "ligaf_comp", "ligaf_lvlup"]
DEVICES = ["@m.xligaf.xdac.xmo1b7.msky130_fd_pr__pfet_01v8[vth]",
           "@m.xligaf.xfilter.xs1.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]"]


@pytest.fixture
def environment(tmp_path):
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.exists()]
    assert not missing, f"run make first: {missing}"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
                                + [f".include {KIT / name}" for name in MODELS]
                                + [".temp 27", ".param vdd=1.0", ".param dvdd=1.8"]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in netlists))
    return dict(header=str(header), netlist=str(netlist), dir=str(tmp_path), vdd="1.0", dvdd="1.8",
                temp="27", corner="tt", fsel="150")


def draws(simulator):
    simulator.command("op")
    return [simulator.value(device) for device in DEVICES]


def test_search_and_measurement_see_one_draw(environment):
    with calibrate.open_simulator(dict(environment, seed="3"), 150, "draws") as simulator:
        before = draws(simulator)
        for trial in (128, 64, 96):
            simulator.alter("trial", trial)
            simulator.reset()
        calibrate.filter_response(simulator, 96, 150)

        # the same bias as before, so that only a new draw could move vth
        typical = search.read_constants().typical_code[search.setting_of(150)]
        for name, value in (("code", typical), ("trial", typical), ("en", 1), ("run", 1)):
            simulator.alter(name, value)
        simulator.reset()
        after = draws(simulator)
    assert after == pytest.approx(before, rel=1e-12)

    with calibrate.open_simulator(dict(environment, seed="3"), 150, "again") as simulator:
        assert draws(simulator) == pytest.approx(before, rel=1e-12)

    with calibrate.open_simulator(dict(environment, seed="4"), 150, "other") as simulator:
        other = draws(simulator)
    assert all(a != pytest.approx(b, rel=1e-6) for a, b in zip(other, before))
