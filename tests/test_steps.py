import pytest

from swathbank.liberty import steps
from swathbank.spice import StudyError


def library(delays, setup="0.05, 0.06", pin="Q"):
    rows = ", ".join(f'"{row}"' for row in delays)
    return f"""library ("test") {{
        cell ("cell") {{
            bundle ("D") {{
                timing () {{
                    related_pin : "CLK";
                    timing_type : "setup_rising";
                    rise_constraint ("constraint") {{ values("{setup}"); }}
                }}
            }}
            pin ("{pin}") {{
                timing () {{
                    related_pin : "CLK";
                    timing_type : "rising_edge";
                    cell_rise ("delay") {{ values({rows}); }}
                }}
            }}
        }}
    }}"""


SHIPPED = library(["0.1, 0.2", "0.3, 0.4"])


def worst_of(finer, shipped=SHIPPED):
    return dict(steps.compare(shipped, finer))


def test_identical_runs_differ_nowhere():
    assert all(percent == 0 for percent, _ in worst_of(SHIPPED).values())
    assert sorted(worst_of(SHIPPED)) == ["cell D CLK setup_rising rise_constraint", "cell Q CLK rising_edge cell_rise"]


@pytest.mark.parametrize("finer, past, place", [
    ("0.02201, 0.3", True, (0, 0)),
    ("0.02199, 0.3", False, (0, 0)),
    ("0.01799, 0.3", True, (0, 0)),
    ("0.02, 0.3158", True, (0, 1)),
    ("0.02, 0.3157", False, (0, 1)),
    ("0.02, 0.2857", True, (0, 1)),
])
def test_a_constraint_just_past_2_ps_or_5_percent_counts_either_way(finer, past, place):
    shipped = library(["0.1, 0.2", "0.3, 0.4"], setup="0.02, 0.3")
    percent, where = worst_of(library(["0.1, 0.2", "0.3, 0.4"], setup=finer), shipped)[
        "cell D CLK setup_rising rise_constraint"]
    assert (percent > steps.LIMIT_PCT) == past
    if past:
        assert where[:2] == place


def test_the_worst_entry_is_found_in_either_order():
    one = worst_of(library(["0.11, 0.2", "0.3, 0.42"]))["cell Q CLK rising_edge cell_rise"]
    other = worst_of(library(["0.105, 0.2", "0.3, 0.45"]))["cell Q CLK rising_edge cell_rise"]
    assert one[1][:2] == (0, 0)
    assert other[1][:2] == (1, 1)
    assert one[0] == pytest.approx(1 / 0.11) and other[0] == pytest.approx(5 / 0.45)


def test_within_the_floor_the_largest_difference_is_reported_in_either_order():
    one = worst_of(library(["0.1005, 0.2", "0.3, 0.401"]))["cell Q CLK rising_edge cell_rise"]
    other = worst_of(library(["0.101, 0.2", "0.3, 0.4005"]))["cell Q CLK rising_edge cell_rise"]
    assert one[0] == other[0] == 0
    assert one[1][:2] == (1, 1)
    assert other[1][:2] == (0, 0)


def test_a_table_missing_from_the_finer_run_is_an_error():
    with pytest.raises(StudyError, match="tables differ"):
        steps.compare(SHIPPED, library(["0.1, 0.2", "0.3, 0.4"], pin="QN"))


def test_a_table_given_twice_is_an_error():
    doubled = SHIPPED.replace('pin ("Q")', 'pin ("Q") { timing () { related_pin : "CLK"; '
                              'timing_type : "rising_edge"; cell_rise ("delay") { values("0.1"); } } }\n'
                              '            pin ("Q")', 1)
    with pytest.raises(StudyError, match="two tables cell Q CLK rising_edge cell_rise"):
        steps.compare(doubled, SHIPPED)


def test_a_table_of_another_shape_is_an_error():
    with pytest.raises(StudyError, match="another shape"):
        steps.compare(SHIPPED, library(["0.1, 0.2, 0.25", "0.3, 0.4, 0.45"]))


def test_garbled_values_are_an_error():
    with pytest.raises(StudyError, match="cannot read the values"):
        steps.compare(SHIPPED, library(["0.1, fast", "0.3, 0.4"]))


def test_a_liberty_without_timing_is_an_error():
    with pytest.raises(StudyError, match="no timing tables"):
        steps.compare('library ("test") { cell ("cell") { area : 1; } }', SHIPPED)
