import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = KIT / "sky130.lib.spice"

# benches/ is no package, so the bench is loaded from its file
spec = importlib.util.spec_from_file_location("dice_clock_load", ROOT / "benches" / "dice_clock_load.py")
load = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load)

VDD = load.CORNER.vdd

GOOD = """\
Circuit: swb_dice_1 clock load at tt, schematic with layout junctions
dice_clock_load data=0 ckn_fall=5.37815E-15 ckp_rise=-5.36752E-15 ckn_rise=-5.36784E-15 ckp_fall=5.37429E-15 q_read=5.05426E-06
dice_clock_load data=1 ckn_fall=5.25994E-15 ckp_rise=-5.23531E-15 ckn_rise=-5.26345E-15 ckp_fall=5.23335E-15 q_read=1.8
"""


def ngspice_or_fail():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def stand_in(ckn_ff, ckp_ff):
    """A core that is a fixed capacitor on each clock pin, with Q following D."""
    return "\n".join([
        ".subckt swb_dice_1 D CKN CKP Q VPWR VGND",
        f"c_ckn CKN VGND {ckn_ff:g}f",
        f"c_ckp CKP VGND {ckp_ff:g}f",
        "r_q Q D 1k",
        ".ends",
        "",
    ])


@pytest.fixture
def empty_models(tmp_path):
    # the stand-in needs no device models, which saves the kit's load time
    path = tmp_path / "empty.lib"
    path.write_text(".lib tt\n.endl tt\n")
    return path


# method against ideal capacitors

@pytest.mark.parametrize("ckn_ff, ckp_ff", [(3.0, 5.0), (5.0, 3.0)])
def test_the_charge_of_an_ideal_capacitor_gives_its_value(tmp_path, empty_models, ckn_ff, ckp_ff):
    ngspice_or_fail()
    table, _ = load.measure(tmp_path / "run", empty_models, stand_in(ckn_ff, ckp_ff))
    assert set(table) == {"0", "1"}
    for row in table.values():
        for direction in ("rise", "fall"):
            assert row["CKN", direction] == pytest.approx(ckn_ff, rel=0.02)
            assert row["CKP", direction] == pytest.approx(ckp_ff, rel=0.02)
    assert load.larger(table) == pytest.approx({"CKN": ckn_ff, "CKP": ckp_ff}, rel=0.02)


# parsing

def test_a_good_output_gives_each_load_with_its_sign():
    table = load.loads(load.parse_results(GOOD), VDD)
    assert table["0"]["CKN", "fall"] == pytest.approx(5.37815 / 1.8)
    assert table["0"]["CKP", "rise"] == pytest.approx(5.36752 / 1.8)
    assert table["1"]["CKN", "rise"] == pytest.approx(5.26345 / 1.8)
    assert load.larger(table) == pytest.approx({"CKN": 5.37815 / 1.8, "CKP": 5.37429 / 1.8})


def test_a_garbled_line_is_an_error():
    text = GOOD.replace("ckp_rise=-5.23531E-15 ", "ckp_rise=-5.23531E-15")
    with pytest.raises(load.StudyError, match=r"line 3: garbled result line 'dice_clock_load data=1 "):
        load.parse_results(text)


def test_a_garbled_number_is_an_error():
    text = GOOD.replace("ckn_rise=-5.36784E-15", "ckn_rise=-5.3G784E-15")
    with pytest.raises(load.StudyError, match="line 2: ckn_rise is '-5.3G784E-15', not a number"):
        load.parse_results(text)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_an_empty_output_is_an_error(text):
    with pytest.raises(load.StudyError, match="ngspice printed nothing"):
        load.parse_results(text)


def test_an_output_without_results_is_an_error():
    with pytest.raises(load.StudyError, match="missing result lines: data=0, data=1"):
        load.parse_results("Circuit: swb_dice_1 clock load\nNo. of Data Rows : 5013\n")


def test_a_failed_measure_is_an_error():
    text = GOOD.replace("Circuit:", "meas tran ckp_fall integ i(vckp) from=3.9n to=4.8n failed!\nCircuit:")
    with pytest.raises(load.StudyError, match="line 1: failed measure: meas tran ckp_fall"):
        load.parse_results(text)


def test_a_repeated_or_unasked_state_is_an_error():
    line = GOOD.splitlines()[1]
    with pytest.raises(load.StudyError, match="data=0 reported twice"):
        load.parse_results(GOOD + line + "\n")
    with pytest.raises(load.StudyError, match="data=2 was not asked for"):
        load.parse_results(GOOD.replace("data=1", "data=2"))


def test_a_charge_of_the_wrong_sign_is_an_error():
    results = load.parse_results(GOOD.replace("ckp_rise=-5.23531E-15", "ckp_rise=5.23531E-15"))
    with pytest.raises(load.StudyError, match="data=1: CKP rise moved -5.23531e-15 C"):
        load.loads(results, VDD)


def test_a_core_that_missed_d_is_an_error():
    results = load.parse_results(GOOD.replace("q_read=1.8", "q_read=0.9"))
    with pytest.raises(load.StudyError, match="data=1: Q is 0.9 V .* did not capture D"):
        load.loads(results, VDD)


# running

def test_a_missing_netlist_is_an_error(tmp_path, capsys):
    missing = tmp_path / "no_core.spice"
    with pytest.raises(load.StudyError, match="netlist .*no_core.spice not found"):
        load.hand_estimate(missing)
    assert load.main(["--netlist", str(missing), "--out", str(tmp_path / "out")]) == 1
    assert re.search(r"dice_clock_load: error: netlist .*no_core.spice not found", capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_a_missing_ngspice_is_an_error(tmp_path, monkeypatch, empty_models):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(load.StudyError, match="ngspice is not on PATH"):
        load.measure(tmp_path / "run", empty_models, stand_in(3, 5))


def test_missing_models_are_an_error(tmp_path):
    ngspice_or_fail()
    with pytest.raises(load.StudyError, match="model library .* not found"):
        load.measure(tmp_path / "run", tmp_path / "sky130.lib.spice", stand_in(3, 5))


@pytest.mark.parametrize("body, message", [
    ("exit 0", "ngspice printed nothing"),
    ("echo 'dice_clock_load data=0 ckn_fall=1e-15'", "line 1: garbled result line"),
    ("exit 3", "ngspice exited with 3"),
])
def test_a_bad_ngspice_run_is_an_error(tmp_path, monkeypatch, empty_models, body, message, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    with pytest.raises(load.StudyError, match=message):
        load.measure(tmp_path / "run", empty_models, stand_in(3, 5))


# deck and hand estimate

def test_the_deck_drives_complements_at_tt_on_one_thread():
    lines = load.write_deck("/kit/sky130.lib.spice").splitlines()
    assert ".lib /kit/sky130.lib.spice tt" in lines
    assert ".temp 25" in lines and ".param vdd=1.8" in lines
    assert "vckn ckn 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)" in lines
    assert "vckp ckp 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[1] == "set num_threads=1"
    assert control.count("run") == 2
    assert [line for line in control if line.startswith("alterparam")] == ["alterparam data=0", "alterparam data=1"]


def test_the_hand_estimate_counts_eight_gates_a_phase():
    estimates = load.hand_estimate()
    for pin in load.PINS:
        estimate = estimates[pin]
        assert estimate.gates == {"nfet": 4, "hvt pfet": 4}
        # fF/um and um; each phase has two wide transmission-gate devices and two keepers
        # of each kind
        epsilon_ox = 3.9 * 8.8541878e-3
        width = 2 * 0.65 + 2 * 0.42
        nfet = width * 0.15 * epsilon_ox / 4.148e-3
        pfet = width * 0.15 * epsilon_ox / 4.23e-3
        overlap = width * (0.4898136 + 0.1186404)
        assert estimate.held("1") == pytest.approx(overlap + nfet)
        assert estimate.held("0") == pytest.approx(overlap + pfet)
        assert estimate.every_channel == pytest.approx(overlap + nfet + pfet)


def model_card(text, name):
    start = text.index(f".model {name} ")
    end = text.index(".model ", start + 1)
    card = text[start:end]
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card)}


@pytest.mark.parametrize("model", [load.rules.NFET, load.rules.PFET])
def test_the_oxide_comes_from_the_kit_model_bin(model):
    path = KIT / "continuous" / "models_fet.spice"
    if not path.is_file():
        pytest.fail(f"{path} not found, check PDK_ROOT")
    oxide = load.OXIDE[model]
    card = model_card(path.read_text(), oxide.card)
    assert float(card["lmin"]) <= 0.15e-6 < float(card["lmax"])
    assert float(card["wmin"]) <= 0.42e-6 < float(card["wmax"])
    assert float(card["toxe"]) == pytest.approx(oxide.toxe)
    assert float(card["epsrox"]) == pytest.approx(load.EPSROX)
    overlap = [float(re.fullmatch(r"\{(\S+)/sw_func_tox_lv_ratio\}", card[key])[1]) for key in ("cgso", "cgdo")]
    assert sum(overlap) == pytest.approx(oxide.overlap)


# the core itself

def test_the_core_load_is_equal_on_both_phases_and_near_the_hand_estimate(tmp_path):
    ngspice_or_fail()
    table, _ = load.measure(tmp_path / "run", MODELS, load.core_netlist())
    estimates = load.hand_estimate()
    assert load.outside(table, estimates, 1.5) == []
    measured = load.larger(table)
    assert measured["CKN"] == pytest.approx(measured["CKP"], rel=0.05)
