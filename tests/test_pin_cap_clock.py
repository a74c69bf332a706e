import re
from pathlib import Path

import pytest

from adkin import kit
from adkin.cell import load_cell
from adkin.char import Setup, pin_cap_job
from adkin.conditions import TT

PS = 1e-12
EDGE_PS = 25.0                  # write pulse edges, and the 20 ps slew over 0.8
CLOCKED_CELLS = ("DFFHQNx1", "DFFHQNx3", "SDFHx2", "DHLx1", "DLLx2", "ICGx1")
MODES = (2, 1, 0)               # measured, held high, held low, in the deck's order


def _deck(cell, init):
    spec = load_cell(cell)
    ports = ["VSS", "VDD", *spec.inputs, *spec.outputs]
    setup = Setup(TT, Path("build/netlists") / f"{spec.name}.sp", kit.model_file(TT), ports)
    job, _ = pin_cap_job(spec, setup)
    return job.render(init, job.points)


def _waves(deck, pin):
    """Corners (ps, V) of the pin's pwl in each mode, with the deck's own lets evaluated."""
    stimulus = deck.split("\n.control\n", 1)[1].split("  * RUN", 1)[0]
    env = {}
    for line in stimulus.splitlines():
        line = line.strip()
        if line.startswith("let ") and "[" not in line:
            name, expression = (part.strip() for part in line[4:].split("=", 1))
            env[name] = eval(expression, {"__builtins__": {}}, env)
    found = re.findall(rf"^\s*alter @v{pin.lower()}\[pwl\] = \[ (.*) \]$", stimulus, re.M)
    assert len(found) == len(MODES), found
    waves = {}
    for mode, text in zip(MODES, found):
        values = [env[token[2:]] if token.startswith("$&") else float(token) for token in text.split()]
        waves[mode] = [(time / PS, volts) for time, volts in zip(values[::2], values[1::2])]
    return waves, {name: round(value / PS, 6) for name, value in env.items() if name.startswith("t")}


def _edges(wave):
    """Start (ps) and direction of every ramp, after checking that each pair of corners is either
    flat or one fast ramp between the rails."""
    edges = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        assert t1 > t0, (t0, t1)
        if v0 == v1:
            continue
        assert {v0, v1} == {0.0, TT.vdd}, (t0, v0, t1, v1)
        assert t1 - t0 <= EDGE_PS * (1 + 1e-9), f"slow ramp from {t0:.3f} ps to {t1:.3f} ps"
        edges.append((round(t0, 6), "rise" if v1 > v0 else "fall"))
    return edges


def _pulses(times):
    return [(times["tp"], "rise"), (times["tq"], "fall"), (times["tr"], "rise"), (times["tf"], "fall")]


# INVERTED CLOCK
def test_dllx2_write_cycle_pulses_the_clock_low():
    assert load_cell("DLLx2").active_edge == "fall"
    waves, times = _waves(_deck("DLLx2", "write"), "CLK")
    write = [(100.0, "fall"), (200.0, "rise")]
    for mode, wave in waves.items():
        assert wave[0] == (0.0, TT.vdd)
        assert wave[-1][0] == pytest.approx(times["tstop"] if mode != 2 else times["tfe"], rel=1e-12, abs=0)
    assert _edges(waves[2]) == write + [(times["ts"], "fall")] + _pulses(times)
    assert _edges(waves[1]) == write
    assert _edges(waves[0]) == write + [(times["ts"], "fall")]

    # the state's level from ts on
    assert [volts for time, volts in waves[1] if time >= times["ts"]] == [TT.vdd]
    assert [volts for time, volts in waves[0] if time >= times["tse"]] == [0.0, 0.0]
    assert 225.0 < times["ts"] and times["tse"] < times["tp"]


def test_dllx2_write_cycle_writes_data_low():
    waves, times = _waves(_deck("DLLx2", "write"), "D")
    assert _edges(waves[2]) == _pulses(times)
    assert _edges(waves[1]) == [(times["ts"], "rise")]
    assert _edges(waves[0]) == []
    assert all(wave[0] == (0.0, 0.0) for wave in waves.values())


def test_dllx2_initial_condition_deck_has_no_write_pulse():
    deck = _deck("DLLx2", "ic")
    waves, times = _waves(deck, "CLK")
    assert _edges(waves[2]) == _pulses(times)
    assert _edges(waves[1]) == [(times["ts"], "rise")]
    assert _edges(waves[0]) == []
    assert "active low" not in deck


# ACTIVE-HIGH CLOCKS, UNCHANGED
def test_dffhqnx1_write_pulse_is_unchanged():
    deck = _deck("DFFHQNx1", "write")
    pulse = "0 0 100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 "
    assert re.findall(r"alter @vclk\[pwl\] = \[ (.*) \]", deck) == [
        pulse + "$&tp 0 $&tpe $&vdd $&tq $&vdd $&tqe 0 $&tr 0 $&tre $&vdd $&tf $&vdd $&tfe 0",
        pulse + "$&ts 0 $&tse $&vdd",
        pulse + "$&tstop 0"]


@pytest.mark.parametrize("cell", [cell for cell in CLOCKED_CELLS if cell != "DLLx2"])
def test_active_high_clock_write_pulse_goes_high(cell):
    spec = load_cell(cell)
    assert spec.active_edge == "rise"
    waves, times = _waves(_deck(cell, "write"), spec.clock_pin)
    write = [(100.0, "rise"), (200.0, "fall")]
    assert all(wave[0] == (0.0, 0.0) for wave in waves.values())
    assert _edges(waves[2]) == write + _pulses(times)
    assert _edges(waves[1]) == write + [(times["ts"], "rise")]
    assert _edges(waves[0]) == write


@pytest.mark.parametrize("init", ["ic", "write"])
@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_no_pin_ramps_slowly(cell, init):
    deck = _deck(cell, init)
    for pin in load_cell(cell).inputs:
        waves, _ = _waves(deck, pin)
        for wave in waves.values():
            _edges(wave)


# CHECKS OF THE CHECKS
@pytest.mark.parametrize("wave, message", [
    ([(0.0, 0.7), (225.0, 0.7), (420.0, 0.0)], "slow ramp from 225.000 ps to 420.000 ps"),
    ([(0.0, 0.0), (100.0, 0.0), (125.03, 0.7)], "slow ramp from 100.000 ps to 125.030 ps"),
])
def test_a_slow_ramp_is_caught(wave, message):
    with pytest.raises(AssertionError, match=message):
        _edges(wave)


def test_a_ramp_of_exactly_one_edge_passes():
    assert _edges([(0.0, 0.7), (100.0, 0.7), (125.0, 0.0)]) == [(100.0, "fall")]
