import math
from dataclasses import dataclass

# Own code, sharing nothing with the bisection's pass test in measure.py. The limits are the
# method's: a rail within 10 % of vdd, a window of 1.1 reference settle times.
RAIL_FRACTION = 0.1
WINDOW_FACTOR = 1.1
SETTLE_TIMES = 3.0          # settled level sampled this many reference settle times after the last edge
CLOSER_PS = 2.0             # the cell must miss the window this much closer to the clock
PLACEMENT_PS = 0.05

SETUP_TYPES = ("setup_rising", "setup_falling")
HOLD_TYPES = ("hold_rising", "hold_falling")


class VerifyError(ValueError):
    pass


def settled_state(level, old_rail, new_rail, vdd):
    """'stores' when the output sits near its new rail, 'keeps' near its old one; anything else
    is undecided and fails."""
    if not math.isfinite(level):
        raise VerifyError(f"settled level {level} is not a number")
    if abs(level - new_rail) <= RAIL_FRACTION * vdd:
        return "stores"
    if abs(level - old_rail) <= RAIL_FRACTION * vdd:
        return "keeps"
    raise VerifyError(f"settled level {level:.4g} V is near neither rail ({old_rail:g} V before, "
                      f"{new_rail:g} V new)")


def settled_sample_ps(offset_ps, data_slew_ps, settle_ps):
    """Sample time of a settled level, after the clock's 50 % crossing: past the later of the clock
    edge and the end of the data ramp."""
    if not settle_ps > 0:
        raise VerifyError(f"reference settle time {settle_ps} ps is not positive")
    return max(0.0, offset_ps + data_slew_ps / 0.8 / 2) + SETTLE_TIMES * settle_ps


def table_offset_ps(timing_type, value_ps):
    """Data 50 % less clock 50 % for a tabulated setup or hold."""
    if timing_type in SETUP_TYPES:
        return -value_ps
    if timing_type in HOLD_TYPES:
        return value_ps
    raise VerifyError(f"cannot place a {timing_type} value")


def closer_offset_ps(timing_type, offset_ps, closer_ps=CLOSER_PS):
    """The same edge moved towards the clock: later data for setup, an earlier change for hold."""
    if timing_type in SETUP_TYPES:
        return offset_ps + closer_ps
    if timing_type in HOLD_TYPES:
        return offset_ps - closer_ps
    raise VerifyError(f"cannot move a {timing_type} edge")


def placed(values, offset_ps):
    measured_ps = (values["t_data_50"] - values["t_clock_50"]) * 1e12
    if abs(measured_ps - offset_ps) > PLACEMENT_PS:
        raise VerifyError(f"data edge measured at {measured_ps:.3f} ps from the clock, asked {offset_ps:.3f} ps")


def reference_window_ps(values, vdd, new_rail):
    if abs(values["v_out_end"] - new_rail) > RAIL_FRACTION * vdd:
        raise VerifyError(f"reference run ends at {values['v_out_end']:.4g} V, not at its new rail")
    settle_ps = (values["t_out_near_new"] - values["t_clock_50"]) * 1e12
    if not settle_ps > 0:
        raise VerifyError(f"reference settle time {settle_ps:.3f} ps is not positive")
    return settle_ps, WINDOW_FACTOR * settle_ps


@dataclass(frozen=True)
class Verdict:
    table_ps: float
    settle_ps: float
    window_ps: float
    stored_v: float         # output at the settled sample, data at the table value
    closer_v: float         # output at the window's end, data CLOSER_PS nearer the clock
    problems: tuple

    @property
    def ok(self):
        return not self.problems

    @property
    def summary(self):
        return "; ".join(self.problems) or (f"stores ({self.stored_v:.3f} V); {CLOSER_PS:g} ps closer misses the "
                                            f"{self.window_ps:.2f} ps window ({self.closer_v:.3f} V)")


@dataclass(frozen=True)
class PassVerdict:
    table_ps: float
    problems: tuple
    at_table: str           # what the output did at the table value
    closer: str             # and 2 ps closer

    @property
    def ok(self):
        return not self.problems

    @property
    def summary(self):
        levels = f"{self.at_table}; {CLOSER_PS:g} ps closer {self.closer}"
        return f"{'; '.join(self.problems)}; measured: {levels}" if self.problems else levels


def judge(timing_type, table_ps, reference, at_table, closer, vdd, old_rail, new_rail):
    """Two-sided: the cell stores at the table value and misses the window 2 ps closer."""
    settle_ps, window_ps = reference_window_ps(reference, vdd, new_rail)
    problems = []
    offset_ps = table_offset_ps(timing_type, table_ps)
    placed(at_table, offset_ps)
    placed(closer, closer_offset_ps(timing_type, offset_ps))

    state = settled_state(at_table["v_out_sample"], old_rail, new_rail, vdd)
    if state != "stores":
        problems.append(f"at the table value {table_ps:.3f} ps the output keeps its old value "
                        f"({at_table['v_out_sample']:.4g} V)")
    if abs(closer["v_out_sample"] - new_rail) <= RAIL_FRACTION * vdd:
        problems.append(f"{CLOSER_PS:g} ps closer ({table_ps - CLOSER_PS:.3f} ps) the output still reaches "
                        f"{closer['v_out_sample']:.4g} V by the window's end ({window_ps:.2f} ps after "
                        f"the clock)")
    return Verdict(table_ps, settle_ps, window_ps, at_table["v_out_sample"], closer["v_out_sample"],
                   tuple(problems))


# LATCHES AND CLOCK GATES
# The same pass tests as the bisection, written again here: a latch holds its new value from the
# sample to the hold-until time, and GCLK is near its high rail at the window's end and above 50 %
# from then until CLK falls, or stays below 10 % of vdd.
HALF = 0.5
PULSE_LEVEL = 0.9
LOW_LEVEL = 0.1


def _number(values, name):
    level = values[name]
    if not math.isfinite(level):
        raise VerifyError(f"{name} is {level}, not a number")
    return level


def latch_holds(values, new_rail, vdd):
    """True when Q is within 10 % of vdd of its new rail at the sample and never back past 50 %."""
    sample = _number(values, "v_out_sample")
    worst = _number(values, "v_out_worst")
    if abs(sample - new_rail) > RAIL_FRACTION * vdd:
        return False
    if new_rail > HALF * vdd:
        return worst > HALF * vdd
    return worst < HALF * vdd


def latch_window_ps(values, cause, vdd, new_rail):
    """Window after the data edge that brings the new value: 1.1 times the time from its 50 %
    crossing until Q is within 10 % of vdd of the new rail."""
    if abs(_number(values, "v_out_end") - new_rail) > RAIL_FRACTION * vdd:
        raise VerifyError(f"reference run ends at {values['v_out_end']:.4g} V, not at its new rail")
    settle_ps = (_number(values, "t_out_near_new") - _number(values, cause)) * 1e12
    if not settle_ps > 0:
        raise VerifyError(f"reference settle time {settle_ps:.3f} ps is not positive")
    return WINDOW_FACTOR * settle_ps


def latch_sample_ps(offset_ps, window_ps):
    """Q is read at the closing edge, or one window after data that arrives later than that allows."""
    return max(0.0, offset_ps + window_ps)


def gate_window_ps(reference, vdd):
    """Window after the CLK 50 % crossing: 1.1 times the reference run's time from there until GCLK
    passes 90 % of vdd. The reference GCLK must pulse fully."""
    peak = _number(reference, "v_out_peak")
    low_after = _number(reference, "v_out_low_after")
    if peak < PULSE_LEVEL * vdd or low_after <= HALF * vdd:
        raise VerifyError(f"GCLK does not pulse in the reference run (peak {peak:.4g} V, then {low_after:.4g} V)")
    settle_ps = (_number(reference, "t_out_90") - _number(reference, "t_clock_50")) * 1e12
    if not settle_ps > 0:
        raise VerifyError(f"reference settle time {settle_ps:.3f} ps is not positive")
    return WINDOW_FACTOR * settle_ps


def gate_state(values, vdd):
    """'pulses' when GCLK is near its high rail at the window's end and stays above 50 %, 'low' when
    it never passes 10 % of vdd, 'late' for a full pulse that misses the window, and 'runt' for anything
    else. Only 'pulses' passes an enabling edge and only 'low' a disabling one."""
    peak = _number(values, "v_out_peak")
    sample = _number(values, "v_out_sample")
    low_after = _number(values, "v_out_low_after")
    if peak < LOW_LEVEL * vdd:
        return "low"
    if low_after <= HALF * vdd:
        return "runt"
    if abs(sample - vdd) <= RAIL_FRACTION * vdd:
        return "pulses"
    if peak >= PULSE_LEVEL * vdd:
        return "late"
    return "runt"


def gate_holds(values, pulses, vdd):
    return gate_state(values, vdd) == ("pulses" if pulses else "low")


def judge_pass_test(timing_type, table_ps, at_table, closer, holds):
    """Two-sided for latches and clock gates: the pass test holds at the table value and fails
    2 ps closer to the clock. holds(values) is latch_holds or gate_holds bound to the table."""
    offset_ps = table_offset_ps(timing_type, table_ps)
    placed(at_table, offset_ps)
    placed(closer, closer_offset_ps(timing_type, offset_ps))
    problems = []
    if not holds(at_table):
        problems.append(f"at the table value {table_ps:.3f} ps the output fails the pass test")
    if holds(closer):
        problems.append(f"{CLOSER_PS:g} ps closer ({table_ps - CLOSER_PS:.3f} ps) the output still passes")
    return tuple(problems)
