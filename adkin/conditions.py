import re
from dataclasses import dataclass, replace

KITS = {"asap7": ("tt", "ff", "ss")}

# SUPPORTED RANGES
VDD_RANGE_V = (0.55, 0.85)
TEMP_RANGE_C = (-40.0, 125.0)
SLEW_RANGE_PS = (5.0, 320.0)        # shipped index_1, also max_transition
LOAD_RANGE_FF = (0.72, 92.16)       # shipped index_2 of the x1 and the x3 cells together

DEFAULT_SLEW_PS = 20.0
STATED_LOAD_FF = 1.44               # the index's second load, used where a table has no load axis

NAME_PATTERN = re.compile(r"^(?P<process>[a-z]+)_(?P<volts>\d+)p(?P<millis>\d+)v_(?P<minus>m?)(?P<temp>\d+)c$")


class ConditionError(ValueError):
    pass


def _within(value, bounds, what, unit):
    low, high = bounds
    if not low <= value <= high:
        raise ConditionError(f"{what} {value:g} {unit} is outside {low:g} to {high:g} {unit}")


@dataclass(frozen=True)
class ConditionSet:
    """Process, supply and temperature: one set of models and one library."""
    process: str
    vdd: float
    temp_c: float
    kit: str = "asap7"

    def __post_init__(self):
        if self.kit not in KITS:
            raise ConditionError(f"unknown kit '{self.kit}' (known: {', '.join(sorted(KITS))})")
        if self.process not in KITS[self.kit]:
            raise ConditionError(f"unknown process '{self.process}' for kit {self.kit} "
                                 f"(known: {', '.join(KITS[self.kit])})")
        _within(self.vdd, VDD_RANGE_V, "supply", "V")
        _within(self.temp_c, TEMP_RANGE_C, "temperature", "C")

    @property
    def name(self):
        millivolts = round(self.vdd * 100)
        temp = round(self.temp_c)
        if abs(self.vdd * 100 - millivolts) > 1e-9 or abs(self.temp_c - temp) > 1e-9:
            raise ConditionError(f"{self.vdd} V, {self.temp_c} C has no condition-set name "
                                 "(names carry 10 mV and 1 C steps)")
        sign = "m" if temp < 0 else ""
        return f"{self.process}_{millivolts // 100}p{millivolts % 100:02d}v_{sign}{abs(temp)}c"

    @classmethod
    def from_name(cls, name, kit="asap7"):
        match = NAME_PATTERN.match(name)
        if not match:
            raise ConditionError(f"'{name}' is not a condition-set name such as tt_0p70v_25c")
        vdd = int(match["volts"]) + int(match["millis"]) / 100
        temp = -float(match["temp"]) if match["minus"] else float(match["temp"])
        result = cls(match["process"], vdd, temp, kit)
        if result.name != name:
            raise ConditionError(f"'{name}' is not written as its own name ({result.name})")
        return result

    def at(self, clock_slew_ps=DEFAULT_SLEW_PS, data_slew_ps=DEFAULT_SLEW_PS, load_ff=STATED_LOAD_FF):
        return Condition(self, clock_slew_ps, data_slew_ps, load_ff)


@dataclass(frozen=True)
class Condition:
    """One point: a condition set with the load and the input slews of one simulation."""
    condition_set: ConditionSet
    clock_slew_ps: float = DEFAULT_SLEW_PS
    data_slew_ps: float = DEFAULT_SLEW_PS
    load_ff: float = STATED_LOAD_FF

    def __post_init__(self):
        _within(self.clock_slew_ps, SLEW_RANGE_PS, "clock slew", "ps")
        _within(self.data_slew_ps, SLEW_RANGE_PS, "data slew", "ps")
        _within(self.load_ff, LOAD_RANGE_FF, "load", "fF")

    def with_point(self, **changes):
        return replace(self, **changes)


def condition_set(name):
    return ConditionSet.from_name(name)


# CORNERS
TT = condition_set("tt_0p70v_25c")
KIT_CORNERS = (TT, condition_set("ff_0p77v_0c"), condition_set("ss_0p63v_100c"))

HELD_OUT = tuple(condition_set(name) for name in (
    "ff_0p77v_0c",
    "ss_0p63v_100c",
    "tt_0p63v_m40c", "tt_0p63v_25c", "tt_0p63v_125c",
    "tt_0p77v_m40c", "tt_0p77v_25c", "tt_0p77v_125c",
))

TRAINING = tuple(ConditionSet(process, vdd, temp)
                 for process in KITS["asap7"]
                 for vdd in (0.60, 0.70, 0.80)
                 for temp in (-40, 25, 125))


def is_held_out(conditions):
    return conditions in HELD_OUT
