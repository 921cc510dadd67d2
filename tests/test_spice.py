import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("spice", ROOT / "benches" / "spice.py")
spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice)

NETLIST = """* two cells
.subckt other A CKN
C0 CKN A 5f
.ends
.subckt core D CKN CKP
X0 a CKN b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 CKN CKP 7.0763e-16
C1 CKN VGND 1.5f
c2 VGND CKN 0.002p
C3 CKP VGND 3e-15
.ends
"""


def test_wiring_counts_every_capacitor_on_the_net_once_in_its_own_cell():
    assert spice.wiring_ff(NETLIST, "core", "CKN") == pytest.approx(0.70763 + 1.5 + 2.0)
    assert spice.wiring_ff(NETLIST, "core", "CKP") == pytest.approx(0.70763 + 3.0)
    assert spice.wiring_ff(NETLIST, "other", "CKN") == pytest.approx(5.0)


def test_a_garbled_capacitor_is_an_error():
    with pytest.raises(spice.StudyError, match=r"line 7: capacitor value '7\.07x' is not a number"):
        spice.wiring_ff(NETLIST.replace("7.0763e-16", "7.07x"), "core", "CKN")
    with pytest.raises(spice.StudyError, match="line 8: cannot read capacitor"):
        spice.wiring_ff(NETLIST.replace("C1 CKN VGND 1.5f", "C1 CKN VGND"), "core", "CKN")


def test_a_missing_cell_or_port_is_an_error():
    with pytest.raises(spice.StudyError, match="no subcircuit nokit_cell"):
        spice.wiring_ff(NETLIST, "nokit_cell", "CKN")
    with pytest.raises(spice.StudyError, match="core has no port Q"):
        spice.wiring_ff(NETLIST, "core", "Q")
