import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from adkin.liberty.edit import save_library  # noqa: E402
from adkin.liberty.model import (complex_attribute, group, quoted, simple_attribute, table,  # noqa: E402
                                 table_template)

GENERATOR = "python tests/cases/corner_ratios/make_libraries.py"
HERE = Path(__file__).parent

SLEW_PS = [10, 20, 40]
LOAD_FF = [1, 2, 4]
SLEW_4_PS = [10, 20, 40, 80]
LOAD_4_FF = [1, 2, 4, 8]

# FACTORS OF THE SCALED TABLES
DELAY = {"tt": 1.0, "ff": 0.8, "ss": 1.5}
SLEW = {"tt": 1.0, "ff": 0.9, "ss": 1.4}
CONSTRAINT = {"tt": 1.0, "ff": 0.9, "ss": 1.3}
CAPACITANCE = {"tt": 1.0, "ff": 0.98, "ss": 1.01}

# TABLES WRITTEN POINT BY POINT
# The four corners and the centre differ in ratio at each corner, and the
# lower middle entry (20 ps, 2 fF) has its own ratio, so a transposed table
# or a centre taken from the wrong middle entry is seen.
FLOP_CELL_RISE = {
    "tt": [[20, 22, 26, 34], [24, 26, 30, 38], [30, 32, 36, 44], [40, 42, 46, 54]],
    "ff": [[16, 17.6, 20.8, 28.9], [19.2, 18.2, 24, 30.4], [24, 25.6, 34.2, 35.2], [36, 33.6, 36.8, 40.5]],
    "ss": [[30, 33, 39, 54.4], [36, 39, 45, 57], [45, 48, 55.8, 66], [68, 63, 69, 97.2]],
}
FLOP_CELL_FALL = {
    "tt": [[18, 20, 24], [21, 23, 27], [26, 28, 32]],
    "ff": [[14.58, 16, 19.68], [16.8, 19.78, 21.6], [21.58, 22.4, 26.88]],
    "ss": [[27, 30, 36], [31.5, 34.5, 40.5], [39, 42, 48]],
}
# TT entries of 2.01 and -2.01 ps give a ratio, 1.99 and -1.99 ps do not.
FLOP_HOLD = {
    "tt": [[2.01, 1, 1.99], [0, -5, -3], [-1.99, -4, -2.01]],
    "ff": [[3.01, 2, 2.49], [0.5, -4, -2.5], [-1.49, -3.5, -1.01]],
    "ss": [[4.01, 3, 3.99], [2, -3, -1], [0.01, -2, -0.01]],
}


def scaled(values, factor):
    return np.round(np.array(values, dtype=float) * factor, 6)


def delay(kind, values, corner):
    return table(kind, "delay_3x3", SLEW_PS, LOAD_FF, scaled(values, DELAY[corner]))


def slew(kind, values, corner):
    return table(kind, "delay_3x3", SLEW_PS, LOAD_FF, scaled(values, SLEW[corner]))


def constraint(kind, values, corner):
    return table(kind, "constraint_3x3", SLEW_PS, SLEW_PS, scaled(values, CONSTRAINT[corner]))


def timing(related_pin, timing_type, *tables, when=None):
    items = [simple_attribute("related_pin", related_pin, quoted=True), simple_attribute("timing_type", timing_type)]
    if when:
        items.append(simple_attribute("when", when, quoted=True))
    return group("timing", items=items + list(tables))


def input_pin(name, capacitance_ff, corner, *timings, clock=False):
    value = capacitance_ff * CAPACITANCE[corner]
    items = [simple_attribute("direction", "input")]
    if clock:
        items.append(simple_attribute("clock", "true"))
    items += [simple_attribute("capacitance", round(value, 6)),
              simple_attribute("rise_capacitance", round(value * 0.99, 6)),
              simple_attribute("fall_capacitance", round(value, 6))]
    return group("pin", name, items=items + list(timings))


def output_pin(name, function, *timings):
    items = [simple_attribute("direction", "output"), simple_attribute("function", function, quoted=True)]
    return group("pin", name, items=items + list(timings))


def flop(corner):
    return group("cell", "FLOP", items=[
        group("ff", "IQ", "IQN", items=[simple_attribute("clocked_on", "CLK", quoted=True),
                                        simple_attribute("next_state", "D", quoted=True)]),
        input_pin("CLK", 0.5, corner, clock=True),
        input_pin("D", 0.6, corner,
                  timing("CLK", "setup_rising",
                         constraint("rise_constraint", [[12, 14, 18], [13, 15, 19], [16, 18, 22]], corner),
                         constraint("fall_constraint", [[6, 7, 9], [8, 9, 11], [10, 11, 13]], corner)),
                  timing("CLK", "hold_rising",
                         table("rise_constraint", "constraint_3x3", SLEW_PS, SLEW_PS, FLOP_HOLD[corner]))),
        output_pin("Q", "IQ",
                   timing("CLK", "rising_edge",
                          table("cell_rise", "delay_4x4", SLEW_4_PS, LOAD_4_FF, FLOP_CELL_RISE[corner]),
                          table("cell_fall", "delay_3x3", SLEW_PS, LOAD_FF, FLOP_CELL_FALL[corner]),
                          slew("rise_transition", [[8, 12, 20], [9, 13, 21], [11, 15, 23]], corner))),
    ])


def latch(corner):
    return group("cell", "LATCH", items=[
        group("latch", "IQ", "IQN", items=[simple_attribute("enable", "CLK", quoted=True),
                                           simple_attribute("data_in", "D", quoted=True)]),
        input_pin("CLK", 0.45, corner, clock=True),
        input_pin("D", 0.55, corner,
                  timing("CLK", "setup_falling",
                         constraint("rise_constraint", [[5, 6, 8], [6, 7, 9], [8, 9, 11]], corner))),
        output_pin("Q", "IQ",
                   timing("CLK", "rising_edge",
                          delay("cell_rise", [[15, 17, 21], [16, 18, 22], [18, 20, 24]], corner)),
                   timing("D", "combinational",
                          delay("cell_rise", [[10, 12, 16], [11, 13, 17], [13, 15, 19]], corner))),
    ])


def clock_gate(corner):
    gclk = [[9, 11, 15], [10, 12, 16], [12, 14, 18]]
    setup = [[20, 22, 26], [21, 23, 27], [24, 26, 30]]
    return group("cell", "GATE", items=[
        simple_attribute("clock_gating_integrated_cell", "latch_posedge_precontrol"),
        group("statetable", quoted("CLK EN SE"), quoted("IQ"), items=[
            simple_attribute("table", "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N", quoted=True)]),
        output_pin("GCLK", "CLK & IQ",
                   timing("CLK", "combinational_rise", delay("cell_rise", gclk, corner), when="EN"),
                   timing("CLK", "combinational", delay("cell_rise", gclk, corner))),
        input_pin("CLK", 1.2, corner, clock=True),
        input_pin("EN", 0.4, corner,
                  timing("CLK", "setup_rising", constraint("rise_constraint", setup, corner), when="!SE"),
                  timing("CLK", "setup_rising", constraint("rise_constraint", setup, corner))),
        input_pin("SE", 0.4, corner,
                  timing("CLK", "setup_rising", constraint("rise_constraint", setup, corner), when="!EN")),
    ])


def inverter(corner):
    return group("cell", "INV", items=[
        input_pin("A", 0.7, corner),
        output_pin("Y", "!A",
                   timing("A", "combinational",
                          delay("cell_rise", [[5, 7, 11], [6, 8, 12], [8, 10, 14]], corner),
                          slew("fall_transition", [[6, 9, 15], [7, 10, 16], [9, 12, 18]], corner))),
    ])


def library(corner):
    return group("library", f"corner_ratios_{corner}", items=[
        simple_attribute("delay_model", "table_lookup"),
        simple_attribute("time_unit", "1ps", quoted=True),
        complex_attribute("capacitive_load_unit", 1, "ff"),
        table_template("delay_3x3", "input_net_transition", "total_output_net_capacitance", SLEW_PS, LOAD_FF),
        table_template("delay_4x4", "input_net_transition", "total_output_net_capacitance", SLEW_4_PS, LOAD_4_FF),
        table_template("constraint_3x3", "constrained_pin_transition", "related_pin_transition", SLEW_PS, SLEW_PS),
        flop(corner), latch(corner), clock_gate(corner), inverter(corner),
    ])


if __name__ == "__main__":
    for corner in ("tt", "ff", "ss"):
        print(save_library(library(corner), HERE / f"{corner}.lib", GENERATOR))
