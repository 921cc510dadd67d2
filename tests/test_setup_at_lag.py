import importlib.util
from pathlib import Path

import pytest

from swathbank.spice import StudyError, kit_models, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("setup_at_lag", ROOT / "benches" / "setup_at_lag.py")
setup_at_lag = importlib.util.module_from_spec(spec)
spec.loader.exec_module(setup_at_lag)

NETLIST = ROOT / "build" / "extracted" / "swb_dice_1.spice"
LIBRARY = ROOT / "lib" / "swathbank__tt_025C_1v80.lib"
LAG = setup_at_lag.grids.LAGS_PS["tt"]["largest"]


def header(tmp_path):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd=1.8\n")
    return path


def run(tmp_path, setup_ns):
    assert NETLIST.is_file(), "run `make extract` first"
    folder = tmp_path / "run"
    text = setup_at_lag.deck(header(tmp_path), NETLIST, 1.8, "rise", setup_ns, LAG)
    run_ngspice(text, folder, "test: ")
    return setup_at_lag.outcome((folder / "run.log").read_text(), "test")


def test_the_published_setup_holds_at_the_largest_lag_and_less_does_not(tmp_path):
    published = setup_at_lag.published_setup(LIBRARY, "rise")
    assert run(tmp_path / "at", published)
    assert not run(tmp_path / "short", published - 0.02)


def test_a_missing_trial_is_an_error():
    with pytest.raises(StudyError, match="trials \\[0\\], not 0 and 1"):
        setup_at_lag.outcome("@ trial 0 1\n", "test")


def test_a_garbled_trial_is_an_error():
    with pytest.raises(StudyError, match="printed 'yes'"):
        setup_at_lag.outcome("@ trial 0 1\n@ trial 1 yes\n", "test")


def test_a_core_that_fails_even_early_is_an_error():
    with pytest.raises(StudyError, match="does not capture"):
        setup_at_lag.outcome("@ trial 0 0\n@ trial 1 0\n", "test")


def test_a_liberty_without_setup_is_an_error(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text('library ("test") { cell ("swb_dice_1") { pin ("D") { direction : "input"; } } }\n')
    with pytest.raises(StudyError, match="0 setup_rising groups"):
        setup_at_lag.published_setup(path, "rise")


# published setup of the row on the slow corner

def setup_library(tmp_path, rise, fall, group="setup_rising"):
    text = (ROOT / "tests" / "cases" / "setup_library.lib").read_text()
    path = tmp_path / "setup.lib"
    path.write_text(text.replace("RISE", f"{rise:g}").replace("FALL", f"{fall:g}").replace("setup_rising", group))
    return path


@pytest.mark.parametrize("rise, fall", [(0.4001, 0.3), (0.3, 0.4001)])
def test_the_later_d_edge_sets_the_published_setup(tmp_path, rise, fall):
    assert setup_at_lag.worst_setup_ps(setup_library(tmp_path, rise, fall)) == pytest.approx(400.1)


def test_a_library_without_the_setup_group_is_an_error(tmp_path):
    with pytest.raises(StudyError, match="0 setup_rising groups"):
        setup_at_lag.worst_setup_ps(setup_library(tmp_path, 0.3, 0.3, group="hold_rising"))
