import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from adkin.liberty.edit import save_library  # noqa: E402
from adkin.liberty.model import complex_attribute, group, simple_attribute, table, table_template  # noqa: E402

GENERATOR = "python tests/cases/temperature_trend/make_libraries.py"
HERE = Path(__file__).parent
TEMPERATURES = ("cold", "room", "hot")
NOMINAL = {"cold": -40, "room": 25, "hot": 125}

SLEW_PS = [10, 20, 40]
LOAD_FF = [1, 2, 4]
SLEW_4_PS = [10, 20, 40, 80]
LOAD_4_FF = [1, 2, 4, 8]

# CLOCK-TO-Q RISE, 4X4
# The four corners and the centre each take another course, and the lower middle entry (20 ps,
# 2 fF) stays flat, so a centre taken from the wrong middle entry is seen.
FLOP_CELL_RISE = {
    "cold": [[20, 22, 26, 34], [24, 26, 30, 38], [30, 32, 36, 44], [40, 42, 46, 54]],
    "room": [[19, 21, 26, 34.1], [23, 26, 31, 39], [30.5, 33, 36.72, 45], [41, 43, 47, 56.7]],
    "hot": [[18, 20, 26.5, 35.7], [22, 26, 32, 40], [31, 34, 36.72, 46], [38, 44, 48, 59.4]],
}
FLOP_CELL_FALL = [[18, 20, 24], [21, 23, 27], [26, 28, 32]]
CELL_FALL_FACTOR = {"cold": 1.0, "room": 1.02, "hot": 1.05}
RISE_TRANSITION = [[8, 12, 20], [9, 13, 21], [11, 15, 23]]
RISE_TRANSITION_FACTOR = {"cold": 1.0, "room": 1.2, "hot": 1.1}

# CONSTRAINTS, WITH STEPS OF 1.01 AND 0.99 PS AGAINST THE 1 PS BAND
SETUP = {
    "cold": [[12, 14, 18], [13, 15, 19], [16, 18, 22]],
    "room": [[13.01, 14.99, 17.01], [13, 15, 19], [14.99, 18, 22]],
    "hot": [[14.02, 14.99, 16], [13, 15, 19], [13.98, 18, 23.01]],
}
# Every point rises 2 ps a step but the last, which rises 4 ps and then falls 1.5 ps.
HOLD = {
    "cold": [[-3, -1, 1], [-5, -2, 0.5], [-8, -4, -1]],
    "room": [[-1, 1, 3], [-3, 0, 2.5], [-6, -2, 3]],
    "hot": [[1, 3, 5], [-1, 2, 4.5], [-4, 0, 1.5]],
}

# INVERTER, WITH STEPS OF 0.51 AND 0.49 PS AGAINST 0.5 % OF 100 PS
INV_CELL_RISE = {
    "cold": [[100, 100, 100], [100, 100, 100], [100, 100, 100]],
    "room": [[100.51, 100.49, 99.51], [99.49, 100, 100], [100, 100, 100]],
    "hot": [[100.51, 100.49, 99.51], [99.49, 100, 100], [100, 100, 100]],
}

# PIN CAPACITANCE, FF
CAPACITANCE = {
    ("FLOP", "CLK"): {"cold": 0.5, "room": 0.505, "hot": 0.51},
    ("FLOP", "D"): {"cold": 0.6, "room": 0.6, "hot": 0.6},
    ("INV", "A"): {"cold": 0.7, "room": 0.69, "hot": 0.68},
}


def scaled(values, factor):
    return [[round(value * factor, 6) for value in row] for row in values]


def timing(related_pin, timing_type, *tables):
    items = [simple_attribute("related_pin", related_pin, quoted=True), simple_attribute("timing_type", timing_type)]
    return group("timing", items=items + list(tables))


def input_pin(cell, name, temperature, *timings, clock=False):
    value = CAPACITANCE[(cell, name)][temperature]
    items = [simple_attribute("direction", "input")]
    if clock:
        items.append(simple_attribute("clock", "true"))
    items += [simple_attribute(kind, value) for kind in ("capacitance", "rise_capacitance", "fall_capacitance")]
    return group("pin", name, items=items + list(timings))


def output_pin(name, function, *timings):
    items = [simple_attribute("direction", "output"), simple_attribute("function", function, quoted=True)]
    return group("pin", name, items=items + list(timings))


def flop(temperature):
    return group("cell", "FLOP", items=[
        group("ff", "IQ", "IQN", items=[simple_attribute("clocked_on", "CLK", quoted=True),
                                        simple_attribute("next_state", "D", quoted=True)]),
        input_pin("FLOP", "CLK", temperature, clock=True),
        input_pin("FLOP", "D", temperature,
                  timing("CLK", "setup_rising",
                         table("rise_constraint", "constraint_3x3", SLEW_PS, SLEW_PS, SETUP[temperature])),
                  timing("CLK", "hold_rising",
                         table("rise_constraint", "constraint_3x3", SLEW_PS, SLEW_PS, HOLD[temperature]))),
        output_pin("Q", "IQ",
                   timing("CLK", "rising_edge",
                          table("cell_rise", "delay_4x4", SLEW_4_PS, LOAD_4_FF, FLOP_CELL_RISE[temperature]),
                          table("cell_fall", "delay_3x3", SLEW_PS, LOAD_FF,
                                scaled(FLOP_CELL_FALL, CELL_FALL_FACTOR[temperature])),
                          table("rise_transition", "delay_3x3", SLEW_PS, LOAD_FF,
                                scaled(RISE_TRANSITION, RISE_TRANSITION_FACTOR[temperature])))),
    ])


def inverter(temperature):
    return group("cell", "INV", items=[
        input_pin("INV", "A", temperature),
        output_pin("Y", "!A",
                   timing("A", "combinational",
                          table("cell_rise", "delay_3x3", SLEW_PS, LOAD_FF, INV_CELL_RISE[temperature]))),
    ])


def library(temperature):
    return group("library", f"temperature_trend_{temperature}", items=[
        simple_attribute("delay_model", "table_lookup"),
        simple_attribute("time_unit", "1ps", quoted=True),
        complex_attribute("capacitive_load_unit", 1, "ff"),
        simple_attribute("nom_temperature", NOMINAL[temperature]),
        simple_attribute("nom_voltage", 0.63),
        table_template("delay_3x3", "input_net_transition", "total_output_net_capacitance", SLEW_PS, LOAD_FF),
        table_template("delay_4x4", "input_net_transition", "total_output_net_capacitance", SLEW_4_PS, LOAD_4_FF),
        table_template("constraint_3x3", "constrained_pin_transition", "related_pin_transition", SLEW_PS, SLEW_PS),
        flop(temperature), inverter(temperature),
    ])


if __name__ == "__main__":
    for temperature in TEMPERATURES:
        print(save_library(library(temperature), HERE / f"{temperature}.lib", GENERATOR))
