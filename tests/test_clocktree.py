import importlib.util
import math
import os
from pathlib import Path

import pytest

from swathbank.spice import StudyError, kit_models, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "lib" / "swathbank__tt_025C_1v80.lib"

spec = importlib.util.spec_from_file_location("clocktree", ROOT / "benches" / "clocktree.py")
clocktree = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clocktree)

VDD = 1.8
BITS = clocktree.BITS
PORTS = " ".join(["CLK", *(f"D{bit}" for bit in range(BITS)), *(f"Q{bit}" for bit in range(BITS)), "VPWR", "VGND"])


def values(rise=(400.0,) * BITS, fall=(380.0,) * BITS, edges=None, hold_decided=1, hold_steps=clocktree.HOLD_STEPS):
    """A full set of result values as the deck prints them, in seconds and volts."""
    found = {}
    for sense, delays in (("rise", rise), ("fall", fall)):
        for bit, delay in enumerate(delays):
            found[f"q{bit}_{sense}_before"] = 0.0 if sense == "rise" else VDD
            found[f"q{bit}_{sense}"] = delay * 1e-12
        found[f"tree_{sense}"] = 120e-12
        found[f"ckn_close_{sense}"] = 150e-12
        found[f"ckp_close_{sense}"] = 190e-12
        for place in clocktree.PLACES:
            for phase in clocktree.PHASES:
                for direction in ("rise", "fall"):
                    edge = (edges or {}).get((place, phase, direction, sense), 100.0)
                    found[f"{place}_{phase}_{direction}_{sense}"] = edge * 1e-12
    found.update(hold_decided=hold_decided, hold_sum=150e-12, hold_steps=hold_steps)
    return found


def header(folder):
    path = folder / "header.spice"
    path.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd={VDD}\n")
    return path


def bank(cells, clock_lines, cores):
    """A swb_bank6 of the given cells' text, with extra lines on the clock nets and the
    cores' clock nodes."""
    return "\n".join([
        cells,
        f".subckt swb_bank6 {PORTS}",
        "xdriver CLK ckn ckp VPWR VGND swb_ckdrv_1",
        *clock_lines,
        *(f"xbit{bit} D{bit} {ckn} {ckp} Q{bit} VPWR VGND swb_dice_1" for bit, (ckn, ckp) in enumerate(cores)),
        ".ends",
        "",
    ])


def simulate(folder, netlist, probes, hold):
    (folder / "bank.spice").write_text(netlist)
    run_ngspice(clocktree.deck(header(folder).resolve(), (folder / "bank.spice").resolve(), probes, hold),
                folder / "run", "test: ")
    text = (folder / "run" / "run.log").read_text()
    return clocktree.figures(clocktree.read_results(text, clocktree.result_names(probes, hold)), VDD, hold)


# skew

@pytest.mark.parametrize("rise_slow, fall_slow", [(12.0, 3.0), (3.0, 12.0)])
def test_the_larger_of_the_two_spreads_is_the_skew(rise_slow, fall_slow):
    found = clocktree.figures(values(rise=(400.0,) * 5 + (400.0 + rise_slow,),
                                     fall=(380.0 + fall_slow,) + (380.0,) * 5), VDD)
    assert found["q_rise_spread_ps"] == pytest.approx(rise_slow)
    assert found["q_fall_spread_ps"] == pytest.approx(fall_slow)
    assert found["q_skew_ps"] == pytest.approx(max(rise_slow, fall_slow))


@pytest.mark.parametrize("delays", [(409.0, 401.0, 400.0, 402.0, 403.0, 404.0),
                                    (401.0, 400.0, 402.0, 403.0, 404.0, 409.0),
                                    (400.0, 401.0, 402.0, 403.0, 404.0, 409.0)])
def test_the_spread_is_slowest_less_fastest_wherever_they_sit(delays):
    assert clocktree.figures(values(rise=delays), VDD)["q_rise_spread_ps"] == pytest.approx(9.0)


def test_the_per_bit_delays_are_printed_in_ps():
    found = clocktree.figures(values(rise=(400.0, 401.0, 402.0, 403.0, 404.0, 405.0)), VDD)
    assert found["q5_rise_ps"] == pytest.approx(405.0)
    assert found["q0_fall_ps"] == pytest.approx(380.0)


@pytest.mark.parametrize("sense, before", [("rise", 0.1 * VDD + 0.01), ("fall", 0.9 * VDD - 0.01)])
def test_a_q_not_on_the_other_rail_before_the_edge_is_an_error(sense, before):
    found = values()
    found[f"q3_{sense}_before"] = before
    with pytest.raises(StudyError, match=f"Q3 is at .* before the CLK edge that makes it {sense}"):
        clocktree.figures(found, VDD)


@pytest.mark.parametrize("delay", [-1.0, 1000.0])
def test_a_q_delay_outside_its_cycle_is_an_error(delay):
    with pytest.raises(StudyError, match="outside its cycle"):
        clocktree.figures(values(fall=(380.0,) * 5 + (delay,)), VDD)


def test_a_spread_of_one_delay_is_an_error():
    with pytest.raises(StudyError, match="two or more"):
        clocktree.spread([400.0])


# balance

@pytest.mark.parametrize("phase", ["ckn", "ckp"])
@pytest.mark.parametrize("place", ["driver", "far"])
def test_the_worst_phase_place_and_cycle_is_the_balance(phase, place):
    # one edge 20 % apart, every other edge 5 % apart
    other = {key: 105.0 for key in [(where, which, "rise", sense) for where in clocktree.PLACES
                                    for which in clocktree.PHASES for sense in clocktree.Q_EDGES]}
    other[place, phase, "rise", "fall"] = 122.2222
    found = clocktree.figures(values(edges=other), VDD)
    assert found["balance_pct"] == pytest.approx(20.0, abs=0.01)
    assert found[f"{phase}_balance_pct"] == pytest.approx(20.0, abs=0.01)
    assert found[f"{'ckp' if phase == 'ckn' else 'ckn'}_balance_pct"] == pytest.approx(200 * 5 / 205, abs=0.01)


def test_a_balance_just_past_15_percent_is_reported_as_it_is():
    found = clocktree.figures(values(edges={("far", "ckp", "fall", "rise"): 116.3}), VDD)
    assert found["balance_pct"] == pytest.approx(200 * 16.3 / 216.3)
    assert found["balance_pct"] > 15


def test_a_clock_edge_that_is_not_positive_is_an_error():
    with pytest.raises(StudyError, match="the rise of ckn at the far probe is"):
        clocktree.figures(values(edges={("far", "ckn", "rise", "fall"): 0.0}), VDD)


# hold search

def test_an_undecided_hold_search_is_an_error():
    with pytest.raises(StudyError, match="hold search has no answer"):
        clocktree.figures(values(hold_decided=0), VDD)
    with pytest.raises(StudyError, match="ran 3 steps"):
        clocktree.figures(values(hold_steps=3), VDD)


def test_the_hold_is_the_sum_less_the_tree_and_the_later_phase():
    found = clocktree.figures(values(), VDD)
    assert (found["tree_ps"], found["closed_ps"], found["r16_sum_ps"]) == pytest.approx((120.0, 190.0, 150.0))
    assert found["hold_ps"] == pytest.approx(150.0 - 120.0 - 190.0)


# reading ngspice's output

def log(found, skip=None):
    return "\n".join(f"@ {name} {value:g}" for name, value in found.items() if name != skip)


def test_a_whole_log_is_read():
    names = clocktree.result_names(clocktree.c_only_probes())
    found = clocktree.read_results(log(values()), names)
    assert set(found) == set(names)


@pytest.mark.parametrize("text, message", [
    ("", "ngspice printed nothing"),
    (log(values(), skip="q4_fall"), "no result for q4_fall"),
    (log(values()) + "\n@ q0_rise 1e-10", "q0_rise reported twice"),
    (log(values(), skip="q0_rise") + "\n@ q0_rise 4e-10x", "not a number"),
    (log(values(), skip="q0_rise") + "\n@ q0_rise 4e-10 5e-10", "garbled result line"),
    (log(values()) + "\n@ unknown 1", "garbled result line"),
    (log(values()) + "\nmeas tran q0_rise trig v(clk) failed!", "failed measure"),
])
def test_a_missing_empty_or_garbled_log_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        clocktree.read_results(text, clocktree.result_names(clocktree.c_only_probes()))


def run_main(tmp_path, monkeypatch, ngspice, netlist=None):
    tmp_path.joinpath("netlist.spice").write_text(
        netlist or f".subckt swb_bank6 {PORTS}\nC1 ckn VGND 1f\nC2 ckp VGND 1f\n.ends\n")
    monkeypatch.setenv("PATH", ngspice + os.pathsep + os.environ["PATH"])
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", str(VDD)),
                        ("SIGNOFF_HEADER", str(header(tmp_path))),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    return clocktree.main()


@pytest.mark.parametrize("body", ["exit 1", "exit 0", "echo '@ q0_rise 4e-10'", "echo 'Error: no such vector'"])
def test_the_bench_exits_non_zero_when_ngspice_fails_or_prints_too_little(tmp_path, monkeypatch, fake_ngspice, body):
    assert run_main(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", body)) == 1


def test_the_bench_exits_non_zero_on_a_netlist_with_resistors(tmp_path, monkeypatch, fake_ngspice, capsys):
    netlist = f".subckt swb_bank6 {PORTS}\nR1 ckn ckn_1 2\nC1 ckp VGND 1f\n.ends\n"
    assert run_main(tmp_path, monkeypatch, fake_ngspice(tmp_path / "bin", "exit 0"), netlist) == 1
    assert "1 resistors" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (".subckt other A\n.ends\n", "no subcircuit swb_bank6"),
    (f".subckt swb_bank6 {PORTS}\nC1 ckn VGND 1f\n", "has no .ends"),
    (f".subckt swb_bank6 {PORTS}\nC1 ckn VGND 1f\n.ends\n", "has no net ckp"),
])
def test_a_bank_netlist_without_its_clock_nets_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        clocktree.clock_probes(text)


def test_a_c_only_bank_is_probed_at_its_one_node_per_phase():
    probes = clocktree.clock_probes(f".subckt swb_bank6 {PORTS}\nC1 ckn VGND 1f\nC2 ckp ckn 1f\n.ends\n")
    assert probes.node("driver", "ckn") == probes.node("far", "ckn") == "xbank.ckn"
    assert probes.node("driver", "ckp") == probes.node("far", "ckp") == "xbank.ckp"


# hand Elmore figures

def test_elmore_delays_along_a_chain():
    # 100 ohm into 10 fF and then 200 ohm into 20 fF, with 4 fF of wire on the second piece
    delays = clocktree.elmore_ps([(100.0, 0.0), (200.0, 4.0)], [10.0, 20.0])
    assert delays == pytest.approx([100 * 34e-3, 100 * 34e-3 + 200 * 22e-3])


def test_a_chain_with_more_segments_than_loads_is_an_error():
    with pytest.raises(StudyError, match="2 segments but 1 loads"):
        clocktree.elmore_ps([(1.0, 0.0), (1.0, 0.0)], [1.0])


def test_the_real_lines_elmore_spread_by_hand():
    # three cores on each side of the driver row, one row apart: the farthest core is two
    # rows past the nearest, whose segment carries three pins and the two outer segments
    ohm = 2.72 / 0.14 * 0.125
    wire = clocktree.MET2_AF_PER_UM * 2.72 * 1e-3
    pin = 10.0
    assert clocktree.line_elmore_ps(pin) == pytest.approx(ohm * (2 * pin + 1.5 * wire) * 1e-3
                                                          + ohm * (pin + 0.5 * wire) * 1e-3)


# simulations

IDEAL_CKN_FF = 6 * 6.0
IDEAL_CKP_FF = 6 * 4.0
R_UP = 2e3
R_DOWN = 1e3


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    """The bench's deck with the ideal cells of the driver bench: switches at VDD/2, 2 kohm up
    and 1 kohm down, and flip-flops that close exactly as CKN falls through VDD/2."""
    folder = tmp_path_factory.mktemp("ideal")
    cells = (CASES / "ckdrv_ideal_cells.spice").read_text()
    netlist = bank(cells, [], [("ckn", "ckp")] * BITS)
    return simulate(folder, netlist, clocktree.c_only_probes(), hold=True)


def test_ideal_edges_follow_the_two_resistors(ideal):
    assert ideal["ckn_fall_ps"] == pytest.approx(math.log(9) * R_DOWN * IDEAL_CKN_FF * 1e-3, rel=0.03)
    assert ideal["ckn_rise_ps"] == pytest.approx(math.log(9) * R_UP * IDEAL_CKN_FF * 1e-3, rel=0.03)
    assert ideal["ckp_rise_ps"] == pytest.approx(math.log(9) * R_UP * IDEAL_CKP_FF * 1e-3, rel=0.03)
    assert ideal["ckp_fall_ps"] == pytest.approx(math.log(9) * R_DOWN * IDEAL_CKP_FF * 1e-3, rel=0.03)
    assert ideal["balance_pct"] == pytest.approx(200 / 3, rel=0.03)


def test_ideal_q_follows_ckp_and_every_bit_is_alike(ideal):
    ckn = math.log(2) * R_DOWN * IDEAL_CKN_FF * 1e-3
    ckp = ckn + math.log(2) * R_UP * IDEAL_CKP_FF * 1e-3
    assert ideal["closed_ps"] == pytest.approx(ckp, rel=0.03, abs=1.0)
    assert ideal["q0_rise_ps"] == pytest.approx(ckp, rel=0.05, abs=2.0)
    assert ideal["q0_fall_ps"] == pytest.approx(ckp, rel=0.05, abs=2.0)
    assert ideal["q_skew_ps"] < 0.5


def test_ideal_hold_search_finds_the_masters_closing_on_ckn(ideal):
    # the masters close as CKN falls through VDD/2, a CKP lag before closed_ps; the search
    # stops within 600 ps / 2^7 above it
    ckn = math.log(2) * R_DOWN * IDEAL_CKN_FF * 1e-3
    lag = math.log(2) * R_UP * IDEAL_CKP_FF * 1e-3
    step = clocktree.HOLD_TOP_PS / 2 ** (clocktree.HOLD_STEPS - 1)
    assert ideal["r16_sum_ps"] - ideal["tree_ps"] == pytest.approx(ckn + step / 2, abs=step / 2 + 1.0)
    assert ideal["hold_ps"] == pytest.approx(-lag + step / 2, abs=step / 2 + 1.0)


LADDER_OHM = 150.0
LADDER_FF = 1.0


def test_skew_on_an_rc_ladder_is_its_elmore_spread(tmp_path):
    """The extracted driver and six extracted cores in a chain of equal RC pieces on both
    lines: core 0 is nearest, core 5 farthest, and their Elmore delays differ by
    15 R (C_pin + C_piece)."""
    paths = [EXTRACTED / "swb_ckdrv_1.spice", EXTRACTED / "swb_dice_1.spice"]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built; run make extract")
    cells = "\n".join(path.read_text() for path in paths)
    lines = []
    for phase in clocktree.PHASES:
        for bit in range(BITS):
            before = phase if bit == 0 else f"{phase}{bit - 1}"
            lines += [f"r{phase}{bit} {before} {phase}{bit} {LADDER_OHM:g}",
                      f"c{phase}{bit} {phase}{bit} VGND {LADDER_FF:g}f"]
    netlist = bank(cells, lines, [(f"ckn{bit}", f"ckp{bit}") for bit in range(BITS)])
    probes = clocktree.Probes({phase: f"xbank.{phase}" for phase in clocktree.PHASES},
                              {phase: f"xbank.{phase}{BITS - 1}" for phase in clocktree.PHASES})
    found = simulate(tmp_path, netlist, probes, hold=False)

    pin = sum(clocktree.pin_capacitance_ff(LIBRARY, pin) for pin in ("CKN", "CKP")) / 2
    elmore = LADDER_OHM * sum((BITS - bit) for bit in range(1, BITS)) * (pin + LADDER_FF) * 1e-3
    assert found["q_skew_ps"] == pytest.approx(elmore, rel=0.3)
    for sense in clocktree.Q_EDGES:
        delays = [found[f"q{bit}_{sense}_ps"] for bit in range(BITS)]
        assert delays == sorted(delays), f"Q {sense} delays do not grow along the ladder: {delays}"
