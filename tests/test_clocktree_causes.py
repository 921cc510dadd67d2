import importlib.util
from pathlib import Path

import pytest

from swathbank.spice import StudyError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("clocktree_causes", ROOT / "benches" / "clocktree_causes.py")
causes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(causes)

CORE = """.subckt swb_dice_1 D CKN CKP Q VPWR VGND
C1 sd CKN 0.2e-15
C2 CKP sd 0.1e-15
C3 ma CKN 1.0e-15
C4 sd VGND 3.0e-15
.ends
"""

BANK = """.subckt swb_bank6 CLK D0 Q0 VPWR VGND
C1 xbit2_sd ckn 0.3e-15
C2 ckn xbit2_sd 0.1e-15
C3 xbit2_sd ckp 0.05e-15
C4 xbit2_ma ckn 1.0e-15
C5 xbit1_sd xbit2_sd 0.28e-15
C6 xbit2_sd VGND 3.0e-15
C7 xbit2_sb xbit2_sd 0.5e-15
.ends
"""


def values(text):
    return {words[0]: (words[1], words[2], float(words[3]) * 1e15)
            for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "C"}


def test_the_excess_over_the_lone_core_is_listed_per_bit_net_and_phase():
    found = causes.excess(BANK, CORE)
    assert found[2, "sd", "ckn"] == pytest.approx((0.4, 0.2))
    assert found[2, "sd", "ckp"] == pytest.approx((0.05, 0.1))
    assert found[2, "ma", "ckn"] == pytest.approx((1.0, 1.0))


def test_trimming_scales_only_couplings_above_the_lone_cores():
    found = values(causes.trimmed(BANK, CORE))
    assert found["C1"][2] == pytest.approx(0.15)
    assert found["C2"][2] == pytest.approx(0.05)
    assert found["C3"][2] == pytest.approx(0.05)
    assert found["C4"][2] == pytest.approx(1.0)
    assert found["C5"][2] == pytest.approx(0.28)


def test_a_coupling_between_two_cores_goes_to_ground_on_both_sides():
    found = values(causes.apart(BANK))
    assert found["C5"] == ("xbit1_sd", "VGND", pytest.approx(0.28))
    assert found["C5_apart"] == ("xbit2_sd", "VGND", pytest.approx(0.28))
    assert found["C7"] == ("xbit2_sb", "xbit2_sd", pytest.approx(0.5))
    assert found["C1"] == ("xbit2_sd", "ckn", pytest.approx(0.3))


@pytest.mark.parametrize("text, message", [
    (".subckt swb_bank6 A\n.ends\n", "no capacitors"),
    (".subckt swb_bank6 A\nC1 a b\n.ends\n", "cannot read capacitor"),
    (".subckt swb_bank6 A\nC1 a b 0.3f\n.ends\n", "C1 is '0.3f', not a number"),
])
def test_a_netlist_without_readable_capacitors_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        causes.capacitors(text, "swb_bank6")


def test_the_study_stops_without_the_extracted_netlists(tmp_path, capsys):
    assert causes.main(["--netlists", str(tmp_path)]) == 1
    assert "run make extract first" in capsys.readouterr().err
