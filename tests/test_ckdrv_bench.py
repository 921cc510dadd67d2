import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.pwl import pwl_level

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "ckdrv.sp"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

spec = importlib.util.spec_from_file_location("ckdrv_sizing", ROOT / "benches" / "ckdrv_sizing.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
bank = study.bank

VDD = 1.8
CKN_LOAD = 6 * 6e-15
CKP_LOAD = 6 * 4e-15
R_UP = 2e3
R_DOWN = 1e3
R_CORE = 1e6


def run_deck(folder, cells, corner="tt", vdd=VDD, temp=25):
    """Run benches/ckdrv.sp on the given cells as signoff would, and read its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = DECK.read_text().split("\n", 1)[1]
    deck = folder / "run.sp"
    deck.write_text(
        "ckdrv measurement check\n"
        f".lib {MODELS} {corner}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".include {cells}\n" + body)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=900, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.M):
        if name.endswith(("_ps", "_pct", "_fj", "_samples")):
            figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ckdrv"), CASES / "ckdrv_ideal_cells.spice")


# hand calculations on the ideal cells

def test_every_sample_of_the_ideal_flip_flops_is_right(ideal):
    assert ideal["wrong_samples"] == 0


def test_balance_follows_the_two_resistors(ideal):
    # 10-90 % edges are ln 9 R C, so the mismatch is 200 (2 - 1) / (2 + 1) %
    assert ideal["ckn_balance_pct"] == pytest.approx(200 / 3, rel=0.03)
    assert ideal["ckp_balance_pct"] == pytest.approx(200 / 3, rel=0.03)


def test_closing_and_lags_follow_the_rc_of_each_edge(ideal):
    ckn_fall = math.log(2) * R_DOWN * CKN_LOAD * 1e12
    ckp_rise = ckn_fall + math.log(2) * R_UP * CKP_LOAD * 1e12
    assert ideal["closed_ps"] == pytest.approx(ckp_rise, rel=0.03, abs=1.0)
    assert ideal["lag_rise_ps"] == pytest.approx(math.log(2) * R_UP * CKP_LOAD * 1e12, rel=0.03, abs=1.0)
    assert ideal["lag_fall_ps"] == pytest.approx(math.log(2) * R_DOWN * CKP_LOAD * 1e12, rel=0.03, abs=1.0)


def test_energies_are_cv2_of_both_phases_and_the_supply_resistors(ideal):
    driver = (CKN_LOAD + CKP_LOAD) * VDD ** 2 * 1e15
    cores = 6 * VDD ** 2 / R_CORE * 1e-9 * 1e15
    assert ideal["driver_energy_fj"] == pytest.approx(driver, rel=0.02)
    assert ideal["cores_energy_fj"] == pytest.approx(cores, rel=0.05)
    total = ideal["driver_energy_fj"] + ideal["cores_energy_fj"] + ideal["tree_energy_fj"]
    assert ideal["energy_fj"] == pytest.approx(total)


def test_the_sum_is_the_moment_the_ideal_master_closes(ideal):
    # The ideal master closes when CKN falls through VDD/2, so the data may return from
    # then on: the tree delay plus ln 2 R C of CKN, within one step of the search.
    step = study.SEARCH_TOP_NS * 1e3 / 2 ** 7
    closes = ideal["tree_ps"] + math.log(2) * R_DOWN * CKN_LOAD * 1e12
    assert ideal["r16_sum_ps"] == pytest.approx(closes, abs=step + 3)
    lag = math.log(2) * R_UP * CKP_LOAD * 1e12
    assert ideal["hold_ps"] == pytest.approx(-lag, abs=step + 3)


def test_a_missing_cell_makes_the_run_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell here\n")
    with pytest.raises(AssertionError):
        run_deck(tmp_path, empty)


def test_cores_that_never_capture_leave_the_sum_unprinted(tmp_path):
    # Q of these stand-ins is tied low, so the top of the search fails and no sum is printed
    figures = run_deck(tmp_path, CASES / "dice_bank_ideal_cells.spice")
    assert "r16_sum_ps" not in figures and "hold_ps" not in figures
    assert figures["wrong_samples"] == sum(bank.expected_bit(bit, cycle) for bit in range(bank.BITS)
                                           for cycle in range(1, bank.SAMPLED + 1))


# the deck's sources against the study's

def sources(text, prefix):
    return [line for line in text.splitlines() if re.match(rf"{prefix}\d ", line)]


def test_the_bank_data_is_the_study_data_with_the_data_toggling():
    deck = DECK.read_text()
    for bit, line in enumerate(sources(deck, "vd")):
        ours = bank.data_source(bit, node=f"s{bit}", gate="1-search")
        for time in [0.1 + 0.05 * step for step in range(180)]:
            for search in (0, 1):
                assert pwl_level(line, time, vdd=VDD, search=search) == pytest.approx(pwl_level(ours, time, vdd=VDD, search=search)), (bit, time)


def test_the_search_data_is_the_study_search_data():
    deck = DECK.read_text()
    assert sources(deck, "vs") == [study.search_source(bit) for bit in range(bank.BITS)]
    assert f"  tran 2p {study.SEARCH_STOP_NS:g}n" in deck.splitlines()
    assert f"  meas tran h0 find v(q0) at={study.SEARCH_READ_NS:g}n" in deck.splitlines()


# the study's energy against the bench deck's, on the same extracted netlists

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/swathbank.toml", "--to", str(folder),
                             "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_the_study_energy_agrees_with_the_bench_deck(tmp_path, extracted):
    sizing = study.Sizing(*(count for stage in study.STAGES for count in
                            (bank.CKDRV_1[stage]["n"][0], bank.CKDRV_1[stage]["p"][0])))
    cells = study.study_cells(extracted / "swb_dice_1.spice", extracted / "swb_ckdrv_1.spice")
    results, _ = study.run_corner(study.CORNERS["tt"], [sizing], tmp_path / "study", MODELS, cells, search=False)
    figures, _ = results[sizing]

    both = tmp_path / "cells.spice"
    both.write_text(cells)
    (tmp_path / "bench").mkdir()
    bench = run_deck(tmp_path / "bench", both)
    assert figures.total_fj == pytest.approx(bench["energy_fj"], rel=0.02)
    assert figures.driver_fj == pytest.approx(bench["driver_energy_fj"], rel=0.02)
    assert figures.ckn_balance_pct == pytest.approx(bench["ckn_balance_pct"], abs=1.0)
    assert figures.ckp_balance_pct == pytest.approx(bench["ckp_balance_pct"], abs=1.0)
