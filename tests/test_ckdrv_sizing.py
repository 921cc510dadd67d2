import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from tests.pwl import pwl_level

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# benches/ is no package, so the study is loaded from its file
spec = importlib.util.spec_from_file_location("ckdrv_sizing", ROOT / "benches" / "ckdrv_sizing.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
bank = study.bank

FIRST = study.Sizing(4, 6, 2, 2, 4, 8)
SECOND = study.Sizing(4, 8, 2, 2, 4, 8)
TT, SS = study.CORNERS["tt"], study.CORNERS["ss"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
TOP = study.SEARCH_TOP_NS * 1e-9

# a keeper device of the case core, which no width step changes
RING_DEVICE = "X2"


def case(name):
    return (CASES / name).read_text()


# stand-in output of one combination, in the deck's echo formats

def clock_values(**changes):
    values = {
        "tree": 100e-12, "ckn_fall": 120e-12, "ckp_rise": 200e-12, "ckn_low": 170e-12, "ckp_high": 280e-12,
        "ckn_fall_edge": 100e-12, "ckp_rise_edge": 110e-12, "lag_rise": 90e-12,
        "ckn_rise_edge": 100e-12, "ckp_fall_edge": 110e-12, "lag_fall": 95e-12,
    }
    values.update(changes)
    return values


def bank_lines(index, vdd, clock=None, wrong=0):
    tag = f"point{index}"
    lines = []
    for bit in range(bank.BITS):
        values = [vdd * bank.expected_bit(bit, cycle) for cycle in range(1, bank.SAMPLED + 1)]
        if bit == 0:
            for cycle in range(wrong):
                values[cycle] = vdd - values[cycle]
        lines.append(f"{tag} samples bit={bit} " + " ".join(f"s{c}={v:g}" for c, v in enumerate(values, 1)))
    clock = clock or clock_values()
    for cycle in range(1, bank.SAMPLED + 1):
        lines.append(f"{tag} clock cycle={cycle} " + " ".join(f"{name}={clock[name]:g}" for name in bank.CLOCK_NAMES))
    lines.append(f"{tag} energy run=toggling i_bank=-4e-4 i_driver=-1e-4 i_tree=-2e-5")
    return lines


def search_lines(index, vdd, earliest_s):
    """Hold steps of a bisection whose bits are kept from earliest_s on."""
    lines = []
    for step, (delay, kept) in enumerate(zip(*bisection(earliest_s))):
        values = [(vdd if bit % 2 == 0 else 0.0) if kept else (0.0 if bit % 2 == 0 else vdd)
                  for bit in range(bank.BITS)]
        lines.append(f"hold {index} step={step} delay={delay:g} " + " ".join(f"q{b}={v:g}" for b, v in enumerate(values)))
        if step == 0 and not kept:
            break
    return lines


def output(sizings, vdd, search, earliest=(40e-12,), **kwargs):
    lines = ["Circuit: stand-in"]
    for index, sizing in enumerate(sizings):
        lines.append(f"sizing {index} " + " ".join(f"{name}={getattr(sizing, name)}" for name in study.PARAMETERS))
        lines += bank_lines(index, vdd, **kwargs)
        if search:
            lines += search_lines(index, vdd, earliest[index % len(earliest)])
    return "\n".join(lines) + "\n"


# parsing

def test_a_real_output_gives_figures_and_a_search():
    results = study.parse_points(case("ckdrv_sizing_ss.out"), [FIRST], SS.vdd, search=True)
    figures, search = results[FIRST]
    assert figures.samples == 36
    assert search.decided
    assert len(search.steps) == study.SEARCH_STEPS + 1
    assert 0 < search.earliest_s <= TOP


def test_a_stand_in_output_gives_every_combination():
    text = output([FIRST, SECOND], TT.vdd, search=False)
    results = study.parse_points(text, [FIRST, SECOND], TT.vdd, search=False)
    figures, search = results[SECOND]
    assert search is None
    assert figures.wrong == 0
    assert figures.closed_50_ps == pytest.approx(200)
    assert figures.driver_fj == pytest.approx(1e-4 * 1.8 * 1e-9 * 1e15)
    assert figures.total_fj == pytest.approx(5.2e-4 * 1.8 * 1e-9 * 1e15)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_an_empty_output_is_an_error(text):
    with pytest.raises(study.StudyError, match="ngspice printed nothing"):
        study.parse_points(text, [FIRST], TT.vdd, search=False)


def test_a_garbled_sizing_line_is_an_error():
    text = output([FIRST], TT.vdd, search=False).replace("clkb_n=2", "clkb_n=2 extra", 1)
    with pytest.raises(study.StudyError, match="garbled result line 'sizing 0"):
        study.parse_points(text, [FIRST], TT.vdd, search=False)


def test_a_garbled_hold_line_is_an_error():
    text = output([FIRST], SS.vdd, search=True).replace("step=2 delay=", "step=2 delay= ")
    with pytest.raises(study.StudyError, match="garbled result line 'hold 0 step=2"):
        study.parse_points(text, [FIRST], SS.vdd, search=True)


def test_a_garbled_bank_number_is_an_error():
    text = output([FIRST], TT.vdd, search=False).replace("i_driver=-1e-4", "i_driver=-1e-4x")
    with pytest.raises(study.StudyError, match=r"combination 0 .*i_driver is '-1e-4x', not a number"):
        study.parse_points(text, [FIRST], TT.vdd, search=False)


def test_a_study_with_no_combination_measured_is_an_error():
    text = output([FIRST], TT.vdd, search=False) + "meas tran ckp_high_3 failed!\n"
    tt = study.parse_points(text, [FIRST], TT.vdd, search=False)
    ss = study.parse_points(output([FIRST], SS.vdd, search=True), [FIRST], SS.vdd, search=True)
    rows = study.merge(tt, ss)
    with pytest.raises(study.StudyError, match="no combination was measured.*failed measure: meas tran ckp_high_3"):
        study.check_measured(rows)
    with pytest.raises(study.StudyError, match="no combination was measured"):
        study.check_measured([])


def test_a_failed_measure_fails_its_own_combination_only():
    lines = output([FIRST, SECOND], TT.vdd, search=False).splitlines()
    second = next(index for index, line in enumerate(lines) if line.startswith("sizing 1 "))
    text = "\n".join(lines[:second] + ["meas tran ckp_fall_edge_6 failed!"] + lines[second:]) + "\n"
    results = study.parse_points(text, [FIRST, SECOND], TT.vdd, search=False)
    assert isinstance(results[FIRST][0], study.Unmeasured)
    assert results[SECOND][0].wrong == 0


def test_an_unmeasured_combination_is_never_chosen_and_says_why():
    unmeasured = study.Row(FIRST, figures(energy=300.0), study.Unmeasured("line 9: failed measure: meas tran x"),
                           decided(50.0))
    measured = row(SECOND, tt=figures(energy=520.0))
    for rows in ([unmeasured, measured], [measured, unmeasured]):
        assert study.choose(rows, study.Limits()) is measured
    assert study.misses(unmeasured, study.Limits(), corners=("tt",)) == ["not measured at ss: failed measure: meas tran x"]
    assert "not measured" in study.format_row(unmeasured)


def test_a_missing_combination_is_an_error():
    text = output([FIRST], TT.vdd, search=False)
    with pytest.raises(study.StudyError, match=r"no result for combination 1 \(ckn_n=4 ckn_p=8"):
        study.parse_points(text, [FIRST, SECOND], TT.vdd, search=False)


def test_a_combination_not_asked_for_is_an_error():
    text = output([SECOND], TT.vdd, search=False)
    with pytest.raises(study.StudyError, match="combination 0 .* was not asked for"):
        study.parse_points(text, [FIRST], TT.vdd, search=False)


def test_a_repeated_combination_is_an_error():
    text = output([FIRST], TT.vdd, search=False)
    with pytest.raises(study.StudyError, match="combination 0 reported twice"):
        study.parse_points(text + text.splitlines()[1] + "\n", [FIRST], TT.vdd, search=False)


def test_a_missing_bank_line_is_an_error():
    text = "\n".join(line for line in output([FIRST], TT.vdd, search=False).splitlines()
                     if not line.startswith("point0 energy"))
    with pytest.raises(study.StudyError, match="missing result lines: energy toggling"):
        study.parse_points(text, [FIRST], TT.vdd, search=False)


def test_a_search_where_none_was_asked_for_is_an_error():
    text = output([FIRST], SS.vdd, search=True)
    with pytest.raises(study.StudyError, match="hold search that was not asked for"):
        study.parse_points(text, [FIRST], SS.vdd, search=False)


def test_a_missing_search_is_an_error():
    text = output([FIRST], SS.vdd, search=False)
    with pytest.raises(study.StudyError, match="no hold search"):
        study.parse_points(text, [FIRST], SS.vdd, search=True)


# hold search

def steps(delays, kept, vdd=SS.vdd):
    good = [vdd if bit % 2 == 0 else 0.0 for bit in range(bank.BITS)]
    bad = [vdd - value for value in good]
    return [(index, delay, good if keep else bad) for index, (delay, keep) in enumerate(zip(delays, kept))]


def bisection(earliest):
    delays, kept = [], []
    low, high, trial = 0.0, TOP, TOP
    for _ in range(study.SEARCH_STEPS + 1):
        keep = trial >= earliest
        delays.append(trial)
        kept.append(keep)
        low, high = (low, trial) if keep else (trial, high)
        trial = (low + high) / 2
    return delays, kept


def test_the_search_stops_at_the_step_count_and_gives_the_bracket():
    delays, kept = bisection(95e-12)
    search = study.replay(steps(delays, kept), SS.vdd, "test")
    assert len(search.steps) == study.SEARCH_STEPS + 1
    assert search.earliest_s >= 95e-12 > search.latest_failing_s
    assert search.earliest_s - search.latest_failing_s == pytest.approx(TOP / 2 ** study.SEARCH_STEPS)


def test_a_search_with_a_step_too_many_or_too_few_is_an_error():
    delays, kept = bisection(95e-12)
    with pytest.raises(study.StudyError, match="has 5 steps, not 6"):
        study.replay(steps(delays[:-1], kept[:-1]), SS.vdd, "test")
    extra = steps(delays, kept) + [(study.SEARCH_STEPS + 1, delays[-1], steps([0], [True])[0][2])]
    with pytest.raises(study.StudyError, match="has 7 steps, not 6"):
        study.replay(extra, SS.vdd, "test")


def test_a_step_off_the_bisection_is_an_error():
    delays, kept = bisection(95e-12)
    delays[3] *= 1.01
    with pytest.raises(study.StudyError, match="hold step 3 tried"):
        study.replay(steps(delays, kept), SS.vdd, "test")


def test_a_failing_top_leaves_the_sum_undecided_after_one_step():
    search = study.replay(steps([TOP], [False]), SS.vdd, "test")
    assert not search.decided
    assert search.earliest_s is None
    row = study.Row(FIRST, figures(), figures(), search)
    assert row.sum_ps is None and row.hold_ps is None
    assert "sum over the search top" in study.misses(row, study.Limits())


def test_a_q_on_the_threshold_is_an_error():
    values = [SS.vdd / 2] + [0.0] * (bank.BITS - 1)
    with pytest.raises(study.StudyError, match="q0 is 0.8 V, on the threshold"):
        study.replay([(0, TOP, values)], SS.vdd, "test")


@pytest.mark.parametrize("flipped", [0, 1])
def test_one_bit_taking_the_returned_value_fails_the_step(flipped):
    values = [SS.vdd if bit % 2 == 0 else 0.0 for bit in range(bank.BITS)]
    values[flipped] = SS.vdd - values[flipped]
    assert not study.kept_bits(values, SS.vdd, "test")


def test_the_search_deck_bisects_in_the_same_process():
    deck = study.write_deck(SS, [FIRST, SECOND], "models", search=True)
    lines = deck.splitlines()
    assert sum(line == f"while hold_step <= {study.SEARCH_STEPS}" for line in lines) == 2
    assert lines.count("alterparam search=1") == 2
    assert lines.count(f"alterparam period={study.SEARCH_PERIOD_NS:g}n") == 2
    assert lines.count("alterparam period=1n") == 2
    assert "  if h0 gt vmid & h1 lt vmid & h2 gt vmid & h3 lt vmid & h4 gt vmid & h5 lt vmid" in lines
    assert "hold_step" not in study.write_deck(TT, [FIRST], "models", search=False)


@pytest.mark.parametrize("bit", [0, 1])
def test_search_data_goes_old_new_old_around_the_edge_under_test(bit):
    line = study.search_source(bit)
    old = SS.vdd * (bit % 2)
    new = SS.vdd - old
    edge = study.SEARCH_EDGE_NS
    assert pwl_level(line, 1.0) == old
    assert pwl_level(line, 1.4) == new
    assert pwl_level(line, edge + 0.03, hold_delay=0.05e-9) == new
    assert pwl_level(line, edge + 0.07, hold_delay=0.05e-9) == old
    assert pwl_level(line, 1.4, search=0) == 0


def test_the_bank_data_is_off_in_the_search():
    line = bank.data_source(0, node="s0", gate="1-search")
    assert pwl_level(line, 0.5, search=0) == SS.vdd
    assert pwl_level(line, 0.5, search=1) == 0


def test_the_search_reads_q_after_the_edge_under_test():
    assert study.SEARCH_EDGE_NS == pytest.approx(bank.source_edge(0) + study.SEARCH_PERIOD_NS)
    assert study.SEARCH_EDGE_NS + study.SEARCH_TOP_NS < study.SEARCH_READ_NS < study.SEARCH_STOP_NS


# limits

def figures(wrong=0, ckn_pct=2.0, ckp_pct=3.0, energy=500.0, tree=100.0, closed=200.0):
    return bank.Figures(
        wrong=wrong, samples=36, cores_fj=energy - 100.0, driver_fj=60.0, tree_fj=40.0,
        held_cores_fj=None, held_driver_fj=None, held_tree_fj=None, tree_ps=tree, closed_50_ps=closed,
        closed_full_ps=closed + 50, ckn_rise_ps=100.0, ckn_fall_ps=100.0, ckp_rise_ps=100.0, ckp_fall_ps=100.0,
        lag_rise_ps=80.0, lag_fall_ps=80.0, ckn_balance_pct=ckn_pct, ckp_balance_pct=ckp_pct)


def decided(earliest_ps):
    return study.Search(((TOP, True), (earliest_ps * 1e-12, True)))


def row(sizing=FIRST, tt=None, ss=None, earliest_ps=50.0, width=0.42):
    return study.Row(sizing, tt or figures(), ss or figures(), decided(earliest_ps), width)


def balanced_for(pct):
    return {"ckn_pct": pct}


@pytest.mark.parametrize("pct, passes", [(14.9, True), (15.1, False)])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("phase", ["ckn", "ckp"])
def test_the_balance_limit_at_each_corner_and_phase(pct, passes, corner, phase):
    candidate = row(**{corner: figures(**{f"{phase}_pct": pct})})
    assert candidate.worst_balance_pct == pytest.approx(pct)
    assert (not study.misses(candidate, study.Limits())) is passes


@pytest.mark.parametrize("ckn, ckp", [(12.0, 7.0), (7.0, 12.0)])
def test_the_worse_phase_and_corner_set_the_balance(ckn, ckp):
    assert row(tt=figures(ckn_pct=ckn, ckp_pct=1.0), ss=figures(ckn_pct=1.0, ckp_pct=ckp)).worst_balance_pct == 12.0


@pytest.mark.parametrize("earliest_ps, passes", [(299.9, True), (300.1, False)])
def test_the_sum_limit(earliest_ps, passes):
    candidate = row(earliest_ps=earliest_ps)
    assert (not study.misses(candidate, study.Limits())) is passes


def test_the_hold_is_the_sum_less_the_tree_and_the_closing():
    candidate = row(ss=figures(tree=90.0, closed=180.0), earliest_ps=60.0)
    assert candidate.hold_ps == pytest.approx(60.0 - 90.0 - 180.0)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("wrong, passes", [(0, True), (1, False)])
def test_one_wrong_sample_fails_at_either_corner(corner, wrong, passes):
    candidate = row(**{corner: figures(wrong=wrong)})
    assert (not study.misses(candidate, study.Limits())) is passes


# picks

def test_the_least_energy_of_two_passing_rows_is_chosen_in_either_order():
    cheap = row(FIRST, tt=figures(energy=480.0))
    dear = row(SECOND, tt=figures(energy=520.0))
    assert study.choose([cheap, dear], study.Limits()) is cheap
    assert study.choose([dear, cheap], study.Limits()) is cheap


def test_a_cheaper_failing_row_is_not_chosen():
    cheap_unbalanced = row(FIRST, tt=figures(energy=400.0, **balanced_for(20.0)))
    dear = row(SECOND, tt=figures(energy=520.0))
    rows = [cheap_unbalanced, dear]
    assert study.choose(rows, study.Limits()) is dear
    assert study.without_balance(rows, study.Limits()) is cheap_unbalanced


def test_without_a_row_right_at_ss_the_least_energy_of_the_rest_wins():
    cheap = row(FIRST, tt=figures(energy=450.0), ss=figures(wrong=25))
    dear = row(SECOND, tt=figures(energy=520.0), ss=figures(wrong=24))
    unbalanced = row(study.Sizing(4, 8, 2, 4, 4, 8), tt=figures(energy=400.0, **balanced_for(16.0)),
                     ss=figures(wrong=24))
    wrong_at_tt = row(study.Sizing(2, 4, 2, 2, 2, 4), tt=figures(energy=300.0, wrong=2), ss=figures(wrong=20))
    for rows in ([cheap, dear, unbalanced, wrong_at_tt], [wrong_at_tt, unbalanced, dear, cheap]):
        assert study.choose(rows, study.Limits()) is cheap


def test_a_row_right_at_ss_beats_cheaper_ones_that_are_not():
    cheap = row(FIRST, tt=figures(energy=450.0), ss=figures(wrong=1))
    right = row(SECOND, tt=figures(energy=520.0))
    for rows in ([cheap, right], [right, cheap]):
        assert study.choose(rows, study.Limits()) is right


def test_nothing_is_chosen_when_every_row_fails_at_tt():
    assert study.choose([row(tt=figures(wrong=1))], study.Limits()) is None


def test_neighbours_are_one_grid_step_away_in_one_stage():
    grid = {"ckn": ((4, 6), (4, 8), (6, 10)), "clkb": ((2, 2), (2, 4)), "ckp": ((4, 8), (6, 12))}
    rows = [row(sizing) for sizing in study.combinations(grid)]
    chosen = next(candidate for candidate in rows if candidate.sizing == study.Sizing(4, 8, 2, 2, 4, 8))
    found = {candidate.sizing for candidate in study.neighbours(rows, chosen, grid)}
    assert found == {study.Sizing(4, 6, 2, 2, 4, 8), study.Sizing(6, 10, 2, 2, 4, 8),
                     study.Sizing(4, 8, 2, 4, 4, 8), study.Sizing(4, 8, 2, 2, 6, 12)}


def test_the_least_energy_of_two_writer_widths_is_chosen_in_either_order():
    narrow = row(FIRST, tt=figures(energy=520.0), width=0.42)
    wide = row(FIRST, tt=figures(energy=560.0), width=0.55)
    assert study.choose([narrow, wide], study.Limits()) is narrow
    assert study.choose([wide, narrow], study.Limits()) is narrow


def test_a_wider_writer_right_at_ss_beats_a_narrower_one_that_is_not():
    narrow = row(FIRST, tt=figures(energy=520.0), ss=figures(wrong=13), width=0.42)
    wide = row(FIRST, tt=figures(energy=560.0), width=0.65)
    for rows in ([narrow, wide], [wide, narrow]):
        assert study.choose(rows, study.Limits()) is wide


def test_neighbours_keep_the_writer_width():
    grid = {"ckn": ((4, 6), (4, 8)), "clkb": ((2, 2),), "ckp": ((4, 8),)}
    chosen = row(study.Sizing(4, 8, 2, 2, 4, 8))
    same = row(study.Sizing(4, 6, 2, 2, 4, 8))
    wider = row(study.Sizing(4, 6, 2, 2, 4, 8), width=0.55)
    assert study.neighbours([chosen, same, wider], chosen, grid) == [same]


def test_each_width_step_reports_its_pick_and_cost():
    rows = [row(FIRST, tt=figures(energy=500.0), ss=figures(wrong=20), width=0.42),
            row(FIRST, tt=figures(energy=530.0), width=0.55)]
    steps = study.width_steps(rows, study.Limits())
    assert [(width, chosen.energy_fj) for width, chosen in steps] == [(0.42, 500.0), (0.55, 530.0)]
    grid = {"ckn": ((4, 6),), "clkb": ((2, 2),), "ckp": ((4, 8),)}
    text = study.report(rows, study.Limits(), grid, {}, {0.42: {}, 0.55: {}}, "stand-in")
    assert "At 0.42 um: 20 of 36 wrong at ss, 500.0 fJ." in text
    assert "At 0.55 um: 0 of 36 wrong at ss, 530.0 fJ, +30.0 fJ against 0.42 um." in text


# netlists and grid

def test_the_writers_and_transmission_gates_are_widened_with_their_junctions():
    text = study.widen_writers(case("sizing_core.spice"), 0.75)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    writer = dict(field.split("=") for field in lines["X3"].split()[6:])
    assert float(writer["w"]) == pytest.approx(0.75)
    assert float(writer["ad"]) == pytest.approx(0.11375 * 0.75 / 0.65)
    assert float(writer["pd"]) == pytest.approx(1.0 + 0.2)
    assert "w=0.42" in lines[RING_DEVICE]
    assert sum("w=0.75" in line for line in lines.values()) == 16


def test_a_core_with_a_writer_missing_is_an_error():
    text = "\n".join(line for line in case("sizing_core.spice").splitlines() if not line.startswith("X37 "))
    with pytest.raises(study.StudyError, match="found 15 writers and transmission gates"):
        study.widen_writers(text, 0.75)


def test_a_writer_of_another_width_or_without_junctions_is_an_error():
    with pytest.raises(study.StudyError, match="has w=0.5, not the drawn 0.65"):
        study.widen_writers(case("sizing_core.spice").replace("X3 wmb D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.65",
                                                              "X3 wmb D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.11375 pd=1 as=0.11375 ps=1 w=0.5"), 0.75)
    with pytest.raises(study.StudyError, match="X3 has no readable w, ad, as, pd and ps"):
        study.widen_writers(case("sizing_core.spice").replace("X3 wmb D VGND VGND sky130_fd_pr__nfet_01v8 ad=0.11375 ",
                                                              "X3 wmb D VGND VGND sky130_fd_pr__nfet_01v8 "), 0.75)


def test_the_drawn_width_leaves_the_core_as_extracted(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(case("sizing_core.spice"))
    assert study.study_cells(core, wiring={}).startswith(case("sizing_core.spice"))


def test_the_parts_share_every_combination_once():
    sizings = study.combinations(study.DEFAULT_GRID)
    parts = study.parts_of(sizings, 4)
    assert len(parts) == 4
    assert sorted(sizing for part in parts for sizing in part) == sorted(sizings)
    assert study.parts_of(sizings[:2], 4) == [[sizings[0]], [sizings[1]]]
    with pytest.raises(study.StudyError, match="--parts must be at least 1"):
        study.parts_of(sizings, 0)


def test_a_missing_part_log_is_an_error(tmp_path):
    sizings = [FIRST, SECOND]
    for corner in ("tt", "ss"):
        folder = study.part_folder(tmp_path, 0.42, corner, 0)
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(output([FIRST], study.CORNERS[corner].vdd, corner == "ss"))
    with pytest.raises(study.StudyError, match="part1/run.log of an earlier run"):
        study.read_study(sizings, tmp_path, [0.42], parts=2)



def test_the_driver_has_finger_parameters_junctions_and_wiring():
    text = study.driver_subcircuit({"CLK": 2.4, "CKN": 1.8, "CLKB": 0, "CKP": 1.4})
    area, perimeter = study.junctions(1.0)
    assert (f"xckp_p CKP CLKB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} m={{ckp_p}}") in text
    assert "xclkb_n CLKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.65" in text
    assert "cwire_clk CLK VGND 2.4f" in text
    assert "cwire_clkb" not in text
    assert sum(line.startswith("x") for line in text.splitlines()) == 6


def test_a_missing_extracted_core_is_an_error(tmp_path):
    with pytest.raises(study.StudyError, match="extracted netlist .*no_core.spice not found; run signoff extract"):
        study.study_cells(tmp_path / "no_core.spice")


def test_the_grid_takes_even_pairs_only():
    assert study.parse_grid(["ckp=4:8,6:12"])["ckp"] == ((4, 8), (6, 12))
    with pytest.raises(study.StudyError, match="even and positive"):
        study.parse_grid(["ckp=3:8"])
    with pytest.raises(study.StudyError, match="not a pair of finger counts"):
        study.parse_grid(["ckp=4-8"])
    with pytest.raises(study.StudyError, match="STAGE one of"):
        study.parse_grid(["first=4:8"])


# running

def test_a_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="ngspice is not on PATH"):
        study.run_corner(TT, [FIRST], tmp_path / "tt", MODELS, "", search=False)


def test_ngspice_printing_nothing_is_an_error(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    with pytest.raises(study.StudyError, match="tt: ngspice printed nothing"):
        study.run_corner(TT, [FIRST], tmp_path / "tt", MODELS, "", search=False)


def test_the_command_fails_with_a_message(tmp_path, monkeypatch, capsys, fake_ngspice):
    core = tmp_path / "core.spice"
    core.write_text("* stand-in\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'sizing 0 ckn_n=2'"))
    assert study.main(["--core", str(core), "--grid", "ckn=4:6", "--grid", "clkb=2:2", "--grid", "ckp=4:8",
                       "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "ckdrv_sizing: error: writers at 0.65 um, part 0: tt: line 1: garbled result line 'sizing 0 ckn_n=2'" in error
    assert not (tmp_path / "out" / "report.txt").exists()


def test_reading_logs_that_are_not_there_is_an_error(tmp_path, capsys):
    assert study.main(["--from-logs", "--out", str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err
