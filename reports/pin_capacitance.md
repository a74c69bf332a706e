# Pin capacitance of D and CLK at TT

The pin-capacitance deck (`adkin/decks/pin_cap.sp.j2`) drives the measured pin
with a 20 ps ramp while the other inputs sit at one of their levels, integrates
the current of the pin's source over each swing and the hold after it, and
divides the charge by vdd. The library takes the greatest rise and the greatest
fall over the side states. Until now the measured pulse was the first pulse
after the initial state, which is either `.ic` on the storage nodes or a write
cycle from power-up.

The committed TT library has D rise_capacitance 0.5607 fF and fall_capacitance
0.5447 fF on DFFHQNx1, 2.9 % apart. We found that the whole difference comes
from the first pulse and that one unmeasured pulse before the measured one
removes it in both initial-state methods.

## Runs

Every run used ngspice 45 with KLU, the TT model card `7nm_TT.pm` with the
BSIM-CMG OSDI model, vdd 0.70 V, 25 C, a 20 ps slew on the measured pin and
1.44 fF on QN, one thread per run under `taskset` on one core. All runs were
made on 2026-12-20 from the project's root.

| run | deck | output |
|---|---|---|
| before | the characterisation deck of commit 4b0448e, every side state of DFFHQNx1 and DFFHQNx3, `ic` and `write` | `build/pin_cap_figures_before/<cell>/<init>/` |
| after | the mended characterisation deck, same points | `build/pin_cap_figures/<cell>/<init>/` |
| pulses | `tests/cases/pin_cap/dffhqnx1_d_pulses.sp`, three D pulses from `.ic` with CLK low and high, holds of 50 ps to 4 ns | printed `figure` lines |
| hold | the mended deck with `let hold` set to 300, 500 and 1000 ps, DFFHQNx1, `ic` and `write` | scratch folder, not kept |

The before and after runs are made again by the lines under "Regenerating"
below. The pulses deck is run as its header says.

## Cause

The master's input stage is a clocked inverter. D drives NM2 and NM14, whose
drains are the stack nodes `n_m3_s` (NM2 to NM3) and `n_m15_s` (NM14 to NM15).
With CLK low, NM3 passes a high and NM15 passes a low onto these nodes, both in
subthreshold, so the nodes keep moving for nanoseconds after each D edge and
keep drawing charge from D through the gate-to-drain capacitance of NM2 and
NM14. With CLK high both pass devices are off and `n_m3_s` floats.

The charge of a swing therefore depends on where the stack nodes start. From
`.ic` they start at their DC levels, and after the write cycle they start from
a long low hold. No later pulse sees either state. In the repeating state the
charge drawn on the rise is given back on the fall, so rise and fall agree.
The table gives `n_m3_s` just before the D rise in the pulses run (150 ps
hold).

| CLK | `n_m3_s` before first rise | before second rise | first rise | second rise | second fall |
|---|---|---|---|---|---|
| low | 0.663 V (DC) | 0.498 V | 0.5608 fF | 0.5446 fF | 0.5449 fF |
| high | 0.681 V | -0.103 V | 0.5129 fF | 0.4382 fF | 0.4381 fF |

The third pulse gives the second pulse's figures to within 0.0001 fF, so one
unmeasured pulse is enough. The fall of the first pulse already starts from the
repeating state, which is why our fall figures were right and only our rise
figures were high. The write cycle leaves `n_m3_s` at 0.527 V (CLK low), which
is why that method gave a smaller error (0.5475 fF) than `.ic`. CLK is not
affected, because it drives only the first clock inverter, whose output is
always driven.

## Mend

The deck now makes one unmeasured pulse of the measured pin, with the same
ramps and holds as the measured pulse, before the measured rise and fall. It is
the same in both initial-state methods. The hold after every edge is one named
value, `let hold = 150e-12`, so the measured swing and the pulse before it see
the same timing. Nothing else in the method changed.

## Figures

DFFHQNx1, rise / fall capacitance in fF.

| pin | side state | before, `ic` | before, `write` | after, `ic` | after, `write` |
|---|---|---|---|---|---|
| D | CLK low | 0.5607 / 0.5447 | 0.5475 / 0.5447 | 0.5446 / 0.5447 | 0.5446 / 0.5447 |
| D | CLK high | 0.5144 / 0.4378 | 0.4999 / 0.4378 | 0.4380 / 0.4380 | 0.4380 / 0.4380 |
| CLK | D low | 0.4697 / 0.4697 | 0.4697 / 0.4697 | 0.4697 / 0.4697 | 0.4697 / 0.4697 |
| CLK | D high | 0.4697 / 0.4697 | 0.4697 / 0.4697 | 0.4697 / 0.4697 | 0.4697 / 0.4697 |

DFFHQNx3 behaves the same. Before the mend D gave 0.5610 / 0.5449 (`ic`) and
0.5477 / 0.5449 (`write`) with CLK low, and after it 0.5448 / 0.5449 in both
methods. With CLK high it gives 0.4380 / 0.4380 after the mend, and CLK gives
0.4697 in every state.

After the mend the two initial-state methods agree to 0.00001 fF, and D's rise
and fall differ by 0.02 % with CLK low and by less than 0.01 % with CLK high.

## Hold time

The stack nodes never finish settling within a hold we can afford, so the
figure depends on the hold. The repeating-state rise / fall of D in the pulses
run, in fF:

| hold | CLK low | CLK high |
|---|---|---|
| 50 ps | 0.5391 / 0.5392 | 0.4372 / 0.4372 |
| 150 ps | 0.5446 / 0.5449 | 0.4382 / 0.4381 |
| 300 ps | 0.5478 / 0.5482 | 0.4391 / 0.4391 |
| 500 ps | 0.5500 / 0.5505 | 0.4400 / 0.4400 |
| 1 ns | 0.5530 / 0.5536 | 0.4415 / 0.4415 |
| 2 ns | 0.5560 / 0.5566 | 0.4434 / 0.4433 |
| 4 ns | 0.5591 / 0.5595 | 0.4456 / 0.4455 |

With CLK low the figure grows by about 0.003 fF (0.5 %) for each doubling of
the hold, with no sign of levelling off, and `n_m3_s` is still 0.08 V below
its DC level after 4 ns. The characterisation deck itself at a 500 ps hold gave
0.5501 / 0.5502 fF (`ic`, CLK low), in line with the pulses run.

We kept 150 ps. A longer hold only adds charge that arrives hundreds of
picoseconds after the edge, when the driving gate has long finished its
transition, and there is no hold at which the figure stops moving. The choice
is worth 1 % between 150 and 500 ps.

## Comparison with the review

The reviewer's charge run (one unmeasured pulse, 20 ps ramps, 500 ps
integration) gave D 0.5519 / 0.5506 fF with CLK low and 0.440 / 0.441 fF with
CLK high. Our repeating state at a 500 ps hold gives 0.5500 / 0.5505 and
0.4400 / 0.4400, so the fall with CLK low and both figures with CLK high agree
within 0.25 %. Their rise with CLK low is 0.35 % above ours, which fits a longer low
hold before their measured rise. Their first D edge after a write cycle with
CLK high (0.500 fF) matches our before-mend `write` figure of 0.4999 fF. At our
150 ps hold the mended figures are 1.1 to 1.3 % (CLK low) and 0.5 to 0.7 %
(CLK high) below theirs, which is the hold, not the method.

## Expected library figures

When the TT library is made again with the mended deck, we expect these values
(`ic`, the first method tried) in fF:

| cell | pin | capacitance | rise_capacitance | fall_capacitance |
|---|---|---|---|---|
| DFFHQNx1 | D | 0.544691 | 0.544569 | 0.544691 |
| DFFHQNx1 | CLK | 0.469741 | 0.469741 | 0.469740 |
| DFFHQNx3 | D | 0.544904 | 0.544777 | 0.544904 |
| DFFHQNx3 | CLK | 0.469731 | 0.469724 | 0.469731 |

D drops from 0.5607 to 0.5447 fF on DFFHQNx1. The committed TT library and the
CI sample were then made again with the mended deck (`make library` and
`make sample-commit`, 2026-12-20), and they carry exactly these figures.

## Tests

`tests/test_char.py` checks that the rendered deck pulses the measured pin once
before the measured window, with the same hold after every edge, for D and CLK
in both methods. It also runs the D point with CLK low in both methods and
requires rise and fall within 0.5 % of each other (1.2 to 1.9 s a run on one
core). The deck before the mend fails that check by 2.9 % (`ic`) and 0.51 %
(`write`).

## Regenerating

From the project's root, with `make netlists` done:

```python
build/venv/bin/python - <<'EOF'
from pathlib import Path
from adkin import kit
from adkin.cell import load_cell
from adkin.char import Setup, pin_cap_job
from adkin.conditions import TT
from adkin.measure import PIN_CAP_NAMES, pin_capacitance
from adkin.sim.ngspice import run_deck

run_root = Path("build/pin_cap_figures")
for cell in ("DFFHQNx1", "DFFHQNx3"):
    spec = load_cell(cell)
    netlist = Path(f"build/netlists/{spec.name}.sp").resolve()
    setup = Setup(TT, netlist, kit.model_file(TT), kit.subckt_ports(netlist.read_text(), spec.name))
    job, states = pin_cap_job(spec, setup)
    for init in ("ic", "write"):
        result = run_deck(job.render(init, job.points), run_root / cell / init, job.points,
                          list(PIN_CAP_NAMES), osdi=[kit.osdi_file()])
        for state in states:
            point = result.points[state["index"]]
            if not point.ok:
                raise SystemExit(point.error)
            rise_ff, fall_ff = pin_capacitance(point.values, TT.vdd)
            print(cell, init, state["modes"], f"rise {rise_ff:.4f} fall {fall_ff:.4f} fF")
EOF
```

The run folders must not exist yet. For the before figures, the deck of
4b0448e is written to `build/pin_cap_before_deck/pin_cap.sp.j2` with `git show`,
the three lines below go at the top of the script, and `run_root` becomes
`build/pin_cap_figures_before`.

```python
import jinja2
from adkin import decks
decks._environment.loader = jinja2.FileSystemLoader("build/pin_cap_before_deck")
```
