"""Liberty text from the characteriser's measurements."""

import re
from pathlib import Path

from swathbank.liberty import bank, decks, grids
from swathbank.spice import StudyError

# largest loads the driver serves, pF: six cores' clock pins (`make dice-clock-load` and
# `make wiring` at commit b233dd3) and 6 fF of spine on each phase
DRIVER_MAX_CAPACITANCE = {"CKN": 0.0595, "CKP": 0.0599}

# cells with only VPWR and VGND, written with their area and supplies
POWER_ONLY_CELLS = ("swb_endcap_1",)

# where single-valued figures are read: the slew index, and the first load
REFERENCE_SLEW = 3
BANK_REFERENCE_SLEW = 1

# The bank draws about 0.15 uA at rest. A Q window may end with 1 uA more than its clock
# window, about 15 fJ over a 9 ns window against 400 to 900 fJ in it.
BANK_SETTLED_A = 1e-6

# D's internal energy while CKP is high is the mean of the two Q states
DATA_WINDOWS = {
    "CKP": (("d_rise_high", "d_rise_high_q"), ("d_fall_high", "d_fall_high_q")),
    "!CKP": (("d_rise_low",), ("d_fall_low",)),
}



# measurements to figures

def energy(values, window, vdd):
    """Energy from a source over a window less the settled current's share, pJ."""
    charge, still, span = (values[f"{window}_{kind}"] for kind in ("charge", "still", "span"))
    return vdd * (still * span - charge) * 1e12


def leakage(values, state, levels):
    """Power drawn from every source in a held state, nW; levels maps source to volts."""
    return -sum(level * values[f"{state}_{source}"] for source, level in levels.items()) * 1e9


def capacitance(values, window, vdd):
    """Charge over swing of a pin's source, pF."""
    return abs(values[f"{window}_charge"]) / vdd * 1e12


def table(grid, rows, columns, figure):
    return [[figure(grid[i, j]) for j in range(columns)] for i in range(rows)]


def largest_load(loads, transitions, limit):
    """The load at which a transition rising with load reaches the limit, linear between points."""
    if len(loads) != len(transitions) or len(loads) < 2:
        raise StudyError("largest_load needs a transition for each of two or more loads")
    if transitions[0] > limit:
        raise StudyError(f"the transition is {transitions[0]:g} ns at the smallest load, past {limit:g} ns")
    for index in range(1, len(loads)):
        if transitions[index] > limit:
            low, high = transitions[index - 1], transitions[index]
            share = (limit - low) / (high - low)
            return loads[index - 1] + share * (loads[index] - loads[index - 1])
    return loads[-1]


def lef_area(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: cannot read LEF ({error.strerror})") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise StudyError(f"{path}: no SIZE line")
    return float(match[1]) * float(match[2])


# text

def number(value):
    return f"{value:.6g}"


def values(rows):
    lines = ", \\\n".join(" " * 20 + '"' + ", ".join(number(value) for value in row) + '"' for row in rows)
    return "values( \\\n" + lines + ");"


def index(name, points):
    return f'{name}("{", ".join(number(point) for point in points)}");'


def block(head, body, depth):
    pad = "    " * depth
    lines = [f"{pad}{head} {{"]
    for item in body:
        lines += item if isinstance(item, list) else [f"{pad}    {item}"]
    lines.append(f"{pad}}}")
    return lines


def table_group(kind, template, rows, depth):
    return block(f'{kind} ("{template}")', [values(rows)], depth)


def header(corner):
    lines = [
        f"/* Written by swathbank/liberty/characterise.py from ngspice on the extracted netlists. */",
        f'library ("{corner.library}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        f"    slew_lower_threshold_pct_rise : {grids.SLEW_LOW};",
        f"    slew_lower_threshold_pct_fall : {grids.SLEW_LOW};",
        f"    slew_upper_threshold_pct_rise : {grids.SLEW_HIGH};",
        f"    slew_upper_threshold_pct_fall : {grids.SLEW_HIGH};",
        "    slew_derate_from_library : 1;",
        f"    default_max_transition : {grids.MAX_TRANSITION:g};",
        "    default_cell_leakage_power : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_inout_pin_cap : 0;",
        "    default_fanout_load : 1;",
        f"    nom_process : 1;",
        f"    nom_temperature : {corner.temp:g};",
        f"    nom_voltage : {corner.vdd:g};",
        f'    voltage_map ("VPWR", {corner.vdd:g});',
        '    voltage_map ("VGND", 0);',
        f'    default_operating_conditions : "{corner.library.split("__")[1]}";',
    ]
    lines += block(f'operating_conditions ("{corner.library.split("__")[1]}")', [
        f"voltage : {corner.vdd:g};", "process : 1;", f"temperature : {corner.temp:g};",
        'tree_type : "balanced_tree";'], 1)
    for name, loads in (("driver", grids.DRIVER_LOADS), ("core", grids.CORE_LOADS)):
        lines += block(f'lu_table_template ("delay_{name}")', [
            'variable_1 : "input_net_transition";', 'variable_2 : "total_output_net_capacitance";',
            index("index_1", grids.SLEWS), index("index_2", loads)], 1)
        lines += block(f'power_lut_template ("energy_{name}")', [
            'variable_1 : "input_transition_time";', 'variable_2 : "total_output_net_capacitance";',
            index("index_1", grids.SLEWS), index("index_2", loads)], 1)
    lines += block('power_lut_template ("energy_input")', [
        'variable_1 : "input_transition_time";', index("index_1", grids.SLEWS)], 1)
    lines += block('lu_table_template ("constraint")', [
        'variable_1 : "related_pin_transition";', 'variable_2 : "constrained_pin_transition";',
        index("index_1", grids.CONSTRAINT_SLEWS), index("index_2", grids.CONSTRAINT_SLEWS)], 1)
    lines += block('lu_table_template ("pulse")', [
        'variable_1 : "related_pin_transition";', index("index_1", grids.PULSE_SLEWS)], 1)

    # bank
    lines += block('lu_table_template ("delay_bank")', [
        'variable_1 : "input_net_transition";', 'variable_2 : "total_output_net_capacitance";',
        index("index_1", grids.BANK_SLEWS), index("index_2", grids.BANK_LOADS)], 1)
    lines += block('power_lut_template ("energy_bank")', [
        'variable_1 : "input_transition_time";', 'variable_2 : "total_output_net_capacitance";',
        index("index_1", grids.BANK_SLEWS), index("index_2", grids.BANK_LOADS)], 1)
    lines += block('power_lut_template ("energy_bank_input")', [
        'variable_1 : "input_transition_time";', index("index_1", grids.BANK_SLEWS)], 1)
    lines += block('lu_table_template ("constraint_bank")', [
        'variable_1 : "related_pin_transition";', 'variable_2 : "constrained_pin_transition";',
        index("index_1", grids.BANK_CONSTRAINT_SLEWS), index("index_2", grids.BANK_CONSTRAINT_SLEWS)], 1)
    lines += block('lu_table_template ("pulse_bank")', [
        'variable_1 : "related_pin_transition";', index("index_1", grids.BANK_PULSE_SLEWS)], 1)
    return lines


def power_pins(depth):
    return (block('pg_pin ("VPWR")', ['pg_type : "primary_power";', 'voltage_name : "VPWR";'], depth)
            + block('pg_pin ("VGND")', ['pg_type : "primary_ground";', 'voltage_name : "VGND";'], depth))


RELATED_SUPPLIES = ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']


def input_pin(name, rise, fall, extra=()):
    return ["direction : \"input\";", *extra, f"capacitance : {number((rise + fall) / 2)};",
            f"rise_capacitance : {number(rise)};", f"fall_capacitance : {number(fall)};",
            f"max_transition : {grids.MAX_TRANSITION:g};", *RELATED_SUPPLIES]


def leakage_groups(states, depth):
    lines = []
    for when, power in states:
        lines += block("leakage_power ()", [f"value : {number(power)};", f'when : "{when}";'], depth)
    return lines


def delay_timing(related, sense, timing_type, template, delays, depth):
    """delays: rise and fall of (delay table, transition table); sense None for an edge."""
    body = [f'related_pin : "{related}";']
    if sense:
        body.append(f'timing_sense : "{sense}";')
    if timing_type:
        body.append(f'timing_type : "{timing_type}";')
    (rise_delay, rise_slew), (fall_delay, fall_slew) = delays
    body += [table_group("cell_rise", template, rise_delay, depth + 1),
             table_group("rise_transition", template, rise_slew, depth + 1),
             table_group("cell_fall", template, fall_delay, depth + 1),
             table_group("fall_transition", template, fall_slew, depth + 1)]
    return block("timing ()", body, depth)


def pulse_timing(clock, template, pulses, size, depth):
    """The clock's minimum high pulse as its rise constraint and low pulse as its fall
    constraint, each the passing end of its search."""
    def row(kind):
        if set(pulses[kind]) != {(i,) for i in range(size)}:
            raise StudyError(f"the {kind} pulse searches do not cover the {size} points of {template}")
        return [[pulses[kind][i,].high for i in range(size)]]

    return block("timing ()", [
        f'related_pin : "{clock}";', 'timing_type : "min_pulse_width";',
        f"violation_delay_degrade_pct : {decks.PUSHOUT * 100:g};",
        table_group("rise_constraint", template, row("high"), depth + 1),
        table_group("fall_constraint", template, row("low"), depth + 1),
    ], depth)


def power_group(related, template, rise, fall, depth, when=None):
    body = []
    if related:
        body.append(f'related_pin : "{related}";')
    if when:
        body.append(f'when : "{when}";')
    body += [table_group("rise_power", template, rise, depth + 1),
             table_group("fall_power", template, fall, depth + 1)]
    return block("internal_power ()", body, depth)


def driver_cell(corner, area):
    grid, vdd = corner.driver, corner.vdd
    rows, columns = len(grids.SLEWS), len(grids.DRIVER_LOADS)
    loads = grids.DRIVER_LOADS

    def ns(name):
        return table(grid, rows, columns, lambda point: point[name] * 1e9)

    # CLK rising lowers CKN and raises CKP into its load, falling the other way round; the
    # energy of each edge less the charged load's C V^2 is shared evenly by the two outputs
    def shared(window):
        return [[(energy(grid[i, j], window, vdd) - loads[j] * vdd ** 2) / 2 for j in range(columns)]
                for i in range(rows)]

    on_rise, on_fall = shared("clk_rise"), shared("clk_fall")
    reference = grid[REFERENCE_SLEW, 0]
    clk = input_pin("CLK", capacitance(reference, "pin_rise", vdd), capacitance(reference, "pin_fall", vdd))
    high = leakage(corner.leakage["driver"], "clk_high", {"vpwr": vdd, "vclk": vdd})
    low = leakage(corner.leakage["driver"], "clk_low", {"vpwr": vdd, "vclk": 0})

    def output(name, function, sense, rise, fall, energies):
        body = ['direction : "output";', f'function : "{function}";',
                f"max_capacitance : {number(DRIVER_MAX_CAPACITANCE[name])};", *RELATED_SUPPLIES]
        body.append(delay_timing("CLK", sense, None, "delay_driver", (rise, fall), 3))
        body.append(power_group("CLK", "energy_driver", *energies, 3))
        return block(f'pin ("{name}")', body, 2)

    body = [f"area : {number(area)};", f"cell_leakage_power : {number((high + low) / 2)};"]
    body.append(leakage_groups((("CLK", high), ("!CLK", low)), 2))
    body.append(power_pins(2))
    body.append(block('pin ("CLK")', clk, 2))
    body.append(output("CKN", "!CLK", "negative_unate", (ns("ckn_rise_delay"), ns("ckn_rise_slew")),
                       (ns("ckn_fall_delay"), ns("ckn_fall_slew")), (on_fall, on_rise)))
    body.append(output("CKP", "CLK", "positive_unate", (ns("ckp_rise_delay"), ns("ckp_rise_slew")),
                       (ns("ckp_fall_delay"), ns("ckp_fall_slew")), (on_rise, on_fall)))
    return block('cell ("swb_ckdrv_1")', body, 1)


def worst(searches):
    """The largest published value over several searches at each grid point."""
    points = set.intersection(*(set(search) for search in searches))
    if not points or any(set(search) != points for search in searches):
        raise StudyError("the searches do not cover the same grid points")
    return {point: max(search[point].high for search in searches) for point in points}


def published_constraints(corner, kind, edge):
    """Worst over the lags at each grid point, as rows of CKP transition."""
    searches = [corner.searches[kind, edge, lag] for lag in grids.LAGS_PS[corner.name]]
    points = worst(searches)
    size = len(grids.CONSTRAINT_SLEWS)
    return [[points[i, j] for j in range(size)] for i in range(size)]


def core_cell(corner, area):
    grid, pins, vdd = corner.core, corner.pins, corner.vdd
    rows, columns = len(grids.SLEWS), len(grids.CORE_LOADS)
    loads = grids.CORE_LOADS

    def ns(name):
        return table(grid, rows, columns, lambda point: point[name] * 1e9)

    # a Q edge's energy less its clock edge's own (the CKP pin's) and the charged load's
    q_rise = [[energy(grid[i, j], "q_rise", vdd) - energy(grid[i, j], "clock_rise", vdd) - loads[j] * vdd ** 2
               for j in range(columns)] for i in range(rows)]
    q_fall = [[energy(grid[i, j], "q_fall", vdd) - energy(grid[i, j], "clock_rise", vdd)
               for j in range(columns)] for i in range(rows)]
    clock_rise = [[energy(grid[i, 0], "clock_rise", vdd) for i in range(rows)]]
    clock_fall = [[energy(grid[i, 0], "clock_fall", vdd) for i in range(rows)]]
    reference = grid[REFERENCE_SLEW, 0]

    ckp = input_pin("CKP", capacitance(reference, "ckp_rise_pin", vdd),
                    capacitance(reference, "ckp_fall_pin", vdd), ['clock : "true";'])
    ckp.append(power_group(None, "energy_input", clock_rise, clock_fall, 3))
    ckp.append(pulse_timing("CKP", "pulse", corner.pulses, len(grids.PULSE_SLEWS), 3))
    ckn = input_pin("CKN", capacitance(reference, "ckn_rise_pin", vdd),
                    capacitance(reference, "ckn_fall_pin", vdd))

    data_reference = pins[REFERENCE_SLEW,]
    data = input_pin("D", capacitance(data_reference, "d_rise_high_vd", vdd),
                     capacitance(data_reference, "d_fall_high_vd", vdd))
    for when, (rising, falling) in DATA_WINDOWS.items():
        def mean(names):
            return [[sum(energy(pins[i,], f"{name}_vpwr", vdd) for name in names) / len(names)
                     for i in range(rows)]]
        data.append(power_group(None, "energy_input", mean(rising), mean(falling), 3, when))
    for kind in ("setup", "hold"):
        data.append(block("timing ()", [
            'related_pin : "CKP";', f'timing_type : "{kind}_rising";',
            table_group("rise_constraint", "constraint", published_constraints(corner, kind, "rise"), 4),
            table_group("fall_constraint", "constraint", published_constraints(corner, kind, "fall"), 4),
        ], 3))

    # Q's output stage is small, so its reach is set by the slowest transition at the
    # largest input transition
    slowest = [max(grid[rows - 1, j]["q_rise_slew"], grid[rows - 1, j]["q_fall_slew"]) * 1e9
               for j in range(columns)]
    reach = largest_load(loads, slowest, grids.MAX_TRANSITION)
    q = ['direction : "output";', 'function : "IQ";', f"max_capacitance : {number(reach)};",
         *RELATED_SUPPLIES]
    q.append(delay_timing("CKP", None, "rising_edge", "delay_core",
                          ((ns("q_rise_delay"), ns("q_rise_slew")), (ns("q_fall_delay"), ns("q_fall_slew"))), 3))
    q.append(power_group("CKP", "energy_core", q_rise, q_fall, 3))

    named = []
    for state in decks.CORE_STATES:
        clock, value, stored_q = (int(bit) for bit in state[1:])
        held = corner.leakage["core"][f"{state}_q"]
        if (held > vdd / 2) != bool(stored_q):
            raise StudyError(f"{corner.name}: Q is {held:.3g} V at DC in state {state_when(state[1:])}")
        levels = {"vpwr": vdd, "vckp": clock * vdd, "vckn": (1 - clock) * vdd, "vd": value * vdd}
        named.append((state_when(state[1:]), leakage(corner.leakage["core"], state, levels)))
    named.sort()

    body = [f"area : {number(area)};",
            f"cell_leakage_power : {number(sum(power for _, power in named) / len(named))};"]
    body.append(leakage_groups(named, 2))
    body.append(block('ff ("IQ", "IQN")', ['clocked_on : "CKP";', 'next_state : "D";'], 2))
    body.append(power_pins(2))
    body.append(block('pin ("CKN")', ckn, 2))
    body.append(block('pin ("CKP")', ckp, 2))
    body.append(block('pin ("D")', data, 2))
    body.append(block('pin ("Q")', q, 2))
    return block('cell ("swb_dice_1")', body, 1)


def power_only_cell(name, area):
    """A cell with no signal pins, such as a tap: its area and supplies."""
    return block(f'cell ("{name}")', [f"area : {number(area)};", power_pins(2)], 1)


def state_when(state):
    return "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(("CKP", "D", "Q"), state))


def bank_when(state):
    """A bank state, every bit alike, over CLK and the member pins."""
    clock, data, q = state
    names = [("CLK", clock)] + [(pin, data) for pin in bank.DATA] + [(pin, q) for pin in bank.OUTPUTS]
    return "&".join(name if bit == "1" else f"!{name}" for name, bit in names)


def bundle(name, members, body, depth):
    listed = ", ".join(f'"{member}"' for member in members)
    return block(f'bundle ("{name}")', [f"members ({listed});", *body], depth)


def bank_cell(corner, area):
    grid, pins, vdd = corner.bank, corner.bank_pins, corner.vdd
    rows, columns = len(grids.BANK_SLEWS), len(grids.BANK_LOADS)
    loads = grids.BANK_LOADS
    bits = bank.BITS

    # each Q arc is the slowest of the six bits at each point
    def slowest(arc, kind):
        return table(grid, rows, columns,
                     lambda point: max(point[f"q{bit}_{arc}_{kind}"] for bit in range(bits)) * 1e9)

    # A Q window must end with Q settled, or its end current would be taken for leakage
    for (i, j), point in grid.items():
        for window in ("q_rise", "q_fall"):
            drawn = abs(point[f"{window}_still"] - point["clock_rise_still"])
            if drawn > BANK_SETTLED_A:
                raise StudyError(f"{corner.name}: at bank point ({i}, {j}) the {window} window ends with "
                                 f"{drawn * 1e6:.2f} uA still flowing, over {BANK_SETTLED_A * 1e6:g} uA")

    # The six Q edges share one window with their clock edge; each bit's energy is the
    # window's less the clock edge's own and the charged loads', shared evenly.
    q_rise = [[(energy(grid[i, j], "q_rise", vdd) - energy(grid[i, j], "clock_rise", vdd)
                - bits * loads[j] * vdd ** 2) / bits for j in range(columns)] for i in range(rows)]
    q_fall = [[(energy(grid[i, j], "q_fall", vdd) - energy(grid[i, j], "clock_rise", vdd)) / bits
               for j in range(columns)] for i in range(rows)]
    clock_rise = [[energy(grid[i, 0], "clock_rise", vdd) for i in range(rows)]]
    clock_fall = [[energy(grid[i, 0], "clock_fall", vdd) for i in range(rows)]]
    reference = grid[BANK_REFERENCE_SLEW, 0]
    clk = input_pin("CLK", capacitance(reference, "clk_rise_pin", vdd),
                    capacitance(reference, "clk_fall_pin", vdd), ['clock : "true";'])
    clk.append(power_group(None, "energy_bank_input", clock_rise, clock_fall, 3))
    clk.append(pulse_timing("CLK", "pulse_bank", corner.bank_pulses, len(grids.BANK_PULSE_SLEWS), 3))

    # the six D pins move together in the pins deck
    data_reference = pins[BANK_REFERENCE_SLEW,]
    data = input_pin("D", capacitance(data_reference, "d_rise_high_vd", vdd) / bits,
                     capacitance(data_reference, "d_fall_high_vd", vdd) / bits)
    for when, (rising, falling) in (("CLK", DATA_WINDOWS["CKP"]), ("!CLK", DATA_WINDOWS["!CKP"])):
        def mean(names):
            return [[sum(energy(pins[i,], f"{name}_vpwr", vdd) for name in names) / len(names) / bits
                     for i in range(rows)]]
        data.append(power_group(None, "energy_bank_input", mean(rising), mean(falling), 3, when))
    size = len(grids.BANK_CONSTRAINT_SLEWS)
    for kind in bank.KINDS:
        constraints = []
        for edge in bank.EDGES:
            search = corner.bank_searches[kind, edge]
            constraints.append([[search[i, j].high for j in range(size)] for i in range(size)])
        data.append(block("timing ()", [
            'related_pin : "CLK";', f'timing_type : "{kind}_rising";',
            table_group("rise_constraint", "constraint_bank", constraints[0], 4),
            table_group("fall_constraint", "constraint_bank", constraints[1], 4),
        ], 3))

    transitions = [max(grid[rows - 1, j][f"q{bit}_{edge}_slew"] for bit in range(bits) for edge in ("rise", "fall"))
                   * 1e9 for j in range(columns)]
    reach = largest_load(loads, transitions, grids.MAX_TRANSITION)
    q = ['direction : "output";', 'function : "IQ";', f"max_capacitance : {number(reach)};", *RELATED_SUPPLIES]
    q.append(delay_timing("CLK", None, "rising_edge", "delay_bank",
                          ((slowest("rise", "delay"), slowest("rise", "slew")),
                           (slowest("fall", "delay"), slowest("fall", "slew"))), 3))
    q.append(power_group("CLK", "energy_bank", q_rise, q_fall, 3))

    named = []
    for state in bank.STATES:
        clock, value, stored_q = (int(bit) for bit in state[1:])
        for bit in range(bits):
            held = corner.leakage["bank"][f"{state}_q{bit}"]
            if (held > vdd / 2) != bool(stored_q):
                raise StudyError(f"{corner.name}: Q{bit} is {held:.3g} V at DC in state {bank_when(state[1:])}")
        levels = {"vpwr": vdd, "vclk": clock * vdd, "vd": value * vdd}
        named.append((bank_when(state[1:]), leakage(corner.leakage["bank"], state, levels)))
    named.sort()

    body = [f"area : {number(area)};",
            f"cell_leakage_power : {number(sum(power for _, power in named) / len(named))};"]
    body.append(leakage_groups(named, 2))
    body.append(block(f'ff_bank ("IQ", "IQN", {bits})', ['clocked_on : "CLK";', 'next_state : "D";'], 2))
    body.append(power_pins(2))
    body.append(block('pin ("CLK")', clk, 2))
    body.append(bundle("D", bank.DATA, data, 2))
    body.append(bundle("Q", bank.OUTPUTS, q, 2))
    return block(f'cell ("{bank.NAME}")', body, 1)


def write_library(corner, lef_folder):
    lines = header(corner)
    lines += driver_cell(corner, lef_area(Path(lef_folder) / "swb_ckdrv_1.lef"))
    lines += core_cell(corner, lef_area(Path(lef_folder) / "swb_dice_1.lef"))
    lines += bank_cell(corner, lef_area(Path(lef_folder) / f"{bank.NAME}.lef"))
    for name in POWER_ONLY_CELLS:
        lines += power_only_cell(name, lef_area(Path(lef_folder) / f"{name}.lef"))
    lines.append("}")
    return "\n".join(lines) + "\n"
