import subprocess

import pytest

from swathbank.liberty import characterise, decks, grids, verilog, writer
from swathbank.liberty.characterise import Search, read_grid, read_searches
from swathbank.liberty.reader import parse, table
from swathbank.spice import StudyError

# bisection in the deck's control loop, on a deck with no devices to simulate

def run_bisection(tmp_path, threshold, low=-1e-9, high=1e-9, steps=6):
    def trial(lines):
        lines += ["  tran 1p 2p", f"  let passed = try ge {threshold:g}"]

    text = "\n".join(["bisection test", "r1 a 0 1", "v1 a 0 1", ".control"]
                     + decks.bisection("0_0", low, high, steps, trial) + [".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


# six halvings of a bracket 2 ns wide
RESOLUTION_NS = 2.0 / 2 ** 6


def test_a_bracket_is_halved_until_it_is_no_wider_than_the_resolution():
    assert decks.halvings(-1.0, 1.0, RESOLUTION_NS) == 6
    assert decks.halvings(-1.0, 1.0001, RESOLUTION_NS) == 7
    assert decks.halvings(0.0, 1.0, 2.0) == 1


def test_the_bisection_stops_at_the_resolution_and_brackets_the_threshold(tmp_path):
    output = run_bisection(tmp_path, 0.3e-9)
    found = read_searches(output, (1, 1), RESOLUTION_NS, "test")[0, 0]
    assert found.trials == 7
    assert found.low < 0.3 <= found.high
    assert found.high - found.low == pytest.approx(RESOLUTION_NS)


def test_a_search_wider_than_the_resolution_is_an_error(tmp_path):
    output = run_bisection(tmp_path, 0.3e-9)
    with pytest.raises(StudyError, match="wider than 15.625 ps"):
        read_searches(output, (1, 1), RESOLUTION_NS / 2, "test")


def test_a_bisection_that_fails_at_the_top_is_undecided(tmp_path):
    output = run_bisection(tmp_path, 2e-9)
    with pytest.raises(StudyError, match="fails at the top of its bracket"):
        read_searches(output, (1, 1), RESOLUTION_NS, "test")


def test_a_bisection_that_never_fails_has_no_bracket(tmp_path):
    output = run_bisection(tmp_path, -2e-9)
    with pytest.raises(StudyError, match="passes at every trial"):
        read_searches(output, (1, 1), RESOLUTION_NS, "test")


def search_lines(steps=(0, 1, 2), low="0", high="1e-10"):
    tries = {0: ("2e-10", 1), 1: ("1e-10", 1), 2: ("0", 0)}
    return [f"@ trial 0_0 {step} {tries[step][0]} {tries[step][1]}" for step in steps] + [
        f"@ bracket 0_0 {low} {high} 1"]


def test_a_search_read_from_its_lines():
    found = read_searches("\n".join(search_lines()), (1, 1), 0.1, "test")[0, 0]
    assert (found.low, found.high, found.trials) == (0, pytest.approx(0.1), 3)


def test_a_search_with_a_trial_missing_is_an_error():
    with pytest.raises(StudyError, match="printed trials \\[0, 2\\], not 0 to 1 in order"):
        read_searches("\n".join(search_lines(steps=(0, 2))), (1, 1), 0.1, "test")


@pytest.mark.parametrize("low, high", [("0", "2e-10"), ("1e-10", "1e-10")])
def test_a_bracket_that_its_trials_do_not_end_in_is_an_error(low, high):
    with pytest.raises(StudyError, match="trials do not end in"):
        read_searches("\n".join(search_lines(low=low, high=high)), (1, 1), 0.2, "test")


def test_a_grid_point_without_a_bracket_is_an_error():
    with pytest.raises(StudyError, match="no bracket for 1 grid points, first \\(0, 1\\)"):
        read_searches("\n".join(search_lines()), (1, 2), 0.1, "test")


# worst over the lags

def searches(values):
    return {(0, 0): Search(values[0] - 0.01, values[0], 10), (0, 1): Search(values[1] - 0.01, values[1], 10)}


def test_the_worst_constraint_is_the_largest_in_either_order():
    early, late = searches((0.30, -0.20)), searches((0.35, -0.25))
    assert writer.worst([early, late]) == {(0, 0): 0.35, (0, 1): -0.20}
    assert writer.worst([late, early]) == {(0, 0): 0.35, (0, 1): -0.20}


def test_searches_over_different_points_cannot_be_combined():
    short = {(0, 0): Search(0.1, 0.2, 10)}
    with pytest.raises(StudyError, match="do not cover the same grid points"):
        writer.worst([searches((0.3, 0.2)), short])


# reading the table decks' output

DRIVER_LINE = "@ driver {i} {j} " + " ".join(["1e-10"] * len(decks.DRIVER_VALUES))


def test_a_full_table_is_read():
    text = "\n".join(DRIVER_LINE.format(i=i, j=j) for i in range(2) for j in range(3))
    grid = read_grid(text, "driver", (2, 3), decks.DRIVER_VALUES, "tt driver")
    assert grid[1, 2]["ckp_fall_delay"] == pytest.approx(1e-10)


def test_an_empty_output_is_an_error():
    with pytest.raises(StudyError, match="tt driver: driver has no values for 6 points, first \\(0, 0\\)"):
        read_grid("", "driver", (2, 3), decks.DRIVER_VALUES, "tt driver")


def test_a_garbled_value_is_an_error():
    text = "\n".join(DRIVER_LINE.format(i=i, j=j) for i in range(2) for j in range(3))
    text = text.replace("1e-10", "1e-1O", 1)
    with pytest.raises(StudyError, match="'1e-1O' is not a number"):
        read_grid(text, "driver", (2, 3), decks.DRIVER_VALUES, "tt driver")


def test_a_short_line_is_an_error():
    text = "@ driver 0 0 1e-10 2e-10"
    with pytest.raises(StudyError, match="has 4 fields"):
        read_grid(text, "driver", (1, 1), decks.DRIVER_VALUES, "tt driver")


def test_an_ngspice_error_line_is_an_error():
    text = DRIVER_LINE.format(i=0, j=0) + "\nError: measure ckn_fall_delay failed"
    with pytest.raises(StudyError, match="ngspice reported"):
        read_grid(text, "driver", (1, 1), decks.DRIVER_VALUES, "tt driver")


def test_a_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="swb_ckdrv_1.spice not found"):
        characterise.jobs("tt", tmp_path, tmp_path / "models.lib")


def test_the_command_fails_with_a_message_when_a_netlist_is_missing(tmp_path, capsys):
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    code = characterise.main(["--corner", "tt", "--netlists", str(tmp_path), "--work", str(tmp_path / "work"),
                              "--out", str(tmp_path / "lib")])
    assert code == 1
    assert "not found" in capsys.readouterr().err


# figures from measurements

def test_energy_takes_the_settled_current_out():
    values = {"w_charge": -10e-15, "w_still": -1e-9, "w_span": 2e-9}
    # 10 fC from 1.8 V is 18 fJ, and 1 nA over 2 ns at 1.8 V is 3.6e-3 fJ
    assert writer.energy(values, "w", 1.8) == pytest.approx(0.018 - 3.6e-6)


def test_capacitance_is_charge_over_swing_in_either_direction():
    assert writer.capacitance({"w_charge": -3.6e-15}, "w", 1.8) == pytest.approx(0.002)
    assert writer.capacitance({"w_charge": 3.6e-15}, "w", 1.8) == pytest.approx(0.002)


def test_the_state_names_follow_ckp_d_and_q():
    assert writer.state_when("101") == "CKP&!D&Q"


# Liberty reader and the Verilog entries

LIBRARY = """/* test */
library ("test") {
    capacitive_load_unit (1, "pf");
    cell ("swb_ckdrv_1") {
        area : 2;
        pin ("CKN") {
            timing () {
                related_pin : "CLK";
                cell_rise ("t") { values( \\
                    "%s"); }
                cell_fall ("t") { values("%s"); }
            }
        }
        pin ("CKP") {
            timing () {
                related_pin : "CLK";
                cell_rise ("t") { values("%s"); }
                cell_fall ("t") { values("%s"); }
            }
        }
    }
}
"""


def numbered(offset):
    """Rows whose entry (i, j) reads offset + 10 i + j, so any wrong entry shows."""
    return '", "'.join(", ".join(str(offset + 10 * i + j) for j in range(8)) for i in range(8))


def test_the_specify_delays_are_the_chosen_entries(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY % (numbered(100), numbered(200), numbered(300), numbered(400)))
    text = verilog.model("swb_ckdrv_1", path)
    i, j = grids.SPECIFY_POINT
    entry = 10 * i + j
    assert f"(CLK => CKN) = ({100 + entry:.4f}, {200 + entry:.4f});" in text
    assert f"(CLK => CKP) = ({300 + entry:.4f}, {400 + entry:.4f});" in text
    assert text.startswith("// Generated by swathbank/liberty/verilog.py")


def test_a_liberty_with_an_arc_missing_fails(tmp_path):
    path = tmp_path / "test.lib"
    text = LIBRARY % (numbered(100), numbered(200), numbered(300), numbered(400))
    path.write_text(text.replace('related_pin : "CLK";', 'related_pin : "nokit";', 1))
    with pytest.raises(StudyError, match="CKN: 0 timing groups from CLK"):
        verilog.model("swb_ckdrv_1", path)


def test_the_reader_reads_groups_and_tables():
    top = parse(LIBRARY % (numbered(100), numbered(200), numbered(300), numbered(400)))
    cell = top.one("cell", "swb_ckdrv_1")
    assert cell.value("area") == "2"
    rows = table(cell.one("pin", "CKP").one("timing").one("cell_fall"))
    assert rows[2][5] == 425


def test_an_unclosed_liberty_is_an_error():
    with pytest.raises(StudyError, match="not closed|ends early"):
        parse('library ("test") { cell ("a") { area : 1; }')


# max_capacitance

LOADS = (0.001, 0.002, 0.004)


def test_the_reach_is_interpolated_just_past_a_point():
    assert writer.largest_load(LOADS, (0.5, 1.4, 1.6), 1.5) == pytest.approx(0.003)


def test_the_reach_is_the_last_load_when_no_point_passes_the_limit():
    assert writer.largest_load(LOADS, (0.5, 1.0, 1.5), 1.5) == pytest.approx(0.004)


def test_the_reach_at_a_point_just_past_the_limit_stops_before_it():
    assert writer.largest_load(LOADS, (0.5, 1.0, 1.5001), 1.5) < 0.004


def test_a_transition_past_the_limit_at_the_smallest_load_is_an_error():
    with pytest.raises(StudyError, match="at the smallest load"):
        writer.largest_load(LOADS, (1.6, 1.7, 1.8), 1.5)


# between grid points

from swathbank.liberty import midpoints  # noqa: E402

FIRST = (0.01, 0.02, 0.04)
SECOND = (0.001, 0.003)


def plane(x, y):
    return 0.1 + 2.0 * x + 30.0 * y


def test_interpolation_is_exact_on_a_plane():
    rows = [[plane(x, y) for y in SECOND] for x in FIRST]
    assert midpoints.interpolate(rows, FIRST, SECOND, 0.03, 0.002) == pytest.approx(plane(0.03, 0.002))
    assert midpoints.interpolate(rows, FIRST, SECOND, 0.04, 0.003) == pytest.approx(plane(0.04, 0.003))


def test_a_point_outside_the_index_is_an_error():
    rows = [[plane(x, y) for y in SECOND] for x in FIRST]
    with pytest.raises(StudyError, match="outside the index"):
        midpoints.interpolate(rows, FIRST, SECOND, 0.05, 0.002)


def test_the_midpoints_are_geometric_means():
    assert midpoints.between((0.01, 0.04, 0.16)) == pytest.approx((0.02, 0.08))


def test_an_error_within_the_floor_counts_as_none_and_just_past_it_counts():
    assert midpoints.error(0.100, 0.1019) == 0.0
    assert midpoints.error(0.100, 0.1021) == pytest.approx(2.1)


def test_the_worst_error_is_picked_in_either_order():
    assert midpoints.worst([(1.0, "a"), (6.0, "b")]) == (6.0, "b")
    assert midpoints.worst([(6.0, "b"), (1.0, "a")]) == (6.0, "b")


def test_no_errors_is_an_error():
    with pytest.raises(StudyError, match="no errors"):
        midpoints.worst([])
