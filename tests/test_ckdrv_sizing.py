import importlib.util
import os
from pathlib import Path

import pytest

from tests.test_ckdrv_bench import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# benches/ is no package, so the study is loaded from its file
spec = importlib.util.spec_from_file_location("ckdrv_sizing", ROOT / "benches" / "ckdrv_sizing.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

FIRST = study.Sizing(8, 14, 6, 14)
SECOND = study.Sizing(8, 14, 8, 14)
TT_VDD = study.CORNERS["tt"].vdd
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def case(name):
    return (CASES / name).read_text()


def measures(**changes):
    values = {
        "d_ckn_fall": 80e-12, "d_ckn_rise": 80e-12, "d_ckp_rise": 140e-12, "d_ckp_fall": 140e-12,
        "e_ckn_rise": 90e-12, "e_ckn_fall": 90e-12, "e_ckp_rise": 60e-12, "e_ckp_fall": 60e-12,
        "i_driver": -230e-6, "i_tree": -50e-6,
    }
    values.update(changes)
    return values


def figures(ckn_ps=100.0, ckp_ps=150.0, ckn_pct=2.0, ckp_pct=3.0, driver_fj=400.0, tree_fj=80.0):
    return study.Figures(ckn_ps, ckp_ps, ckn_pct, ckp_pct, driver_fj, tree_fj)


def row(sizing=FIRST, tt=None, ss=None):
    return study.Row(sizing, tt or figures(), ss or figures())


# parsing

def test_a_good_output_gives_every_combination():
    results = study.parse_results(case("ckdrv_sizing_tt.out"), [FIRST, SECOND], TT_VDD)
    assert set(results) == {FIRST, SECOND}

    first = results[FIRST]
    assert first.clk_to_ckn_ps == pytest.approx(79.8633)
    assert first.clk_to_ckp_ps == pytest.approx(137.901)
    assert first.ckn_balance_pct == pytest.approx(abs(93.305 - 87.4406) / (93.305 + 87.4406) * 200)
    assert first.driver_energy_fj == pytest.approx(234.145e-6 * 1.8 * 1e-9 * 1e15)
    assert first.tree_energy_fj == pytest.approx(48.7364e-6 * 1.8 * 1e-9 * 1e15)


def test_a_missing_line_is_an_error():
    third = study.Sizing(10, 14, 6, 14)
    with pytest.raises(study.StudyError, match=r"2 result lines for 3 combinations, missing \(ckn_n=10"):
        study.parse_results(case("ckdrv_sizing_tt.out"), [FIRST, SECOND, third], TT_VDD)


def test_a_garbled_number_is_an_error():
    with pytest.raises(study.StudyError, match="d_ckn_rise is '7.98633E-1l', not a number"):
        study.parse_results(case("ckdrv_sizing_garbled.out"), [FIRST], TT_VDD)


def test_a_failed_measure_is_an_error():
    with pytest.raises(study.StudyError, match=r"ckp_n=8 .*failed measure: meas tran d_ckp_rise"):
        study.parse_results(case("ckdrv_sizing_failed_measure.out"), [SECOND], TT_VDD)


def test_an_empty_value_is_an_error_without_the_failed_line():
    text = "\n".join(line for line in case("ckdrv_sizing_failed_measure.out").splitlines()
                     if "failed!" not in line)
    with pytest.raises(study.StudyError, match="d_ckp_rise is '', not a number"):
        study.parse_results(text, [SECOND], TT_VDD)


def test_a_line_cut_short_is_garbled():
    text = case("ckdrv_sizing_tt.out").replace(" i_tree=-4.87364E-05", "")
    with pytest.raises(study.StudyError, match="garbled result line"):
        study.parse_results(text, [FIRST, SECOND], TT_VDD)


def test_a_repeated_line_is_an_error():
    text = case("ckdrv_sizing_tt.out")
    first_line = next(line for line in text.splitlines() if line.startswith("sizing "))
    with pytest.raises(study.StudyError, match="reported twice"):
        study.parse_results(text + first_line + "\n", [FIRST, SECOND], TT_VDD)


def test_a_combination_not_asked_for_is_an_error():
    with pytest.raises(study.StudyError, match="not asked for"):
        study.parse_results(case("ckdrv_sizing_tt.out"), [FIRST], TT_VDD)


def test_an_ngspice_error_on_stderr_is_an_error():
    study.check_errors("\n\n", "tt")
    with pytest.raises(study.StudyError, match="tt: ngspice reported 'Error: measure  d_ckp_rise"):
        study.check_errors("\nError: measure  d_ckp_rise  trig(TARG) : out of interval\n", "tt")


# worst picks

@pytest.mark.parametrize("fall, rise", [(120e-12, 90e-12), (90e-12, 120e-12)])
def test_the_slower_edge_sets_the_delay(fall, rise):
    result = study.figures(measures(d_ckn_fall=fall, d_ckn_rise=rise, d_ckp_rise=fall, d_ckp_fall=rise), TT_VDD)
    assert result.clk_to_ckn_ps == pytest.approx(120)
    assert result.clk_to_ckp_ps == pytest.approx(120)


@pytest.mark.parametrize("ckn_ps, ckp_ps", [(190.0, 150.0), (150.0, 190.0)])
def test_the_slower_phase_at_ss_sets_the_delay(ckn_ps, ckp_ps):
    candidate = row(tt=figures(ckn_ps=250, ckp_ps=250), ss=figures(ckn_ps=ckn_ps, ckp_ps=ckp_ps))
    assert candidate.worst_delay_ps == 190.0


@pytest.mark.parametrize("ckn_pct, ckp_pct", [(8.0, 3.0), (3.0, 8.0)])
def test_the_worse_phase_sets_the_balance(ckn_pct, ckp_pct):
    assert figures(ckn_pct=ckn_pct, ckp_pct=ckp_pct).worst_balance_pct == 8.0


@pytest.mark.parametrize("tt_pct, ss_pct", [(9.0, 4.0), (4.0, 9.0)])
def test_the_worse_corner_sets_the_balance(tt_pct, ss_pct):
    candidate = row(tt=figures(ckn_pct=1.0, ckp_pct=tt_pct), ss=figures(ckn_pct=ss_pct, ckp_pct=1.0))
    assert candidate.worst_balance_pct == 9.0


@pytest.mark.parametrize("rise, fall", [(110e-12, 90e-12), (90e-12, 110e-12)])
def test_balance_is_the_difference_over_the_mean(rise, fall):
    result = study.figures(measures(e_ckn_rise=rise, e_ckn_fall=fall), TT_VDD)
    assert result.ckn_balance_pct == pytest.approx(20.0)


# limits

LIMITS = study.Limits(max_delay_ps=200, max_balance_pct=10)


@pytest.mark.parametrize("delay_ps, passes", [(199.9, True), (200.1, False)])
def test_the_delay_limit(delay_ps, passes):
    assert study.meets(row(ss=figures(ckp_ps=delay_ps)), LIMITS) is passes
    assert study.meets(row(ss=figures(ckn_ps=delay_ps, ckp_ps=100)), LIMITS) is passes


@pytest.mark.parametrize("balance_pct, passes", [(9.9, True), (10.1, False)])
def test_the_balance_limit(balance_pct, passes):
    assert study.meets(row(tt=figures(ckn_pct=balance_pct)), LIMITS) is passes
    assert study.meets(row(ss=figures(ckp_pct=balance_pct)), LIMITS) is passes


# ranking

def test_ranking_by_energy_and_the_fastest_table_ignores_balance():
    cheap = row(study.Sizing(6, 10, 4, 10), tt=figures(driver_fj=300, tree_fj=60))
    dear = row(study.Sizing(12, 20, 10, 20), tt=figures(driver_fj=500, tree_fj=90))
    fast_unbalanced = row(study.Sizing(12, 10, 10, 20), tt=figures(driver_fj=450, tree_fj=90, ckn_pct=30),
                          ss=figures(ckn_ps=90, ckp_ps=120))
    rows = [dear, fast_unbalanced, cheap]

    passing = study.rank([candidate for candidate in rows if study.meets(candidate, LIMITS)])
    assert passing == [cheap, dear]
    assert study.fastest(rows)[0] == fast_unbalanced
    assert study.fastest(rows, count=2) == [fast_unbalanced, cheap]


def test_the_energy_ranked_is_the_one_with_the_tree_inverter():
    small_driver = row(study.Sizing(6, 10, 4, 10), tt=figures(driver_fj=300, tree_fj=120))
    small_total = row(study.Sizing(8, 10, 4, 10), tt=figures(driver_fj=320, tree_fj=60))
    assert study.rank([small_driver, small_total]) == [small_total, small_driver]


# deck writer

def test_the_deck_has_one_block_per_combination_and_one_corner_section():
    sizings = [FIRST, SECOND, study.Sizing(10, 16, 4, 12)]
    deck = study.write_deck(study.CORNERS["ss"], sizings, study.DEFAULT_WIRING, "/kit/sky130.lib.spice")
    lines = deck.splitlines()

    assert [line for line in lines if line.startswith(".lib")] == [".lib /kit/sky130.lib.spice ss"]
    assert ".temp 100" in lines and ".param vdd=1.6" in lines

    starts = [index for index, line in enumerate(lines) if line.startswith("alterparam ckn_n=")]
    blocks = [lines[index:index + 4] for index in starts]
    assert blocks == [[f"alterparam {name}={getattr(sizing, name)}" for name in study.DEFAULT_GRID]
                      for sizing in sizings]
    assert sum(line.startswith("alterparam") for line in lines) == 4 * len(sizings)
    for command in ("reset", "run", "destroy all"):
        assert lines.count(command) == len(sizings)
    assert sum(line.startswith('echo "sizing ') for line in lines) == len(sizings)


def test_the_deck_carries_the_layout_junctions_and_wiring():
    deck = study.write_deck(study.CORNERS["tt"], [FIRST], {"clk": 2, "ckn": 5, "ckp": 2.5}, "models")
    assert study.junctions(1.0) == pytest.approx((0.155, 1.31))
    assert "ad=0.155 as=0.155 pd=1.31 ps=1.31 m={ckp_p}" in deck
    assert "ad=0.10075 as=0.10075 pd=0.96 ps=0.96 m={ckn_n}" in deck
    assert "cwire_clk clk 0 2f" in deck
    assert "cload_ckn ckn 0 43.5f" in deck
    assert "cload_ckp ckp 0 41f" in deck


def test_odd_finger_counts_are_refused():
    assert study.parse_grid(["ckn_n=10,8"])["ckn_n"] == (8, 10)
    with pytest.raises(study.StudyError, match="even"):
        study.parse_grid(["ckp_p=13"])
    with pytest.raises(study.StudyError, match="NAME one of"):
        study.parse_grid(["first_n=8"])


# running

def test_a_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="ngspice is not on PATH"):
        study.run_corner(study.CORNERS["tt"], [FIRST], study.DEFAULT_WIRING, tmp_path / "tt", MODELS)


def test_ngspice_exiting_non_zero_is_an_error(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 3"))
    with pytest.raises(study.StudyError, match="tt: ngspice exited with 3"):
        study.run_corner(study.CORNERS["tt"], [FIRST], study.DEFAULT_WIRING, tmp_path / "tt", MODELS)


def test_ngspice_printing_nothing_is_an_error(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    with pytest.raises(study.StudyError, match="0 result lines for 1 combinations"):
        study.run_corner(study.CORNERS["tt"], [FIRST], study.DEFAULT_WIRING, tmp_path / "tt", MODELS)


def test_one_combination_at_tt_agrees_with_the_bench_deck(tmp_path):
    """The study's own measurements against benches/ckdrv.sp on the same circuit."""
    results, _ = study.run_corner(study.CORNERS["tt"], [FIRST], study.DEFAULT_WIRING, tmp_path / "tt", MODELS)
    result = results[FIRST]

    wiring = study.DEFAULT_WIRING
    cells = tmp_path / "same_driver.spice"
    devices = [
        study.device_line("xckn_n", "CKN", "CLK", "VGND", "VGND", study.rules.NFET, study.N_WIDTH, FIRST.ckn_n),
        study.device_line("xckn_p", "CKN", "CLK", "VPWR", "VPWR", study.rules.PFET, study.P_WIDTH, FIRST.ckn_p),
        study.device_line("xckp_n", "CKP", "CKN", "VGND", "VGND", study.rules.NFET, study.N_WIDTH, FIRST.ckp_n),
        study.device_line("xckp_p", "CKP", "CKN", "VPWR", "VPWR", study.rules.PFET, study.P_WIDTH, FIRST.ckp_p),
    ]
    cells.write_text("\n".join([
        ".subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND",
        *devices,
        f"cwire_clk CLK 0 {wiring['clk']}f",
        f"cwire_ckn CKN 0 {wiring['ckn']}f",
        f"cwire_ckp CKP 0 {wiring['ckp']}f",
        ".ends", ""]))
    (tmp_path / "bench").mkdir()
    bench = run_deck(tmp_path / "bench", cells)

    assert result.clk_to_ckn_ps == pytest.approx(bench["clk_to_ckn_ps"], rel=0.02)
    assert result.clk_to_ckp_ps == pytest.approx(bench["clk_to_ckp_ps"], rel=0.02)
    assert result.ckn_balance_pct == pytest.approx(bench["ckn_balance_pct"], abs=1.0)
    assert result.ckp_balance_pct == pytest.approx(bench["ckp_balance_pct"], abs=1.0)
    assert result.driver_energy_fj == pytest.approx(bench["driver_energy_fj"], rel=0.02)
    assert result.tree_energy_fj == pytest.approx(bench["tree_energy_fj"], rel=0.02)
