import bisect
import importlib.util
import re
from pathlib import Path

import pytest

from swathbank.spice import StudyError, kit_models

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# benches/ is no package, so the bench is loaded from its file
spec = importlib.util.spec_from_file_location("refbench", ROOT / "benches" / "refbench.py")
refbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(refbench)

from benches.dice_bank import (  # noqa: E402
    BITS, EDGE_NS, PERIOD_NS, SAMPLED, SETTLING, WORDS, expected_bit, sampled_edges, source_edge,
)

VDD = 1.8
STEP_S = 5e-12
Q_EDGE_NS = 0.04
Q_DELAY_NS = 0.4
STAND_IN = CASES / "refbench_stand_in.spice"


# synthetic waveforms

def pwl(points, time):
    times = [point[0] for point in points]
    index = bisect.bisect_right(times, time)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def pulse(start, width, edge, low, high):
    return [(start - edge / 2, low), (start + edge / 2, high), (start + width - edge / 2, high),
            (start + width + edge / 2, low)]


def clock_points(tree_ns, slow=None, short=None):
    """Source and CLK in ns; slow = (edge, extra tree delay), short = (edge, CLK falling that much earlier)."""
    source, clk = [(0.0, VDD)], [(0.0, 0.0)]
    for edge in range(int(refbench.STOP_NS) + 1):
        start = source_edge(edge)
        delay = tree_ns + (slow[1] if slow and slow[0] == edge else 0.0)
        cut = short[1] if short and short[0] == edge else 0.0
        source += pulse(start, PERIOD_NS / 2, EDGE_NS, VDD, 0.0)
        clk += pulse(start + delay, PERIOD_NS / 2 - cut, EDGE_NS, 0.0, VDD)
    return source, clk


def captured(bit, edge):
    return int(WORDS[min(edge, len(WORDS) - 1)][bit])


def q_points(bit, delays=None, stuck=None):
    """Q of one bit in ns, moving to each captured value a delay after the source edge."""
    if stuck is not None:
        return [(0.0, stuck)]
    points = [(0.0, VDD * captured(bit, 0))]
    for edge in range(1, int(refbench.STOP_NS) + 1):
        before, after = captured(bit, edge - 1), captured(bit, edge)
        if before == after:
            continue
        middle = source_edge(edge) + (delays or {}).get(edge, Q_DELAY_NS)
        points += [(middle - Q_EDGE_NS / 2, VDD * before), (middle + Q_EDGE_NS / 2, VDD * after)]
    return points


def waves(q=None, tree_ns=0.1, slow=None, short=None, currents=(-3e-4, -5e-5)):
    """Toggling waves of a bank that captures every word, Q_DELAY_NS after each source edge.

    q maps a bit to its own Q points in ns, to replace the right ones.
    """
    source, clk = clock_points(tree_ns, slow, short)
    traces = {"v(src)": source, "v(clk)": clk}
    for bit in range(BITS):
        traces[f"v(q{bit})"] = (q or {}).get(bit) or q_points(bit)
    count = round(refbench.STOP_NS * 1e-9 / STEP_S) + 1
    time = [index * STEP_S for index in range(count)]
    values = {name: [pwl(points, moment * 1e9) for moment in time] for name, points in traces.items()}
    values["i(vbank)"] = [currents[0]] * count
    values["i(vtree)"] = [currents[1]] * count
    return refbench.Waves(time, values)


def held_waves(bank=-2e-4, tree=-4e-5):
    time = [index * 0.1e-9 for index in range(round(refbench.STOP_NS * 10) + 1)]
    return refbench.Waves(time, {"i(vbank)": [bank] * len(time), "i(vtree)": [tree] * len(time)})


def with_plateau(bit, cycle, level):
    """Q of one bit held at level from 40 ps before a read to 5 ps after it."""
    read = refbench.read_time(sampled_edges()[cycle - 1]) * 1e9
    rail = VDD * expected_bit(bit, cycle)
    points = q_points(bit)
    index = bisect.bisect_right([point[0] for point in points], read)
    plateau = [(read - 0.045, rail), (read - 0.040, level), (read + 0.005, level), (read + 0.010, rail)]
    return points[:index] + plateau + points[index:]


def sample(samples, bit, cycle):
    return next(item for item in samples if (item.bit, item.cycle) == (bit, cycle))


def changed_samples():
    return sum(expected_bit(bit, cycle) != int(WORDS[SETTLING + cycle - 2][bit])
               for bit in range(BITS) for cycle in range(1, SAMPLED + 1))


# schedule and deck

def test_reads_fall_20_ps_before_the_next_source_edge_and_the_run_reaches_a_period_past_the_last():
    reads = [refbench.read_time(edge) for edge in sampled_edges()]
    assert reads[0] == pytest.approx((source_edge(SETTLING + 1) - 0.02) * 1e-9)
    assert all(later - earlier == pytest.approx(PERIOD_NS * 1e-9) for earlier, later in zip(reads, reads[1:]))
    assert refbench.STOP_NS * 1e-9 >= reads[-1] + PERIOD_NS * 1e-9


def test_the_deck_includes_signoffs_files_and_joins_the_bank_in_port_order(tmp_path):
    text = refbench.deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    line = next(line for line in text.splitlines() if line.startswith("xbank "))
    nets = line.split()[1:-1]
    assert [net.upper() for net in nets] == [port if port != "VGND" else "0" for port in refbench.PORTS]
    assert "vbank vpwr 0 {vdd}" in text and "vtree vtree 0 {vdd}" in text
    assert text.count("wrdata ") == 2


def test_a_bank_with_its_ports_in_another_order_or_missing_fails():
    refbench.check_ports(STAND_IN.read_text(), "stand-in")
    with pytest.raises(StudyError, match="has ports"):
        refbench.check_ports((CASES / "refbench_swapped_ports.spice").read_text(), "swapped")
    with pytest.raises(StudyError, match="no subcircuit"):
        refbench.check_ports("* nothing\n", "empty")


# reads

def test_a_bank_that_captures_every_word_reads_right_with_the_margin_of_its_delay():
    samples, found = refbench.figures(waves(), held_waves(), VDD)
    assert (found["wrong_bits"], found["samples"]) == (0, BITS * SAMPLED)
    assert found["q_margin_ps"] == pytest.approx((PERIOD_NS - 0.02 - Q_DELAY_NS) * 1e3, abs=0.01)
    assert sum(item.margin is not None for item in samples) == changed_samples()


@pytest.mark.parametrize("expected_cycle, offset, right", [
    (1, +0.001, True), (1, -0.001, False),
    (2, -0.001, True), (2, +0.001, False),
])
def test_a_read_just_past_the_band_is_wrong_and_just_inside_is_right(expected_cycle, offset, right):
    # bit 0 expects 1 in cycle 1 and 0 in cycle 2
    rail = expected_bit(0, expected_cycle)
    level = (0.9 if rail else 0.1) * VDD + offset
    samples = refbench.read_samples(waves(q={0: with_plateau(0, expected_cycle, level)}), VDD)
    assert sample(samples, 0, expected_cycle).right is right
    assert sum(not item.right for item in samples) == (0 if right else 1)


def test_a_read_on_a_moving_q_is_wrong_even_past_half_vdd():
    # every Q crosses VDD/2 5 ps before its read and is still moving at the read
    delays = {edge: PERIOD_NS - 0.02 - 0.005 for edge in range(1, int(refbench.STOP_NS) + 1)}
    moving = waves(q={bit: q_points(bit, delays) for bit in range(BITS)})
    samples = refbench.read_samples(moving, VDD)
    assert sum(not item.right for item in samples) == changed_samples()
    assert refbench.least_margin(samples) == pytest.approx(5e-12, abs=1e-14)


def test_a_q_that_crosses_after_the_read_gives_a_negative_margin():
    late = {edge: PERIOD_NS + 0.05 for edge in range(1, int(refbench.STOP_NS) + 1)}
    samples = refbench.read_samples(waves(q={bit: q_points(bit, late) for bit in range(BITS)}), VDD)
    assert refbench.least_margin(samples) == pytest.approx(-70e-12, abs=1e-14)
    assert sum(not item.right for item in samples) == changed_samples()


def test_a_q_that_never_crosses_gives_minus_a_period():
    samples = refbench.read_samples(waves(q={3: q_points(3, stuck=0.0)}), VDD)
    ones = [item for item in samples if item.bit == 3 and item.expected == 1]
    assert ones and all(item.margin == pytest.approx(-PERIOD_NS * 1e-9) and not item.right for item in ones)


def test_a_held_q_has_no_margin_unless_it_leaves_its_value_and_comes_back():
    # bit 2 holds 0 in cycle 2; a glitch through VDD/2 returns 380 ps before the read
    assert expected_bit(2, 1) == expected_bit(2, 2) == 0
    samples = refbench.read_samples(waves(), VDD)
    assert sample(samples, 2, 2).margin is None

    edge = source_edge(sampled_edges()[1])
    points = [point for point in q_points(2) if not edge < point[0] < edge + 1]
    index = bisect.bisect_right([point[0] for point in points], edge)
    glitch = [(edge + 0.49, 0.0), (edge + 0.51, VDD), (edge + 0.59, VDD), (edge + 0.61, 0.0)]
    samples = refbench.read_samples(waves(q={2: points[:index] + glitch + points[index:]}), VDD)
    assert sample(samples, 2, 2).right
    assert sample(samples, 2, 2).margin == pytest.approx(380e-12, abs=1e-14)
    assert refbench.least_margin(samples) == pytest.approx(380e-12, abs=1e-14)


def test_a_q_that_bounces_back_across_half_vdd_counts_from_its_last_crossing():
    # bit 0 rises to 1 in cycle 1, dips back below VDD/2 and crosses again 280 ps before the read
    edge = source_edge(sampled_edges()[0])
    points = q_points(0)
    index = bisect.bisect_right([point[0] for point in points], edge + 0.5)
    bounce = [(edge + 0.59, VDD), (edge + 0.61, 0.0), (edge + 0.69, 0.0), (edge + 0.71, VDD)]
    samples = refbench.read_samples(waves(q={0: points[:index] + bounce + points[index:]}), VDD)
    assert sample(samples, 0, 1).right
    assert sample(samples, 0, 1).margin == pytest.approx(280e-12, abs=1e-14)


@pytest.mark.parametrize("margins", [(120e-12, 340e-12), (340e-12, 120e-12)])
def test_the_least_margin_is_the_smaller_in_either_order(margins):
    samples = [refbench.Sample(0, 1, 1, VDD, True, margins[0]), refbench.Sample(0, 2, 1, VDD, True, None),
               refbench.Sample(1, 1, 0, 0.0, True, margins[1])]
    assert refbench.least_margin(samples) == 120e-12


def test_no_crossing_at_all_fails():
    with pytest.raises(StudyError, match="no sample"):
        refbench.least_margin([refbench.Sample(0, 1, 1, VDD, True, None)])


# clock

@pytest.mark.parametrize("edge", [sampled_edges()[0], sampled_edges()[-1]])
def test_the_slowest_tree_delay_is_taken_wherever_it_falls(edge):
    tree, high = refbench.clock_figures(waves(slow=(edge, 0.03)), VDD)
    assert tree == pytest.approx(130e-12, abs=1e-14)
    assert high == pytest.approx(PERIOD_NS / 2 * 1e-9, abs=1e-14)


@pytest.mark.parametrize("edge", [sampled_edges()[0], sampled_edges()[-1]])
def test_the_shortest_clk_pulse_is_taken_wherever_it_falls(edge):
    tree, high = refbench.clock_figures(waves(short=(edge, 0.06)), VDD)
    assert tree == pytest.approx(100e-12, abs=1e-14)
    assert high == pytest.approx(440e-12, abs=1e-14)


def test_a_clk_that_never_rises_fails():
    flat = waves()
    flat.values["v(clk)"][:] = [0.0] * len(flat.time)
    with pytest.raises(StudyError, match="CLK does not rise"):
        refbench.clock_figures(flat, VDD)


# energy

def test_energy_is_both_supplies_over_the_window_per_cycle():
    found = refbench.figures(waves(currents=(-3e-4, -5e-5)), held_waves(-2e-4, -4e-5), VDD)[1]
    assert found["energy_fj"] == pytest.approx(3.5e-4 * VDD * PERIOD_NS * 1e-9 * 1e15)
    assert found["clock_energy_fj"] == pytest.approx(2.4e-4 * VDD * PERIOD_NS * 1e-9 * 1e15)


def test_current_outside_the_window_does_not_count():
    spiked = waves()
    start, stop = refbench.energy_window()
    for index, moment in enumerate(spiked.time):
        if not start * 1e-9 - 10e-12 < moment < stop * 1e-9 + 10e-12:
            spiked.values["i(vbank)"][index] = -1.0
    assert refbench.energy(spiked, VDD, "toggling") == pytest.approx(3.5e-4 * VDD * 1e-9)


def test_a_supply_that_sinks_current_fails():
    with pytest.raises(StudyError, match="must source"):
        refbench.energy(waves(currents=(3e-4, -5e-5)), VDD, "toggling")


# files

def test_a_good_file_is_read():
    found = refbench.parse_waves((CASES / "refbench_held.out").read_text(), refbench.WAVES["held"], "held")
    assert found.time == [0.0, 1e-9, 2e-9]
    assert found.at("i(vbank)", 1.5e-9) == pytest.approx(-2e-4)


@pytest.mark.parametrize("name, message", [
    ("refbench_empty.out", "empty"),
    ("refbench_garbled.out", "garbled row"),
    ("refbench_short_row.out", "garbled row"),
    ("refbench_columns.out", "columns are"),
    ("refbench_backwards.out", "does not follow"),
])
def test_a_bad_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        refbench.parse_waves((CASES / name).read_text(), refbench.WAVES["held"], name)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="wrote no"):
        refbench.read_runs(tmp_path)


def test_a_read_outside_the_run_fails():
    short = refbench.parse_waves((CASES / "refbench_held.out").read_text(), refbench.WAVES["held"], "held")
    with pytest.raises(StudyError, match="not in the run"):
        short.at("i(vbank)", 3e-9)


# the command

def signoff_environment(monkeypatch, tmp_path, netlist=STAND_IN):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_models()} tt\n.temp 25\n.param vdd={VDD}\n")
    for name, value in (("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run"))):
        monkeypatch.setenv(name, value)
    return header


def test_the_command_fails_without_signoffs_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert refbench.main() == 1
    assert "environment is incomplete" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    ("exit 1", "ngspice exited with 1"),
    ("exit 0", "wrote no"),
    ("echo 'Error: unknown subckt' >&2; exit 0", "ngspice reported"),
])
def test_the_command_fails_when_ngspice_does(monkeypatch, tmp_path, capsys, fake_ngspice, body, message):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    assert refbench.main() == 1
    assert message in capsys.readouterr().err


def test_the_command_fails_on_a_bank_with_other_ports(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, CASES / "refbench_swapped_ports.spice")
    assert refbench.main() == 1
    assert "has ports" in capsys.readouterr().err


# against ngspice

def q_sources():
    """Q of every bit as an ideal source, Q_DELAY_NS after each source edge."""
    lines = []
    for bit in range(BITS):
        points = " ".join(f"{time:.4f}n {level:g}" for time, level in q_points(bit))
        lines.append(f"vq{bit} q{bit} 0 pwl({points})")
    return lines


def measured(text, name):
    values = [float(match) for match in re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)]
    assert values, f"ngspice printed no {name}"
    return values[0]


def test_a_stand_in_bank_agrees_with_hand_values_and_ngspice(tmp_path):
    # The stand-in has no flip-flops, so Q comes from ideal sources and only the reading
    # is under test. A 100 fF capacitor charged from VPWR while CLK is high and emptied
    # to ground while it is low must add C * VDD^2 to both energies.
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_models()} tt\n.temp 25\n.param vdd={VDD}\n")
    edges = [edge + 1 for edge in sampled_edges()]
    checks = [f".meas tran tree_{edge} trig v(src) val={VDD / 2} fall={edge} targ v(clk) val={VDD / 2} rise={edge}"
              for edge in edges]
    checks += [f".meas tran high_{edge} trig v(clk) val={VDD / 2} rise={edge} targ v(clk) val={VDD / 2} fall={edge}"
               for edge in edges]
    capacitor_ff = 100.0
    switched = [
        f".model to_supply sw vt={VDD / 2} ron=100 roff=1e12",
        f".model to_ground sw vt={-VDD / 2} ron=100 roff=1e12",
        "shigh vpwr switched clk 0 to_supply",
        "slow switched 0 0 clk to_ground",
        f"cswitched switched 0 {capacitor_ff:g}f",
    ]

    samples, plain = refbench.run(header, STAND_IN, tmp_path / "plain", VDD, "plain", q_sources() + checks)
    _, loaded = refbench.run(header, STAND_IN, tmp_path / "loaded", VDD, "loaded", q_sources() + switched)

    assert (plain["wrong_bits"], plain["samples"]) == (0, BITS * SAMPLED)
    assert plain["q_margin_ps"] == pytest.approx((PERIOD_NS - 0.02 - Q_DELAY_NS) * 1e3, abs=0.5)

    log = (tmp_path / "plain" / "run.log").read_text()
    assert plain["tree_delay_ps"] == pytest.approx(max(measured(log, f"tree_{edge}") for edge in edges) * 1e12, abs=0.2)
    assert plain["clk_high_ps"] == pytest.approx(min(measured(log, f"high_{edge}") for edge in edges) * 1e12, abs=0.2)

    added = capacitor_ff * VDD ** 2
    assert loaded["energy_fj"] - plain["energy_fj"] == pytest.approx(added, rel=0.02)
    assert loaded["clock_energy_fj"] - plain["clock_energy_fj"] == pytest.approx(added, rel=0.02)


def test_the_report_lists_each_wrong_read_and_prints_every_figure():
    late = {edge: PERIOD_NS + 0.05 for edge in range(1, int(refbench.STOP_NS) + 1)}
    samples, found = refbench.figures(waves(q={0: q_points(0, late)}), held_waves(), VDD)
    text = refbench.report(samples, found)
    wrong = [line for line in text.splitlines() if line.startswith("wrong: Q0 ")]
    assert len(wrong) == found["wrong_bits"] > 0
    assert all(line.endswith("margin -70.0 ps") for line in wrong)
    printed = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert list(printed) == list(found)
    assert printed["wrong_bits"] == str(found["wrong_bits"])
