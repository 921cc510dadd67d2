import pytest

from swathbank.liberty import bank, decks, grids, writer
from swathbank.liberty.characterise import Corner, Search
from swathbank.liberty.reader import parse, table
from swathbank.liberty.verilog import model
from swathbank.spice import StudyError

VDD = 1.8
SETTING = decks.Setting("tt", "tt", VDD, 25.0, "/kit/sky130.lib.spice", "/build/extracted/swb_bank6.spice")


# netlist

def flat_bank(cores=6):
    nets = [f"x{bit}_{net}" for bit in range(cores) for net in bank.STORAGE]
    lines = [".subckt swb_bank6 " + " ".join(bank.PORTS)]
    lines += [f"X{index} {net} CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for index, net in enumerate(nets)]
    lines += ["C0 x0_wmb VGND 1f", ".ends"]
    return "\n".join(lines) + "\n"


def test_the_storage_nets_of_six_cores_are_found():
    assert bank.storage_nets(flat_bank()) == [f"x{bit}" for bit in range(6)]


@pytest.mark.parametrize("text, message", [
    (flat_bank(5), "5 cores with all eight storage nets, not 6"),
    (".subckt other A\n.ends\n", "no subcircuit swb_bank6"),
    (flat_bank().replace("x3_sd", "x3_sdx"), "5 cores with all eight storage nets"),
])
def test_a_bank_netlist_without_six_whole_cores_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        bank.storage_nets(text)


# decks

def test_the_table_deck_loads_every_q_and_measures_each_bit():
    text = bank.table_deck(SETTING, grids.BANK_SLEWS[:1], grids.BANK_LOADS[:1])
    assert "xdut clk d d d d d d q0 q1 q2 q3 q4 q5 vpwr 0 swb_bank6" in text
    assert all(f"cq{bit} q{bit} 0 {{load}}" in text for bit in range(6))
    assert all(f"meas tran q{bit}_rise_delay trig v(clk)" in text for bit in range(6))
    assert "set num_threads" not in text or "set num_threads=1" in text


def test_a_search_trial_passes_only_with_every_q_captured():
    lines = bank.trial_lines("setup", "rise", VDD, 5.0, 8.0, 0.1)
    assert lines.count("  let passed = 1") == 1
    passed = [line for line in lines if line.startswith("  let passed = passed")]
    assert len(passed) == 6
    assert all(f"(q{bit}_check gt 0.9)" in passed[bit] for bit in range(6))


def test_the_leakage_deck_steers_each_core_by_nodeset():
    text = bank.leakage_deck(SETTING, ["x0", "x1"])
    assert ".nodeset v(xdut.x1_ma)={master*vdd}" in text
    assert "v(xdut.x0_sd)={(1-slave)*vdd}" in text


# Liberty

def window(energy_pj, span_ns=3.0):
    """A window whose energy() is energy_pj with no settled current."""
    return {"charge": -energy_pj * 1e-12 / VDD, "still": 0.0, "span": span_ns * 1e-9}


def point(slow_bit=None, slow_delay=0.5e-9, q_rise_pj=0.1, clock_rise_pj=0.04):
    values = {}
    for bit in range(6):
        for edge in ("rise", "fall"):
            values[f"q{bit}_{edge}_delay"] = slow_delay if bit == slow_bit else 0.3e-9
            values[f"q{bit}_{edge}_slew"] = 0.1e-9
    windows = {"q_rise": window(q_rise_pj), "q_fall": window(0.08), "clock_rise": window(clock_rise_pj),
               "clock_fall": window(0.03), "clk_rise_pin": window(0.002), "clk_fall_pin": window(-0.002)}
    for name, parts in windows.items():
        values.update({f"{name}_{kind}": value for kind, value in parts.items()})
    return values


def corner(slow_bits=None, q_low_in=None):
    result = Corner("tt", VDD, 25.0, "swathbank__tt_025C_1v80")
    rows, columns = len(grids.BANK_SLEWS), len(grids.BANK_LOADS)
    slow_bits = slow_bits or {}
    result.bank = {(i, j): point(slow_bits.get((i, j))) for i in range(rows) for j in range(columns)}
    pins = {}
    for name in decks.PIN_WINDOWS:
        pins.update({f"{name}_{kind}": value for kind, value in window(0.006).items()})
    result.bank_pins = {(i,): dict(pins) for i in range(rows)}
    leakage = {name: -1e-9 for name in bank.LEAKAGE}
    for state in bank.STATES:
        for bit in range(6):
            leakage[f"{state}_q{bit}"] = VDD if state[3] == "1" else 0.0
    if q_low_in:
        leakage[f"{q_low_in}_q4"] = 0.0
    result.leakage["bank"] = leakage
    size = len(grids.BANK_CONSTRAINT_SLEWS)
    for kind in bank.KINDS:
        for edge in bank.EDGES:
            result.bank_searches[kind, edge] = {(i, j): Search(0.1, 0.12 if edge == "rise" else 0.15, 8)
                                                for i in range(size) for j in range(size)}
    result.bank_pulses = {kind: {(i,): Search(0.3, 0.32 if kind == "high" else 0.36, 8)
                                 for i in range(len(grids.BANK_PULSE_SLEWS))} for kind in decks.PULSE_KINDS}
    return result


def bank_group(result):
    text = "library (t) {\n" + "\n".join(writer.bank_cell(result, 50.0)) + "\n}\n"
    return parse(text).one("cell", "swb_bank6")


@pytest.mark.parametrize("slow", [0, 5])
def test_each_q_arc_is_the_slowest_bit_wherever_it_lies(slow):
    cell = bank_group(corner({(1, 2): slow}))
    timing = cell.one("bundle", "Q").one("timing")
    rows = table(timing.one("cell_rise"))
    assert rows[1][2] == pytest.approx(0.5)
    assert rows[0][0] == pytest.approx(0.3)


def test_the_q_energy_is_shared_by_six_bits_after_the_clock_and_the_loads():
    cell = bank_group(corner())
    power = cell.one("bundle", "Q").one("internal_power")
    load = grids.BANK_LOADS[1]
    expected = (0.1 - 0.04 - 6 * load * VDD ** 2) / 6
    assert table(power.one("rise_power"))[0][1] == pytest.approx(expected)
    assert table(power.one("fall_power"))[0][1] == pytest.approx((0.08 - 0.04) / 6)


def test_the_d_pins_are_one_sixth_of_the_shared_source():
    cell = bank_group(corner())
    data = cell.one("bundle", "D")
    assert float(data.value("rise_capacitance")) == pytest.approx(0.006 / VDD / VDD / 6)
    assert data.value("members") == list(bank.DATA)


def test_the_bank_is_an_ff_bank_of_six_on_clk():
    cell = bank_group(corner())
    ff_bank = cell.one("ff_bank")
    assert ff_bank.names == ["IQ", "IQN", "6"]
    assert ff_bank.value("clocked_on") == "CLK"
    setup = [group for group in cell.one("bundle", "D").find("timing") if group.value("timing_type") == "setup_rising"]
    assert table(setup[0].one("fall_constraint"))[0][0] == pytest.approx(0.15)


def test_a_state_whose_q_is_wrong_at_dc_is_an_error():
    with pytest.raises(StudyError, match="Q4 is 0 V at DC in state CLK&D0"):
        bank_group(corner(q_low_in="s111"))


def test_the_bank_model_reads_its_bundles(tmp_path):
    text = ("library (t) {\n" + "\n".join(writer.bank_cell(corner(), 50.0)) + "\n}\n")
    path = tmp_path / "bank.lib"
    path.write_text(text)
    verilog = model("swb_bank6", path)
    assert "        Q5 <= D5;" in verilog
    assert "(posedge CLK => (Q0 +: D0)) = (0.3000, 0.3000);" in verilog
    assert "$setuphold(posedge CLK, negedge D3, 0.1500, 0.1500);" in verilog
    assert "$width(posedge CLK, 0.3200);" in verilog
    assert "$width(negedge CLK, 0.3600);" in verilog


def test_the_bank_clock_carries_its_pulse_widths():
    clk = bank_group(corner()).one("pin", "CLK")
    timing = clk.one("timing")
    assert timing.value("timing_type") == "min_pulse_width"
    assert table(timing.one("rise_constraint")) == [[0.32] * len(grids.BANK_PULSE_SLEWS)]
    assert table(timing.one("fall_constraint")) == [[0.36] * len(grids.BANK_PULSE_SLEWS)]


def test_a_bank_liberty_without_its_setup_group_fails(tmp_path):
    text = ("library (t) {\n" + "\n".join(writer.bank_cell(corner(), 50.0)) + "\n}\n").replace(
        '"setup_rising"', '"setup_falling"')
    path = tmp_path / "bank.lib"
    path.write_text(text)
    with pytest.raises(StudyError, match="0 setup_rising groups"):
        model("swb_bank6", path)


@pytest.mark.parametrize("extra, fails", [(1.1e-6, True), (0.9e-6, False)])
def test_a_q_window_that_ends_before_q_settles_is_an_error(extra, fails):
    result = corner()
    result.bank[2, 2]["q_rise_still"] = result.bank[2, 2]["clock_rise_still"] - extra
    if fails:
        with pytest.raises(StudyError, match=r"at bank point \(2, 2\) the q_rise window ends with 1.10 uA"):
            bank_group(result)
    else:
        bank_group(result)


def test_the_table_waits_longer_after_clk_rises_with_a_heavier_load():
    light = bank.clock_to_q(0.02, 0.0005)
    heavy = bank.clock_to_q(0.02, 0.02)
    assert heavy[2] - light[2] == pytest.approx(3 * bank.Q_SETTLE_NS_PER_PF * (0.02 - 0.0005))
    clock, _ = heavy[0]
    ramp = bank.ramp_ns(0.02)
    assert heavy[1][1] - clock.start("up1") == pytest.approx(ramp + 9.0 - 0.3)
