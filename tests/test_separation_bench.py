import importlib.util
import shutil
from pathlib import Path

import pytest

from swathbank import separation, wiring
from swathbank.separation import Pair, Report, Separation
from tests.test_separation import Sketch

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "swb_dice_1.gds"

spec = importlib.util.spec_from_file_location("separation_bench", ROOT / "benches" / "separation.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{line!r} is not NAME = NUMBER"
        found[name] = float(value)
    return found


@pytest.fixture
def two_pairs(tmp_path):
    sketch = Sketch("swb_dice_1")
    sketch.piece("a", 0, 0)
    sketch.piece("b", 1540, 0)
    sketch.piece("c", 0, 2000)
    sketch.piece("d", 1140, 2000)
    return sketch.write(tmp_path / "two_pairs.gds")


def test_each_pair_and_the_smallest_are_printed_as_figures():
    report = Report("swb_dice_1", (
        Separation(Pair("storage a/c", "ma", "mc"), 6.53),
        Separation(Pair("keeper stacks", "mb", "md", stack=True), 3.09),
        Separation(Pair("writers", "wmb", "wmd"), 2.87),
    ))
    assert bench.figure_lines(report) == [
        "ma_mc_um = 6.530", "mb_stack_md_stack_um = 3.090", "wmb_wmd_um = 2.870", "smallest_um = 2.870"]


@pytest.mark.parametrize("pairs", [
    (Pair("wide", "a", "b"), Pair("close", "c", "d")),
    (Pair("close", "d", "c"), Pair("wide", "b", "a")),
])
def test_the_bench_prints_the_smallest_of_a_layout_in_either_order(two_pairs, monkeypatch, capsys, pairs):
    monkeypatch.setattr(separation, "PAIRS", pairs)
    assert bench.main([str(two_pairs)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["smallest_um"] == pytest.approx(0.8)
    assert len(found) == 3


def test_the_bench_fails_when_the_report_fails(two_pairs, tmp_path, capsys):
    assert bench.main([str(two_pairs)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "separation: " in captured.err and "no label ma" in captured.err

    assert bench.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_the_built_core_keeps_its_pairs_apart(tmp_path, capsys):
    """Stands in for the row dice_separation, which signoff cannot run on a layout."""
    assert BUILT.is_file(), "run `make gds` first"
    layout = Path(shutil.copy(BUILT, tmp_path / "swb_dice_1.gds"))
    (limit,) = wiring.limits(bench="separation")

    assert bench.main([str(layout)]) == 0
    smallest = figures(capsys.readouterr().out)["smallest_um"]
    assert limit.holds(smallest), f"smallest separation {smallest:.3f} um, {limit.words()} um"
