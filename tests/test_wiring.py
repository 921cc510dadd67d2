import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from swathbank import wiring
from swathbank.spice import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNDER = CASES / "wiring_under.spice"
LARGEST = CASES / "wiring_largest.spice"
EXTRACTED = ROOT / "build" / "extracted" / "swb_dice_1.spice"

spec = importlib.util.spec_from_file_location("wiring_bench", ROOT / "benches" / "wiring.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def verdicts(path):
    return {limit.row: holds for limit, _, holds in wiring.judge(wiring.measure(path), wiring.limits())}


# Sums

def test_each_net_sums_its_capacitors_with_coupling_on_both_ends():
    report = wiring.measure(UNDER)

    assert report.net_ff("CKN") == pytest.approx(0.4 + 0.999)
    assert report.net_ff("CKP") == pytest.approx(0.4 + 0.999)
    assert report.net_ff("sa") == pytest.approx(0.2 + 0.999)
    assert report.net_ff("sd") == pytest.approx(0.2 + 0.999)
    assert report.net_ff("wsd") == pytest.approx(0.1 + 0.699)
    assert report.net_ff("VGND") == pytest.approx(8 * 0.999 + 4 * 0.699)
    assert report.net_ff("Q") == pytest.approx(0.3)


def test_the_report_has_one_line_for_every_net_of_the_cell():
    report = wiring.measure(UNDER)

    nets = [line.split()[0] for line in report.net_lines()]
    assert sorted(nets) == sorted(["D", "CKN", "CKP", "Q", "VPWR", "VGND", *wiring.STORAGE, *wiring.WRITERS])
    assert "sd 1.199" in report.net_lines()


def test_the_rows_of_the_configuration_are_review_r18():
    limits = {limit.figure: (limit.max, limit.min) for limit in wiring.limits()}
    assert limits == {"storage_max_ff": (1.2, None), "writer_max_ff": (0.8, None),
                      "ckn_ff": (1.4, None), "ckp_ff": (1.4, None)}


# Limits

def test_every_net_just_under_its_limit_holds():
    assert verdicts(UNDER) == dict.fromkeys(
        ("dice_wiring_storage", "dice_wiring_writers", "dice_wiring_ckn", "dice_wiring_ckp"), True)


@pytest.mark.parametrize("line, past, row", [
    ("Cw14 sd VGND 0.999F", "Cw14 sd VGND 1.001F", "dice_wiring_storage"),
    ("Cw4 ma VGND 0.999f", "Cw4 ma VGND 1.001f", "dice_wiring_storage"),
    ("+ 0.699f", "+ 0.701f", "dice_wiring_writers"),
    ("Cw1 CKN VGND 0.999f", "Cw1 CKN VGND 1.001f", "dice_wiring_ckn"),
    ("Cw2 CKP VPWR 9.99e-16", "Cw2 CKP VPWR 1.001e-15", "dice_wiring_ckp"),
])
def test_a_net_just_past_its_limit_fails_its_row_alone(tmp_path, line, past, row):
    text = UNDER.read_text()
    assert line in text
    found = verdicts(case(tmp_path, text.replace(line, past)))
    assert [name for name, holds in found.items() if not holds] == [row]


def test_the_command_fails_over_a_limit_and_passes_under(tmp_path, capsys):
    assert wiring.main([str(UNDER)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"dice_wiring_storage\s+ma\s+1\.199 fF\s+max 1\.2\s+holds", out)

    over = case(tmp_path, UNDER.read_text().replace("Cw1 CKN VGND 0.999f", "Cw1 CKN VGND 1.001f"))
    assert wiring.main([str(over)]) == 1
    captured = capsys.readouterr()
    assert re.search(r"dice_wiring_ckn\s+CKN\s+1\.401 fF\s+max 1\.4\s+over", captured.out)
    assert "over the limit: dice_wiring_ckn" in captured.err


# Worst nets

@pytest.mark.parametrize("swap, storage, writer", [(False, "sc", "wsd"), (True, "ma", "wmb")])
def test_the_largest_storage_node_and_writer_are_picked_in_either_order(tmp_path, swap, storage, writer):
    text = LARGEST.read_text()
    if swap:
        text = text.replace("0.9f", "@").replace("1.1f", "0.9f").replace("@", "1.1f")
        text = text.replace("0.5f", "@").replace("0.6f", "0.5f").replace("@", "0.6f")
    report = wiring.measure(case(tmp_path, text))

    figures = {figure.name: (figure.net, figure.ff) for figure in report.figures()}
    assert figures["storage_max_ff"] == (storage, pytest.approx(1.1))
    assert figures["writer_max_ff"] == (writer, pytest.approx(0.6))
    assert report.net_ff("sb") == 0.0


# Refusals

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="absent.spice: no such netlist"):
        wiring.measure(tmp_path / "absent.spice")


def test_an_empty_file_fails():
    with pytest.raises(StudyError, match="the netlist is empty"):
        wiring.measure(CASES / "wiring_empty.spice")


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(StudyError, match="no subcircuit swb_dice_1"):
        wiring.measure(CASES / "wiring_other_cell.spice")


def test_a_garbled_capacitor_fails():
    with pytest.raises(StudyError, match=r"line 4: capacitor value '9\.99e-' is not a number"):
        wiring.measure(CASES / "wiring_garbled.spice")


@pytest.mark.parametrize("line, replacement, message", [
    ("Cw14 sd VGND 0.999F", "Cw14 sd VGND", "line 20: cannot read capacitor"),
    ("Cw14 sd VGND 0.999F", "Cw14 sd VGND 0.999F m=2", "line 20: cannot read capacitor"),
    ("Cw14 sd VGND 0.999F", "Cw14 sd VGND -0.999F", "is negative"),
    ("Cw14 sd VGND 0.999F", "Cw14 sd sd 0.999F", "both ends on sd"),
    ("Cw14 sd VGND 0.999F", "R0 sd sd_1 12.5", "resistor R0"),
    ("Cw14 sd VGND 0.999F", "V0 sd 0 1.8", "cannot read 'V0 sd 0 1.8'"),
    (".ends swb_dice_1\n", "", "has no .ends"),
])
def test_an_unreadable_cell_fails(tmp_path, line, replacement, message):
    text = UNDER.read_text()
    assert line in text
    with pytest.raises(StudyError, match=message):
        wiring.measure(case(tmp_path, text.replace(line, replacement)))


def test_a_cell_without_a_storage_node_fails(tmp_path):
    text = UNDER.read_text().replace(" sd ", " qn ")
    with pytest.raises(StudyError, match="swb_dice_1 has no net sd"):
        wiring.measure(case(tmp_path, text))


def test_the_command_fails_on_an_unreadable_netlist(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 1
    assert "wiring: error:" in capsys.readouterr().err


def test_a_configuration_without_wiring_rows_fails(tmp_path):
    config = case(tmp_path, '[[spec]]\nname = "other"\nfigure = "ckdrv.energy_fj"\nmax = 1\n', "config.toml")
    with pytest.raises(StudyError, match="no rows on the wiring bench"):
        wiring.limits(config)


# Bench

def test_the_bench_prints_each_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(UNDER))
    assert bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "sd_ff = 1.1990" in lines
    assert lines[-4:] == ["storage_max_ff = 1.1990", "writer_max_ff = 0.7990", "ckn_ff = 1.3990",
                          "ckp_ff = 1.3990"]


@pytest.mark.parametrize("netlist", [None, "absent.spice", "wiring_empty.spice", "wiring_garbled.spice",
                                     "wiring_other_cell.spice"])
def test_the_bench_fails_on_unreadable_input(monkeypatch, capsys, netlist):
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("wiring: ")


# Second method

def test_the_charge_method_agrees_within_the_tolerance_and_no_further():
    assert wiring.agrees(1.0, 1.019) and wiring.agrees(1.0, 0.981)
    assert not wiring.agrees(1.0, 1.021) and not wiring.agrees(1.0, 0.979)


@pytest.mark.parametrize("net", ["sd", "CKN"])
def test_ngspice_gives_the_sum_of_a_hand_netlist(tmp_path, net):
    summed = wiring.measure(UNDER).net_ff(net)
    assert wiring.agrees(summed, wiring.ngspice_ff(UNDER, net, tmp_path / "run"))


@pytest.fixture
def extracted(tmp_path):
    """A copy of the extracted core, which others may rewrite while we read it."""
    assert EXTRACTED.is_file(), "run `make extract` first"
    return Path(shutil.copy(EXTRACTED, tmp_path / "swb_dice_1.spice"))


def largest_on(path, net):
    capacitors = [item for item in wiring.read_netlist(path).capacitors if net in (item.first, item.second)]
    return max(capacitors, key=lambda item: item.ff)


def test_ngspice_gives_the_sum_of_the_worst_storage_node(extracted, tmp_path):
    report = wiring.measure(extracted)
    net, summed = report.figures()[0].net, report.figures()[0].ff
    assert net in wiring.STORAGE
    simulated = wiring.ngspice_ff(extracted, net, tmp_path / "run")
    assert wiring.agrees(summed, simulated), f"{net}: summed {summed:.4f} fF, ngspice {simulated:.4f} fF"


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_halved_or_doubled_capacitor_is_caught(extracted, tmp_path, factor):
    report = wiring.measure(extracted)
    net, summed = report.figures()[0].net, report.figures()[0].ff
    capacitor = largest_on(extracted, net)
    changed = f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.ff * factor:.6g}f"
    text = extracted.read_text()
    assert text.count(capacitor.line) == 1
    path = case(tmp_path, text.replace(capacitor.line, changed), "changed.spice")

    assert not wiring.agrees(summed, wiring.ngspice_ff(path, net, tmp_path / "run"))
