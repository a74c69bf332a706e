import math
from dataclasses import dataclass

# DECK OUTPUT NAMES
DELAY_SLEW_NAMES = (
    "t_clk_rise_1_50", "t_out_fall_50", "t_out_fall_90", "t_out_fall_10",
    "v_before_fall", "v_after_fall", "t_window_1_end",
    "t_clk_rise_2_50", "t_out_rise_50", "t_out_rise_10", "t_out_rise_90",
    "v_before_rise", "v_after_rise", "t_window_2_end",
    "point_slew_ps", "point_load_ff",
)

PIN_CAP_NAMES = ("q_rise", "q_fall")

SETTLED_FRACTION = 0.02     # an output level counts as settled within 2 % of the supply of its rail


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class EdgeResult:
    delay_ps: float
    transition_ps: float


@dataclass(frozen=True)
class ClockToQ:
    cell_fall: EdgeResult
    cell_rise: EdgeResult


def _settled(level, rail, vdd, what):
    if not math.isfinite(level) or abs(level - rail) > SETTLED_FRACTION * vdd:
        raise MeasureError(f"{what} is {level:.4g} V, not within {SETTLED_FRACTION:.0%} of the "
                           f"{rail:g} V rail (window too short or the cell did not switch)")


def _ordered(earlier, later, what):
    if not earlier < later:
        raise MeasureError(f"{what}: {earlier * 1e12:.3f} ps is not before {later * 1e12:.3f} ps")


def clock_to_q(values, vdd):
    """Both output edges of one transient: the active clock edge at 50 % of vdd to the
    output at 50 % of vdd, and the output slew between 10 % and 90 % of its settled swing."""
    v = values

    # falling output on the first active edge
    _settled(v["v_before_fall"], vdd, vdd, "output before the falling edge")
    _settled(v["v_after_fall"], 0.0, vdd, "output at the end of the first window")
    _ordered(v["t_clk_rise_1_50"], v["t_out_fall_50"], "output fell before the first clock edge")
    _ordered(v["t_out_fall_50"], v["t_window_1_end"], "output fall after the first window")
    _ordered(v["t_out_fall_90"], v["t_out_fall_10"], "falling output 90 % and 10 % crossings")
    fall = EdgeResult((v["t_out_fall_50"] - v["t_clk_rise_1_50"]) * 1e12,
                      (v["t_out_fall_10"] - v["t_out_fall_90"]) * 1e12)

    # rising output on the second active edge
    _settled(v["v_before_rise"], 0.0, vdd, "output before the rising edge")
    _settled(v["v_after_rise"], vdd, vdd, "output at the end of the second window")
    _ordered(v["t_window_1_end"], v["t_clk_rise_2_50"], "second clock edge inside the first window")
    _ordered(v["t_clk_rise_2_50"], v["t_out_rise_50"], "output rose before the second clock edge")
    _ordered(v["t_out_rise_50"], v["t_window_2_end"], "output rise after the second window")
    _ordered(v["t_out_rise_10"], v["t_out_rise_90"], "rising output 10 % and 90 % crossings")
    rise = EdgeResult((v["t_out_rise_50"] - v["t_clk_rise_2_50"]) * 1e12,
                      (v["t_out_rise_90"] - v["t_out_rise_10"]) * 1e12)
    return ClockToQ(cell_fall=fall, cell_rise=rise)


def pin_capacitance(values, vdd):
    """Charge delivered by the pin's source over a full swing, divided by the swing.
    ngspice gives the source current into its positive terminal, so a rising pin draws negative charge."""
    rise_ff = -values["q_rise"] / vdd * 1e15
    fall_ff = values["q_fall"] / vdd * 1e15
    for edge, cap in (("rise", rise_ff), ("fall", fall_ff)):
        if not cap > 0:
            raise MeasureError(f"{edge} capacitance {cap:.4g} fF is not positive")
    return rise_ff, fall_ff


def greatest(values_by_state, what):
    """Largest value over the side states, with the state it came from."""
    if not values_by_state:
        raise MeasureError(f"{what}: no states measured")
    state = max(values_by_state, key=lambda s: values_by_state[s])
    return values_by_state[state], state
