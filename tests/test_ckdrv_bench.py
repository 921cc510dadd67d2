import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

VDD = 1.8
LOAD = 38.5e-15
R_UP = 2e3
R_DOWN = 1e3


def run_deck(tmp_path, cells):
    """Run benches/ckdrv.sp at tt on the given cells, as signoff would, and read its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = (ROOT / "benches" / "ckdrv.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text(
        "ckdrv measurement check\n"
        f".lib {MODELS} tt\n"
        ".temp 25\n"
        f".param vdd={VDD}\n"
        f".include {cells}\n" + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+_(?:ps|pct|fj|mv))\s*=\s*(\S+)", result.stdout, re.M):
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ckdrv"), ROOT / "tests" / "cases" / "ideal_ckdrv.spice")


def test_delays_follow_the_rc_of_each_edge(ideal):
    down = math.log(2) * R_DOWN * LOAD * 1e12
    up = math.log(2) * R_UP * LOAD * 1e12
    assert ideal["clk_to_ckn_fall_ps"] == pytest.approx(down, rel=0.03)
    assert ideal["clk_to_ckn_rise_ps"] == pytest.approx(up, rel=0.03)
    assert ideal["clk_to_ckp_rise_ps"] == pytest.approx(down + up, rel=0.03)
    assert ideal["clk_to_ckp_fall_ps"] == pytest.approx(up + down, rel=0.03)
    assert ideal["clk_to_ckn_ps"] == pytest.approx(up, rel=0.03)


def test_edges_follow_the_rc_of_each_edge(ideal):
    fall = math.log(9) * R_DOWN * LOAD * 1e12
    rise = math.log(9) * R_UP * LOAD * 1e12
    for phase in ("ckn", "ckp"):
        assert ideal[f"{phase}_rise_ps"] == pytest.approx(rise, rel=0.03)
        assert ideal[f"{phase}_fall_ps"] == pytest.approx(fall, rel=0.03)
        assert ideal[f"{phase}_balance_pct"] == pytest.approx(200 * (rise - fall) / (rise + fall), rel=0.03)


def test_energy_is_cv2_of_both_phases(ideal):
    expected = 2 * LOAD * VDD ** 2 * 1e15
    assert ideal["driver_energy_fj"] == pytest.approx(expected, rel=0.03)


def test_missing_cell_makes_the_run_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell here\n")
    with pytest.raises(AssertionError):
        run_deck(tmp_path, empty)
