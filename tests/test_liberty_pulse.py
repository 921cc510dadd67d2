import importlib.util
import subprocess
from pathlib import Path

import pytest

from swathbank.liberty import decks, grids, writer
from swathbank.liberty.characterise import Corner, Search, read_searches
from swathbank.liberty.reader import parse, table
from swathbank.spice import StudyError, kit_models, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("min_pulse", ROOT / "benches" / "min_pulse.py")
min_pulse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(min_pulse)

VDD = 1.8
SLEW = 0.02
TOP = 1.0 + decks.ramp_ns(SLEW)
DELAY_NS = 0.3


# pulse shape

TIMES = {"init": 1e-9, "first": 4e-9, "second": 8e-9}


def crossings(points, ramp, width):
    """Times where the PWL points, evaluated in Python, cross 50 %."""
    names = {"ramp": ramp, "width": width, "top": 2e-9, **TIMES, "min": min, "max": max}
    values = [(eval(time, {}, names), eval(share, {}, names)) for time, share in points]
    found = []
    for (t0, v0), (t1, v1) in zip(values, values[1:]):
        assert t1 > t0
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append(t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("width", [0.4e-9, 1.2e-9, 0.05e-9])
def test_a_pulse_crosses_50_percent_its_width_apart_wide_or_narrow(width):
    ramp = 0.8e-9
    rise, fall = crossings([("0", "0")] + decks.pulse_points("first", "width"), ramp, width)
    assert fall - rise == pytest.approx(width, abs=1e-14)
    assert rise == pytest.approx(TIMES["first"] + ramp / 2)


def test_a_low_pulse_ends_at_its_capturing_rise():
    ramp, width = 0.3e-9, 0.5e-9
    points = decks.clock_points("low")
    found = crossings(points, ramp, width)
    assert len(found) == 5
    assert found[2] == pytest.approx(TIMES["first"] + ramp / 2)
    assert found[4] == pytest.approx(TIMES["second"] + ramp / 2)
    assert found[2] - found[1] == pytest.approx(width)
    assert found[4] - found[3] == pytest.approx(width)


def test_a_high_trial_starts_with_a_wide_pulse_then_two_of_the_width():
    ramp, width = 0.3e-9, 0.5e-9
    found = crossings(decks.clock_points("high"), ramp, width)
    assert [later - earlier for earlier, later in zip(found[::2], found[1::2])] == pytest.approx([2e-9, width, width])


def test_the_complement_clock_is_the_same_points_upside_down():
    points = decks.clock_points("high")
    line = decks.clock_line("vckn", "ckn", points, inverted=True)
    assert line.startswith("vckn ckn 0 pwl({0} {vdd*(1-(0))}")
    assert line.count("{vdd*(1-(") == len(points)


# pass rule, on decks whose outputs are sources

def rule_deck(trials, outputs):
    """Pulse trials on a clock with no cell. Each output is (delay in ns, whether it grows by the
    width short of the top, whether it flips back before the second write)."""
    parameters, data, times = decks.pulse_parameters("high", SLEW, TOP)
    lines = ["pulse rule test", f".param vdd={VDD:g}"]
    lines += [f".param {name}={value:.6g}{unit}" for name, value, unit in parameters + [("width", TOP, "n")]]
    lines.append(decks.clock_line("vclk", "clk", decks.clock_points("high")))
    for index, (delay, grows, flips) in enumerate(outputs):
        late = "+top-width" if grows else ""
        one = f"first+ramp/2+{delay * 1e-9:g}{late}"
        zero = f"second+ramp/2+{delay * 1e-9:g}{late}"
        back = f" {{first+2e-9}} {{vdd}} {{first+2.01e-9}} 0 {{first+3e-9}} 0" if flips else ""
        middle = "" if flips else f" {{{zero}-5e-12}} {{vdd}} {{{zero}+5e-12}} 0"
        lines += [f"vq{index} q{index} 0 pwl(0 0 {{{one}-5e-12}} 0 {{{one}+5e-12}} {{vdd}}{back}{middle})",
                  f"rq{index} q{index} 0 1k"]
    lines += [".control", "let nominal_one = 0", "let nominal_zero = 0"]
    trial = decks.pulse_trial_lines("clk", tuple(f"q{index}" for index in range(len(outputs))), VDD, times,
                                    decks.ramp_ns(SLEW))
    for step, width in enumerate(trials):
        lines += [f"let step = {step}", f"let try = {width * 1e-9:.9g}"] + trial
        lines += [f"echo {decks.TAG} trial {step} $&passed", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def passes(tmp_path, trials, outputs):
    (tmp_path / "deck.sp").write_text(rule_deck(trials, outputs))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = [line.split()[2:] for line in run.stdout.splitlines() if line.startswith(f"{decks.TAG} trial")]
    assert [int(step) for step, _ in found] == list(range(len(trials))), run.stdout
    return [passed == "1" for _, passed in found]


def test_an_output_just_inside_the_pushout_passes_and_just_past_it_fails(tmp_path):
    # Q is as late as the pulse is short of the top, so the rule's edge lies 10 % of 0.3 ns below it
    inside, past = TOP - 0.02, TOP - 0.04
    assert passes(tmp_path, (TOP, inside, past), [(DELAY_NS, True, False)]) == [True, True, False]


@pytest.mark.parametrize("outputs", [[(0.3, False, False), (0.5, False, False)],
                                     [(0.5, False, False), (0.3, False, False)]])
def test_the_nominal_is_the_slowest_output_in_either_order(tmp_path, outputs):
    assert passes(tmp_path, (TOP, TOP / 2), outputs) == [True, True]


def test_an_output_that_flips_back_fails(tmp_path):
    assert passes(tmp_path, (TOP,), [(DELAY_NS, False, True)]) == [False]


# reading the searches

# four halvings from 0 to 1 ns of a width that passes from 0.12 ns
RESOLUTION_NS = 1 / 2 ** 4


def pulse_output(points, decided=1):
    lines = []
    for point in range(points):
        low, high = 0.0, 1e-9
        for step in range(5):
            value = high if step == 0 else (low + high) / 2
            passed = value >= 0.12e-9
            lines.append(f"@ trial {point} {step} {value:g} {int(passed)}")
            low, high = (low, value) if passed else (value, high)
        lines.append(f"@ bracket {point} {low:g} {high:g} {decided}")
    return "\n".join(lines)


def test_the_pulse_searches_are_read_by_transition():
    found = read_searches(pulse_output(3), (3,), RESOLUTION_NS, "test")
    assert sorted(found) == [(0,), (1,), (2,)]
    assert found[2,].high == pytest.approx(0.125)


def test_a_missing_pulse_bracket_is_an_error():
    with pytest.raises(StudyError, match="no bracket for 1 grid points, first \\(2,\\)"):
        read_searches(pulse_output(2), (3,), RESOLUTION_NS, "test")


def test_an_undecided_pulse_search_is_an_error():
    with pytest.raises(StudyError, match="fails at the top of its bracket"):
        read_searches(pulse_output(3, decided=0), (3,), RESOLUTION_NS, "test")


# the Liberty group

def pulses(high, low, size):
    return {"high": {(i,): Search(value - 0.01, value, 11) for i, value in enumerate(high[:size])},
            "low": {(i,): Search(value - 0.01, value, 11) for i, value in enumerate(low[:size])}}


def test_the_pulse_group_has_the_high_pulse_as_rise_and_the_low_as_fall():
    group = writer.pulse_timing("CKP", "pulse", pulses((0.18, 0.35, 0.6), (0.29, 0.32, 0.7), 3), 3, 3)
    timing = parse("library (t) { cell (c) { pin (CKP) {\n" + "\n".join(group) + "\n} } }\n").one(
        "cell").one("pin").one("timing")
    assert timing.value("timing_type") == "min_pulse_width"
    assert timing.value("related_pin") == "CKP"
    assert timing.value("violation_delay_degrade_pct") == "10"
    assert table(timing.one("rise_constraint")) == [[0.18, 0.35, 0.6]]
    assert table(timing.one("fall_constraint")) == [[0.29, 0.32, 0.7]]
    assert timing.one("rise_constraint").names == ["pulse"]


def test_a_pulse_group_short_of_its_grid_is_an_error():
    with pytest.raises(StudyError, match="the high pulse searches do not cover the 3 points of pulse"):
        writer.pulse_timing("CKP", "pulse", pulses((0.18, 0.35), (0.29, 0.32, 0.7), 2), 3, 3)


def test_the_templates_carry_the_pulse_grids():
    corner = Corner("tt", VDD, 25.0, "swathbank__tt_025C_1v80")
    library = parse("\n".join(writer.header(corner)) + "\n}\n")
    assert library.one("lu_table_template", "pulse").value("index_1") == [
        ", ".join(f"{slew:g}" for slew in grids.PULSE_SLEWS)]
    bank_index = library.one("lu_table_template", "pulse_bank").value("index_1")[0].split(",")
    assert max(float(value) for value in bank_index) >= grids.TREE_SLEW_NS["ss"]


# the row's bench

def pulse_library(tmp_path, high, low=0.3, group="min_pulse_width"):
    text = (ROOT / "tests" / "cases" / "pulse_library.lib").read_text()
    path = tmp_path / "pulse.lib"
    path.write_text(text.replace("HIGH", f"{high}").replace("LOW", f"{low}").replace("min_pulse_width", group))
    return path


def test_the_row_figure_is_interpolated_at_the_tree_transition(tmp_path):
    index, values = min_pulse.pulse_table(pulse_library(tmp_path, 0.4), "rise")
    assert index == [0.02, 0.2]
    assert min_pulse.width_at(index, values, 0.11) == pytest.approx(0.325)


def test_a_figure_just_past_300_ps_reads_as_such(tmp_path):
    index, values = min_pulse.pulse_table(pulse_library(tmp_path, 0.3001), "rise")
    assert min_pulse.width_at(index, values, 0.2) * 1e3 == pytest.approx(300.1)


def test_the_low_pulse_is_the_fall_constraint(tmp_path):
    _, values = min_pulse.pulse_table(pulse_library(tmp_path, 0.4, low=0.45), "fall")
    assert values == [0.27, 0.45]


def test_a_liberty_without_the_pulse_group_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="0 min_pulse_width groups"):
        min_pulse.pulse_table(pulse_library(tmp_path, 0.4, group="setup_rising"), "rise")


def test_a_garbled_pulse_table_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="cannot read the values"):
        min_pulse.pulse_table(pulse_library(tmp_path, "0.4O"), "rise")


def test_a_pulse_table_short_of_its_index_is_an_error(tmp_path):
    path = pulse_library(tmp_path, 0.4)
    path.write_text(path.read_text().replace('"0.25, 0.4"', '"0.25"'))
    with pytest.raises(StudyError, match="1 values in 1 rows for 2 transitions"):
        min_pulse.pulse_table(path, "rise")


def test_a_tree_transition_past_the_table_is_an_error():
    with pytest.raises(StudyError, match="outside the index"):
        min_pulse.width_at([0.02, 0.2], [0.25, 0.4], 0.21)
    with pytest.raises(StudyError, match="ends at 0.2 ns"):
        min_pulse.grid_point([0.02, 0.2], 0.21)


@pytest.mark.parametrize("widths", [(True, True), (False, False)])
def test_the_bench_reads_each_trial_in_order(widths):
    text = "@ trial 0 1\n" + "".join(f"@ trial {step} {int(passed)}\n" for step, passed in enumerate(widths, 1))
    assert min_pulse.outcome(text, "test", 3)[1:] == list(widths)


def test_a_missing_bench_trial_is_an_error():
    with pytest.raises(StudyError, match="trials \\[0, 1\\], not 0 to 2"):
        min_pulse.outcome("@ trial 0 1\n@ trial 1 1\n", "test", 3)


def test_a_bank_that_fails_the_widest_pulse_is_an_error():
    with pytest.raises(StudyError, match="widest pulse"):
        min_pulse.outcome("@ trial 0 0\n@ trial 1 0\n@ trial 2 0\n", "test", 3)


# the bank at its published width, at tt

NETLIST = ROOT / "build" / "extracted" / "swb_bank6.spice"
LIBRARY = ROOT / "lib" / "swathbank__tt_025C_1v80.lib"


def test_the_bank_works_at_its_published_high_pulse_and_not_30_percent_short(tmp_path):
    assert NETLIST.is_file(), "run `make extract` first"
    index, high = min_pulse.pulse_table(LIBRARY, "rise")
    point = min_pulse.grid_point(index, grids.TREE_SLEW_NS["tt"])
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd=1.8\n")
    text = min_pulse.deck(header, NETLIST, 1.8, index[point], (high[point], high[point] * min_pulse.SHORT))
    run_ngspice(text, tmp_path / "run", "test: ")
    assert min_pulse.outcome((tmp_path / "run" / "run.log").read_text(), "test", 3) == [True, True, False]
