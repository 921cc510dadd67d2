from pathlib import Path

import pytest

from swathbank.liberty import reader

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "swathbank__tt_025C_1v80.lib"
DRIVER_SCHEMATIC = ROOT / "cells" / "swb_ckdrv_1.spice"
DRIVER_EXTRACTED = ROOT / "build" / "extracted" / "swb_ckdrv_1.spice"

# Hand values for the 1.8 V devices. The kit's models give toxe = 4.148 nm, so Cox is
# 3.9 * 8.854e-12 / 4.148e-9 F/m2. Source and drain junctions are taken as 1 fF/um2 and
# 0.1 fF/um, rounded from the models' cjs (0.85 to 1.2 fF/um2) and cjsws (0.03 to 0.09 fF/um).
COX_FF_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e3
JUNCTION_FF_PER_UM2 = 1.0
SIDEWALL_FF_PER_UM = 0.1
VDD = 1.8


def driver():
    return reader.parse(TYPICAL.read_text()).one("cell", "swb_ckdrv_1")


def devices(path):
    """Drain, gate, source and the parameters of each transistor line."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append((words[1], words[2], words[3], {key: float(value) for key, value in parameters.items()}))
    return found


def gate_area(path, net):
    return sum(p["w"] * p["l"] * p.get("m", 1) for _, gate, _, p in devices(path) if gate == net)


def junction_ff(path, nets):
    total = 0.0
    for drain, _, source, p in devices(path):
        if drain in nets:
            total += p["ad"] * JUNCTION_FF_PER_UM2 + p["pd"] * SIDEWALL_FF_PER_UM
        if source in nets:
            total += p["as"] * JUNCTION_FF_PER_UM2 + p["ps"] * SIDEWALL_FF_PER_UM
    return total


def wiring_ff(path, nets):
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and (words[1] in nets or words[2] in nets):
            total += float(words[3]) * 1e15
    return total


def test_the_clock_input_is_its_gate_area_times_cox():
    """CLK drives 21.2 um of 0.15 um gates, 26.5 fF; a factor of 2 either way fails."""
    hand_ff = gate_area(DRIVER_SCHEMATIC, "CLK") * COX_FF_PER_UM2
    liberty_ff = float(driver().one("pin", "CLK").value("capacitance")) * 1e3
    assert hand_ff == pytest.approx(26.47, abs=0.05)
    assert 0.8 < liberty_ff / hand_ff < 1.4


def test_the_driver_energy_is_c_v2_of_its_inner_nodes():
    """At the fastest edge and least load, a clock cycle charges CLKB, and CKN and CKP's own
    junctions and wiring, once each. The load's C V^2 is already out of the Liberty figure."""
    assert DRIVER_EXTRACTED.is_file(), "run `make extract` first"
    nets = ("clkb", "CKN", "CKP")
    hand_ff = (gate_area(DRIVER_SCHEMATIC, "CLKB") * COX_FF_PER_UM2 + junction_ff(DRIVER_EXTRACTED, nets)
               + wiring_ff(DRIVER_EXTRACTED, nets))
    hand_fj = hand_ff * VDD ** 2

    cell = driver()
    liberty_fj = 0.0
    for pin in ("CKN", "CKP"):
        power = cell.one("pin", pin).one("internal_power")
        for edge in ("rise_power", "fall_power"):
            liberty_fj += reader.table(power.one(edge))[0][0] * 1e3
    assert 0.8 < liberty_fj / hand_fj < 1.6


# our core beside the kit's flop

def test_the_kit_flop_is_read_at_its_first_entry():
    from swathbank.liberty import compare
    kit = reader.parse(compare.kit_library("tt").read_text())
    figures = compare.flop_figures(kit.one("cell", compare.KIT_CELL), "CLK")
    # the kit's tt tables start with 0.2692208 ns rising and 0.2652426 ns falling
    assert figures["clock to Q, Q rising (ps)"] == pytest.approx(269.2208)
    assert figures["clock to Q, Q falling (ps)"] == pytest.approx(265.2426)


def test_a_flop_without_its_clock_arc_is_an_error():
    from swathbank.liberty import compare
    from swathbank.spice import StudyError
    ours = reader.parse(TYPICAL.read_text()).one("cell", "swb_dice_1")
    with pytest.raises(StudyError, match="0 rising_edge groups from CLK"):
        compare.flop_figures(ours, "CLK")
