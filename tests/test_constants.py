"""The decks' race constants are the RTL's."""
import re
from pathlib import Path

from model import search

ROOT = Path(__file__).resolve().parent.parent


def test_whole_step_uses_the_rtl_race():
    text = (ROOT / "benches" / "whole_step.sp").read_text()
    constants = search.read_constants()
    setting = search.setting_of(150)
    edges = int(re.search(r"race_edges ge (\d+)", text).group(1))
    windows = {int(value) for value in re.findall(r"(\d+)/32768", text) if int(value) > 6}
    assert edges == constants.edges[setting]
    assert windows == {constants.target_cycles[setting]}
