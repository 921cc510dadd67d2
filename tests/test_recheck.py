import importlib.util
from pathlib import Path

import pytest

from swathbank.liberty import decks
from swathbank.spice import StudyError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("recheck", ROOT / "benches" / "recheck.py")
recheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recheck)

NETLISTS = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "swathbank__tt_025C_1v80.lib"


# the committed Liberty at tt against ngspice at fine steps

@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    for cell in ("swb_ckdrv_1", "swb_bank6"):
        assert (NETLISTS / f"{cell}.spice").is_file(), "run `make extract` first"
    found = recheck.recheck("tt", NETLISTS, TYPICAL, tmp_path_factory.mktemp("recheck"))
    print(recheck.report(found))
    return found


def test_the_driver_first_table_entry_is_within_tolerance(rows):
    driver = [row for row in rows if row.name.startswith("swb_ckdrv_1")]
    assert len(driver) == 8
    assert [row.name for row in driver if row.missed] == []


def test_the_bank_setup_at_a_half_nanosecond_clock_edge_is_within_tolerance_and_safe(rows):
    (setup,) = [row for row in rows if row.name.startswith("swb_bank6")]
    assert setup.safe
    assert not setup.missed


# judging a figure

@pytest.mark.parametrize("published, simulated, missed", [
    (0.02001, 0.018, True),
    (0.01999, 0.018, False),
    (0.016, 0.01801, True),
    (0.1051, 0.1, True),
    (0.1049, 0.1, False),
    (0.0949, 0.1, True),
    (0.0951, 0.1, False),
])
def test_a_figure_misses_just_past_2_ps_or_5_percent_either_way(published, simulated, missed):
    assert recheck.Row("test", published, simulated).missed == missed


def test_an_unsafe_constraint_misses_even_when_close():
    assert recheck.Row("test", 0.05, 0.05, safe=False).missed
    assert not recheck.Row("test", 0.05, 0.05, safe=True).missed


def test_the_report_counts_the_misses():
    text = recheck.report([recheck.Row("close", 0.1, 0.1), recheck.Row("far", 0.2, 0.1)])
    assert "far" in text.splitlines()[2] and text.splitlines()[2].endswith("missed")
    assert text.splitlines()[-1] == "figures past 5 % or 2 ps, or unsafe: 1 of 2"


# reading

def search_output(published, threshold=0.1e-9):
    """The lines of the bank's search deck for a bank whose setup is the threshold, in s."""
    low, high = (value * 1e-9 for value in decks.bracket_ns(*recheck.bank_setup_slews(recheck.BANK_SETUP_ENTRY),
                                                             1.0))
    lines, value = [], high
    for step in range(recheck.bank_setup_halvings(recheck.BANK_SETUP_ENTRY) + 1):
        passed = value >= threshold
        lines.append(f"@ trial 0_0 {step} {value:.9g} {int(passed)}")
        low, high = (low, value) if passed else (value, high)
        value = (low + high) / 2
    lines.append(f"@ bracket 0_0 {low:.9g} {high:.9g} 1")
    return "\n".join(lines + ([f"@ published {published}"] if published is not None else []))


def test_the_trial_at_the_published_setup_is_read():
    row = recheck.bank_setup_row(search_output("0"), 0.1, "rise", "test")
    assert row.safe is False
    assert 0.1 <= row.simulated < 0.1 + recheck.RESOLUTION_NS


@pytest.mark.parametrize("published", [None, "yes", "1 1"])
def test_a_missing_or_garbled_published_trial_is_an_error(published):
    with pytest.raises(StudyError, match="trial at the published setup"):
        recheck.bank_setup_row(search_output(published), 0.1, "rise", "test")


def test_a_driver_output_with_a_point_missing_is_an_error():
    with pytest.raises(StudyError, match="no values"):
        recheck.driver_rows("", {"ckn_fall_delay": 0.01}, "test")


def test_a_liberty_without_the_bank_setup_is_an_error(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text('library ("test") { cell ("swb_bank6") { bundle ("D") { direction : "input"; } } }\n')
    with pytest.raises(StudyError, match="0 setup_rising groups"):
        recheck.published_bank_setup(path)


def test_a_liberty_without_the_driver_is_an_error(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text('library ("test") { cell ("swb_dice_1") { area : 1; } }\n')
    with pytest.raises(StudyError, match="cell swb_ckdrv_1"):
        recheck.published_driver(path)


def test_the_command_fails_with_a_message_when_a_netlist_is_missing(tmp_path, capsys):
    assert recheck.main(["--netlists", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "netlist" in capsys.readouterr().err


def test_the_bank_search_ends_within_its_resolution():
    low, high = decks.bracket_ns(*recheck.bank_setup_slews(recheck.BANK_SETUP_ENTRY), 1.0)
    width = (high - low) / 2 ** recheck.bank_setup_halvings(recheck.BANK_SETUP_ENTRY)
    assert recheck.RESOLUTION_NS / 2 < width <= recheck.RESOLUTION_NS


def picoseconds(step):
    assert step.endswith("p")
    return float(step[:-1])


def test_the_recheck_steps_are_finer_than_the_characteriser_s():
    assert picoseconds(recheck.TABLE_STEP) < picoseconds(decks.DRIVER_STEP)
    assert picoseconds(recheck.SEARCH_STEP) <= 5 and picoseconds(recheck.SEARCH_STEP) < picoseconds(decks.SEARCH_STEP)
    assert recheck.RESOLUTION_NS <= 0.002
