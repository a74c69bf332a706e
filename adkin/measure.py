import math
from dataclasses import dataclass

# DECK OUTPUT NAMES
DELAY_SLEW_NAMES = (
    "t_clk_rise_1_50", "t_out_fall_50", "t_out_fall_90", "t_out_fall_10", "t_out_fall_10_rail",
    "v_before_fall", "v_after_fall", "t_window_1_end",
    "t_clk_rise_2_50", "t_out_rise_50", "t_out_rise_10", "t_out_rise_90", "t_out_rise_90_rail",
    "v_before_rise", "v_after_rise", "t_window_2_end",
    "point_slew_ps", "point_load_ff",
)

COMB_DELAY_NAMES = (
    "t_in_rise_50", "t_in_fall_50",
    "t_out_rise_50", "t_out_rise_10", "t_out_rise_90", "t_out_rise_90_rail", "v_before_rise", "v_after_rise",
    "t_rise_window_end",
    "t_out_fall_50", "t_out_fall_90", "t_out_fall_10", "t_out_fall_10_rail", "v_before_fall", "v_after_fall",
    "t_fall_window_end",
    "point_slew_ps", "point_load_ff",
)

PIN_CAP_NAMES = ("q_rise", "q_fall")

SETTLED_FRACTION = 0.02     # an output level counts as settled within 2 % of the supply of its rail
RAIL_SHIFT_FRACTION = 0.005  # taking the swing to the rail moves the end of the slew by less than this share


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


def _rail_shift(transition_ps, end, end_at_rail, what):
    """The output's distance from its rail at the window's end must move the slew's end point (90 %
    of a rise, 10 % of a fall) by less than RAIL_SHIFT_FRACTION of the slew."""
    shift_ps = abs(end_at_rail - end) * 1e12
    if not shift_ps < RAIL_SHIFT_FRACTION * transition_ps:
        raise MeasureError(f"{what}: taken to the rail it ends {shift_ps:.3f} ps later, not under "
                           f"{RAIL_SHIFT_FRACTION:.1%} of the {transition_ps:.3f} ps slew (window too short)")


def _ordered(earlier, later, what):
    if not earlier < later:
        raise MeasureError(f"{what}: {earlier * 1e12:.3f} ps is not before {later * 1e12:.3f} ps")


def clock_to_q(values, vdd, clock_edge="rise"):
    """Both output edges of one transient: the active clock edge (rise or fall) at 50 % of vdd to
    the output at 50 % of vdd, and the output slew between 10 % and 90 % of its settled swing."""
    if clock_edge not in ("rise", "fall"):
        raise MeasureError(f"clock edge {clock_edge!r} is not rise or fall")
    v = values
    first_clock, second_clock = f"t_clk_{clock_edge}_1_50", f"t_clk_{clock_edge}_2_50"

    # falling output on the first active edge
    _settled(v["v_before_fall"], vdd, vdd, "output before the falling edge")
    _settled(v["v_after_fall"], 0.0, vdd, "output at the end of the first window")
    _ordered(v[first_clock], v["t_out_fall_50"], "output fell before the first clock edge")
    _ordered(v["t_out_fall_50"], v["t_window_1_end"], "output fall after the first window")
    _ordered(v["t_out_fall_90"], v["t_out_fall_10"], "falling output 90 % and 10 % crossings")
    fall = EdgeResult((v["t_out_fall_50"] - v[first_clock]) * 1e12,
                      (v["t_out_fall_10"] - v["t_out_fall_90"]) * 1e12)
    _rail_shift(fall.transition_ps, v["t_out_fall_10"], v["t_out_fall_10_rail"], "falling output 10 % point")

    # rising output on the second active edge
    _settled(v["v_before_rise"], 0.0, vdd, "output before the rising edge")
    _settled(v["v_after_rise"], vdd, vdd, "output at the end of the second window")
    _ordered(v["t_window_1_end"], v[second_clock], "second clock edge inside the first window")
    _ordered(v[second_clock], v["t_out_rise_50"], "output rose before the second clock edge")
    _ordered(v["t_out_rise_50"], v["t_window_2_end"], "output rise after the second window")
    _ordered(v["t_out_rise_10"], v["t_out_rise_90"], "rising output 10 % and 90 % crossings")
    rise = EdgeResult((v["t_out_rise_50"] - v[second_clock]) * 1e12,
                      (v["t_out_rise_90"] - v["t_out_rise_10"]) * 1e12)
    _rail_shift(rise.transition_ps, v["t_out_rise_90"], v["t_out_rise_90_rail"], "rising output 90 % point")
    return ClockToQ(cell_fall=fall, cell_rise=rise)


def input_to_output(values, vdd, timing_sense, edges=("rise", "fall")):
    """The given output edges of one transient of a combinational arc: the related input at 50 % of
    vdd to the output at 50 % of vdd, each output edge paired with the input edge its timing_sense
    gives, and the output slew between 10 % and 90 % of its settled swing. An edge left out is None."""
    inputs = {"positive_unate": {"rise": "rise", "fall": "fall"},
              "negative_unate": {"rise": "fall", "fall": "rise"}}.get(timing_sense)
    if inputs is None:
        raise MeasureError(f"no input edge pairs with the output for timing_sense {timing_sense}")
    if not edges or set(edges) - {"rise", "fall"}:
        raise MeasureError(f"output edges {edges} are not rise and fall")
    v = values
    measured = {}
    for output, rail_before, rail_after, earlier, later in (("rise", 0.0, vdd, "10", "90"),
                                                           ("fall", vdd, 0.0, "90", "10")):
        if output not in edges:
            continue
        start = f"t_in_{inputs[output]}_50"
        _settled(v[f"v_before_{output}"], rail_before, vdd, f"output before its {output}")
        _settled(v[f"v_after_{output}"], rail_after, vdd, f"output at the end of its {output} window")
        _ordered(v[start], v[f"t_out_{output}_50"], f"output {output} before its input edge")
        _ordered(v[f"t_out_{output}_50"], v[f"t_{output}_window_end"], f"output {output} after its window")
        _ordered(v[f"t_out_{output}_{earlier}"], v[f"t_out_{output}_{later}"],
                 f"{output} output {earlier} % and {later} % crossings")
        measured[output] = EdgeResult((v[f"t_out_{output}_50"] - v[start]) * 1e12,
                                      (v[f"t_out_{output}_{later}"] - v[f"t_out_{output}_{earlier}"]) * 1e12)
        _rail_shift(measured[output].transition_ps, v[f"t_out_{output}_{later}"],
                    v[f"t_out_{output}_{later}_rail"], f"{output} output {later} % point")

    # the later input edge must start after the earlier edge's window
    first, second = sorted(inputs, key=lambda output: v[f"t_in_{inputs[output]}_50"])
    _ordered(v[f"t_{first}_window_end"], v[f"t_in_{inputs[second]}_50"],
             f"input edge of the output {second} inside the {first} window")
    return ClockToQ(cell_fall=measured.get("fall"), cell_rise=measured.get("rise"))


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


# CONSTRAINTS
CONSTRAINT_NAMES = (
    "t_clock_50", "t_data_50", "v_out_before", "v_out_sample", "v_out_end",
    "point_clock_slew_ps", "point_data_slew_ps", "point_offset_ps",
)
REFERENCE_NAMES = CONSTRAINT_NAMES + ("t_out_50", "t_out_near_new")

NEAR_RAIL_FRACTION = 0.1    # the output has its new value within 10 % of vdd of the new rail
WINDOW_FACTOR = 1.1         # pass window, from the clock's 50 % crossing, over the reference settle time
STEP_FRACTION = 1e-3        # the bisection stops once a step is below this share of the span and 1 ps
MAX_STEPS = 12
MAX_DOUBLINGS = 3           # times a bracket end judged the wrong way is moved out
LAST_BRACKET_PS = 1.0       # widest last bracket, half the 2 ps verification step
PLACEMENT_TOLERANCE_PS = 0.05

SETUP_TYPES = ("setup_rising", "setup_falling")
HOLD_TYPES = ("hold_rising", "hold_falling")


class BisectionError(MeasureError):
    pass


@dataclass(frozen=True)
class Reference:
    clock_to_q_ps: float
    settle_ps: float        # clock 50 % to the output within 10 % of vdd of its new rail

    @property
    def window_ps(self):
        return WINDOW_FACTOR * self.settle_ps

    @property
    def bracket_delay_ps(self):
        return self.clock_to_q_ps


@dataclass(frozen=True)
class LatchReference:
    data_to_q_ps: float
    settle_ps: float        # data 50 % to the output within 10 % of vdd of its new rail

    @property
    def window_ps(self):
        return WINDOW_FACTOR * self.settle_ps

    @property
    def bracket_delay_ps(self):
        return self.data_to_q_ps


def check_placement(values, point):
    """The data edge must sit where the point asked, measured between the 50 % crossings.
    ngspice echoes six significant digits."""
    for name, wanted in (("point_clock_slew_ps", point["clock_slew_ps"]),
                         ("point_data_slew_ps", point["data_slew_ps"]),
                         ("point_offset_ps", point["offset_ps"])):
        if abs(values[name] - wanted) > 1e-5 * max(1.0, abs(wanted)):
            raise MeasureError(f"deck ran {name} {values[name]:g}, the point asks {wanted:g}")
    offset_ps = (values["t_data_50"] - values["t_clock_50"]) * 1e12
    if abs(offset_ps - point["offset_ps"]) > PLACEMENT_TOLERANCE_PS:
        raise MeasureError(f"data edge measured {offset_ps:.3f} ps from the clock edge, "
                           f"placed at {point['offset_ps']:.3f} ps")


def near_rail(level, rail, vdd):
    return math.isfinite(level) and abs(level - rail) <= NEAR_RAIL_FRACTION * vdd


def window_pass(values, new_rail, vdd):
    """The pass test of a bisection step: the output has its new value at the end of the window."""
    return near_rail(values["v_out_sample"], new_rail, vdd)


def reference_run(values, old_rail, new_rail, vdd):
    """Clock-to-Q and settle time of the run with the data far on the safe side."""
    if not near_rail(values["v_out_before"], old_rail, vdd):
        raise MeasureError(f"output is {values['v_out_before']:.4g} V before the clock edge, "
                           f"not near its starting rail {old_rail:g} V")
    if not near_rail(values["v_out_end"], new_rail, vdd):
        raise MeasureError(f"output is {values['v_out_end']:.4g} V at the end of the reference run, "
                           f"not near its new rail {new_rail:g} V")
    _ordered(values["t_clock_50"], values["t_out_50"], "reference output before the clock edge")
    _ordered(values["t_out_50"], values["t_out_near_new"], "reference output 50 % and near-rail crossings")
    return Reference(clock_to_q_ps=(values["t_out_50"] - values["t_clock_50"]) * 1e12,
                     settle_ps=(values["t_out_near_new"] - values["t_clock_50"]) * 1e12)


def bracket(timing_type, reference, clock_slew_ps, data_slew_ps):
    """Safe and unsafe data offsets (data 50 % less clock 50 %, ps). Earlier data is safe for
    setup; a later data change is safe for hold. The half span is the reference delay (clock to
    output, or data to output for a latch) plus the larger of the two slews."""
    half_span_ps = reference.bracket_delay_ps + max(clock_slew_ps, data_slew_ps)
    if timing_type in SETUP_TYPES:
        return -half_span_ps, half_span_ps
    if timing_type in HOLD_TYPES:
        return half_span_ps, -half_span_ps
    raise BisectionError(f"no bisection direction for timing_type {timing_type}")


def constraint_value(timing_type, offset_ps):
    """Setup is how long the data settles before the clock edge, hold how long it stays after."""
    if timing_type in SETUP_TYPES:
        return -offset_ps
    if timing_type in HOLD_TYPES:
        return offset_ps
    raise BisectionError(f"no constraint sense for timing_type {timing_type}")


class Bisection:
    """Each step moves the unsafe end on a fail and the safe end on a pass, and the result is the
    safe end. The direction is the arc's and never taken from the outcome of a step."""

    def __init__(self, timing_type, safe_ps, unsafe_ps, step_fraction=STEP_FRACTION, max_steps=MAX_STEPS):
        if not (math.isfinite(safe_ps) and math.isfinite(unsafe_ps)):
            raise BisectionError(f"bracket {safe_ps} to {unsafe_ps} ps is not finite")
        if not 0 < step_fraction < 1:
            raise BisectionError(f"step fraction {step_fraction} is not between 0 and 1")
        earlier_is_safe = timing_type in SETUP_TYPES
        if not earlier_is_safe and timing_type not in HOLD_TYPES:
            raise BisectionError(f"no bisection direction for timing_type {timing_type}")
        if (safe_ps < unsafe_ps) != earlier_is_safe or safe_ps == unsafe_ps:
            side = "before" if earlier_is_safe else "after"
            raise BisectionError(f"{timing_type}: the safe end {safe_ps:g} ps must lie {side} "
                                 f"the unsafe end {unsafe_ps:g} ps")
        self.timing_type = timing_type
        self.safe_ps = safe_ps
        self.unsafe_ps = unsafe_ps
        self.span_ps = abs(safe_ps - unsafe_ps)

        # Whole count of steps up front, so that a limit too low fails before any run. A span over
        # 1024 ps (slow corners, ends moved out) takes the steps that bring its last bracket to 1 ps.
        self.steps_needed = 1
        while not (0.5 ** self.steps_needed < step_fraction
                   and self.span_ps * 0.5 ** self.steps_needed <= LAST_BRACKET_PS):
            self.steps_needed += 1
        if self.steps_needed > max_steps:
            raise BisectionError(f"count limit exhausted: a step below {step_fraction:g} of the span "
                                 f"needs {self.steps_needed} steps, the limit is {max_steps}")
        self.steps = []

    @property
    def done(self):
        return len(self.steps) == self.steps_needed

    def next_offset(self):
        if self.done:
            raise BisectionError("the bisection has taken all its steps")
        return (self.safe_ps + self.unsafe_ps) / 2

    def record(self, passed):
        offset_ps = self.next_offset()
        self.steps.append((offset_ps, bool(passed)))
        if passed:
            self.safe_ps = offset_ps
        else:
            self.unsafe_ps = offset_ps

    @property
    def width_ps(self):
        return abs(self.safe_ps - self.unsafe_ps)

    def check_width(self):
        if self.width_ps > LAST_BRACKET_PS:
            raise BisectionError(f"last bracket {self.width_ps:.4f} ps is wider than {LAST_BRACKET_PS:g} ps")

    @property
    def value_ps(self):
        if not self.done:
            raise BisectionError(f"bisection stopped after {len(self.steps)} of {self.steps_needed} steps")
        self.check_width()
        return constraint_value(self.timing_type, self.safe_ps)


def moved_out(ends_ps, judged):
    """Bracket ends after one round of judgements (safe end stores, unsafe end does not): an end
    judged the wrong way doubles its distance from the clock edge."""
    safe_ps, unsafe_ps = ends_ps
    safe_stores, unsafe_stores = judged
    return (safe_ps if safe_stores is True else 2 * safe_ps,
            unsafe_ps if unsafe_stores is False else 2 * unsafe_ps)


def next_bracket(ends_ps, judged, doubling, levels=("", ""), max_doublings=MAX_DOUBLINGS):
    """After round doubling (0 first) of bracket-end judgements: None when both ends are judged the
    right way, the ends moved out while doublings are left, and a BisectionError after the last."""
    if judged == (True, False):
        return None
    if doubling == max_doublings:
        judge_bracket(*judged, *ends_ps, levels, doublings=max_doublings)
    return moved_out(ends_ps, judged)


def bisect(timing_type, safe_ps, unsafe_ps, passes, stores, step_fraction=STEP_FRACTION, max_steps=MAX_STEPS,
           max_doublings=MAX_DOUBLINGS):
    """Bisection with the run made by callables: passes(offset) is the window test of a step,
    stores(offset) the settled-level judgement of a bracket end (True, False, or an error)."""
    ends = (safe_ps, unsafe_ps)
    for doubling in range(max_doublings + 1):
        moved = next_bracket(ends, (stores(ends[0]), stores(ends[1])), doubling, max_doublings=max_doublings)
        if moved is None:
            break
        ends = moved
    bisection = Bisection(timing_type, *ends, step_fraction, max_steps)
    while not bisection.done:
        bisection.record(passes(bisection.next_offset()))
    bisection.check_width()
    return bisection


def judge_bracket(safe_stores, unsafe_stores, safe_ps, unsafe_ps, levels=("", ""), doublings=MAX_DOUBLINGS):
    if safe_stores is True and unsafe_stores is False:
        return
    raise BisectionError(
        f"bracket judged the wrong way after {doublings} doublings: the safe end {safe_ps:.3f} ps "
        f"{'stores' if safe_stores else 'does not store'}{levels[0]}, the unsafe end {unsafe_ps:.3f} ps "
        f"{'stores' if unsafe_stores else 'does not store'}{levels[1]}")


# LATCHES
# A latch step passes when the output has its new value at the sample time and stays beyond 50 % on
# the new side up to the hold-until time. The sample is the closing edge, or for data that arrives
# late, the reference window after the data edge. Q can be lost tens of ps after closing.
LATCH_NAMES = (
    "t_clock_50", "t_data_50", "v_out_before", "v_out_sample", "v_out_worst", "v_out_end",
    "point_clock_slew_ps", "point_data_slew_ps", "point_offset_ps",
)
LATCH_REFERENCE_NAMES = LATCH_NAMES + ("t_out_50", "t_out_near_new")
LEAD_NAMES = ("t_lead_50",)


def beyond_half(level, rail, vdd):
    if not math.isfinite(level):
        return False
    return level > vdd / 2 if rail > vdd / 2 else level < vdd / 2


def latch_pass(values, new_rail, vdd):
    return near_rail(values["v_out_sample"], new_rail, vdd) and beyond_half(values["v_out_worst"], new_rail, vdd)


def latch_reference(values, old_rail, new_rail, vdd, cause="t_data_50"):
    """Data to output delay and settle time of the run with the data far on the safe side, timed
    from the data edge that brings the new value (cause)."""
    if not near_rail(values["v_out_before"], old_rail, vdd):
        raise MeasureError(f"output is {values['v_out_before']:.4g} V before the data edge, "
                           f"not near its starting rail {old_rail:g} V")
    if not latch_pass(values, new_rail, vdd):
        raise MeasureError(f"output is {values['v_out_sample']:.4g} V at the closing edge and "
                           f"{values['v_out_worst']:.4g} V at worst after it, so the reference run does "
                           f"not hold its new rail {new_rail:g} V")
    _ordered(values[cause], values["t_out_50"], "reference output before its data edge")
    _ordered(values["t_out_50"], values["t_out_near_new"], "reference output 50 % and near-rail crossings")
    _ordered(values["t_out_near_new"], values["t_clock_50"], "reference output settled after the closing edge")
    return LatchReference(data_to_q_ps=(values["t_out_50"] - values[cause]) * 1e12,
                          settle_ps=(values["t_out_near_new"] - values[cause]) * 1e12)


def latch_sample_ps(offset_ps, window_ps):
    """Sample time after the closing edge's 50 % crossing for data placed at offset_ps."""
    return max(0.0, offset_ps + window_ps)


# CLOCK GATES
# An enabling edge passes when GCLK is within 10 % of vdd of its high rail at the window's end (1.1
# reference settle times after the CLK 50 % crossing) and stays above 50 % from there until CLK falls.
# A disabling edge passes when GCLK stays below 10 % of vdd through the whole high phase. Near the
# enabling boundary runts of any height appear, and a pulse can come arbitrarily late.
GATE_NAMES = (
    "t_clock_50", "t_data_50", "v_out_before", "v_out_peak", "v_out_sample", "v_out_low_after",
    "point_clock_slew_ps", "point_data_slew_ps", "point_offset_ps",
)
GATE_REFERENCE_NAMES = GATE_NAMES + ("t_out_50", "t_out_90")
PULSE_FRACTION = 0.9
LOW_FRACTION = 0.1


def gate_pass(values, pulses, vdd):
    if pulses:
        sample, low_after = values["v_out_sample"], values["v_out_low_after"]
        return near_rail(sample, vdd, vdd) and math.isfinite(low_after) and low_after > vdd / 2
    peak = values["v_out_peak"]
    return math.isfinite(peak) and peak < LOW_FRACTION * vdd


def gate_reference(values, vdd):
    """Clock to GCLK delay and settle time (CLK 50 % to GCLK 90 %) of the run with the enabling edge
    far before the clock. Its GCLK must pulse fully; the window it sets is judged only in the steps."""
    if not near_rail(values["v_out_before"], 0.0, vdd):
        raise MeasureError(f"GCLK is {values['v_out_before']:.4g} V before the clock edge, not low")
    peak, low_after = values["v_out_peak"], values["v_out_low_after"]
    if not (math.isfinite(peak) and math.isfinite(low_after) and peak >= PULSE_FRACTION * vdd
            and low_after > vdd / 2):
        raise MeasureError(f"GCLK peaks at {peak:.4g} V and falls to {low_after:.4g} V, so the reference "
                           f"run does not pulse")
    _ordered(values["t_clock_50"], values["t_out_50"], "reference GCLK before the clock edge")
    _ordered(values["t_out_50"], values["t_out_90"], "reference GCLK 50 % and 90 % crossings")
    return Reference(clock_to_q_ps=(values["t_out_50"] - values["t_clock_50"]) * 1e12,
                     settle_ps=(values["t_out_90"] - values["t_clock_50"]) * 1e12)
