# Held-out TT conditions at 0.63 V

The ten cells are characterised directly at the held-out TT conditions
tt_0p63v_m40c, tt_0p63v_25c and tt_0p63v_125c (`7nm_TT.pm`, 0.63 V, at −40, 25
and 125 C) with the decks, bracket, pass tests, per-cell index and probe windows
of the kit corners. The kit ships no library there, so each library carries the
header of the shipped TT SEQ file with its supply and temperature re-stated
(`PVT_0P63V_125C` and so on), and signoff's `reference` check compares none of
its figures. Every figure below comes from runs of 2026-12-21 with ngspice 45 on
the 8-core development machine. The runs shared the machine with each other and
with `.ci/run`, so their seconds per transient are higher than on an idle
machine.

All three are committed. At tt_0p63v_m40c signoff's benches cannot judge the
six storage cells (see Signoff per condition below). ICGx1's constraint tables
were made again at all three conditions with the windowed pass test (review
row G-1), and its constraint figures below are of those runs and of the gate
reports made with them.

## tt_0p63v_125c

| run | what | wall | core time |
|---|---|---|---|
| constraint batch (7 workers) | 2,352 constraint points, 30,628 transients | 1 h 36 min 57 s | 38,941 s |
| probe, delay, slew and capacitance batch (5 workers) | 15 probes, 918 transients in all | 18 min 19 s | 5,134 s |
| `make library-tt_0p63v_125c WORKERS=5` | the library from the batches' cache | 1 min 37 s | |
| `python -m adkin char --cells ICGx1 --update` (5 workers, shared) | ICGx1's 392 constraint points again, 5,144 transients, 48 points moved out once, one deck of 3 points retried | 10 min 36 s | |
| `make gates-lib-tt_0p63v_125c WORKERS=5` | 144 verification rows and 192 unseen points | 17 min 49 s | 4,586 s |
| `taskset -c 0,1 make signoff-lib` (TT, FF, SS and tt_0p63v_125c) | 1,038 items, 257 of them at tt_0p63v_125c | 10 min 16 s | |

Seconds per transient: constraint reference 1.33, bracket end 1.27, step 1.33,
`delay_slew` 8.05, `comb_delay` 4.63, `pin_cap` 2.28 and window probe 20.2.

**Retries.** Eight constraint decks needed their second start (the write cycle
at a 1 ps step): 18 points of SDFHx2, 3 of DLLx2 and 1 of DHLx1. No delay, slew,
probe or capacitance deck needed a retry, and no point failed.

**Windows.** Each cell's window is 1.26 to 1.30 times its TT window. The table
gives all three conditions.

| cell | probe point | TT (ps) | tt_0p63v_m40c (ps) | tt_0p63v_25c (ps) | tt_0p63v_125c (ps) | −40 C / TT | 25 C / TT | 125 C / TT |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| DFFHQNx1 | 320 ps, 46.08 fF | 1,508.6 | 1,624.8 | 1,775.8 | 1,951.5 | 1.08 | 1.18 | 1.29 |
| DFFHQNx3 | 320 ps, 92.16 fF | 1,152.2 | 1,261.2 | 1,361.1 | 1,473.5 | 1.09 | 1.18 | 1.28 |
| SDFHx2 | 320 ps, 92.16 fF | 1,549.7 | 1,670.6 | 1,822.8 | 1,998.6 | 1.08 | 1.18 | 1.29 |
| DHLx1 | 320 ps, 46.08 fF | 1,475.7 | 1,585.8 | 1,734.8 | 1,910.3 | 1.07 | 1.18 | 1.29 |
| DLLx2 | 320 ps, 92.16 fF | 1,480.1 | 1,595.8 | 1,735.4 | 1,897.6 | 1.08 | 1.17 | 1.28 |
| ICGx1 | 320 ps, 46.08 fF | 1,381.4 | 1,474.8 | 1,620.7 | 1,801.6 | 1.07 | 1.17 | 1.30 |
| INVx1 | 320 ps, 46.08 fF | 1,520.0 | 1,605.9 | 1,750.7 | 1,916.0 | 1.06 | 1.15 | 1.26 |
| BUFx2 | 320 ps, 92.16 fF | 1,452.0 | 1,553.2 | 1,700.6 | 1,875.6 | 1.07 | 1.17 | 1.29 |
| NAND2x1 | 320 ps, 46.08 fF | 1,542.7 | 1,627.4 | 1,775.1 | 1,945.7 | 1.05 | 1.15 | 1.26 |
| NOR2x1 | 320 ps, 46.08 fF | 1,488.7 | 1,597.5 | 1,734.2 | 1,889.5 | 1.07 | 1.16 | 1.27 |

At the largest slew and load every cell settles faster the colder it is at
0.63 V, so the cold library has the shortest windows of the three.

**Gates.** All 336 rows pass (`reports/gates/tt_0p63v_125c.csv`, its ICGx1
rows from `make gates-lib-tt_0p63v_125c WORKERS=3` of 2026-12-21). The worst
unseen point is ICGx1 ENA `setup_rising` `rise_constraint` when !SE at 240/240
ps, 2.043 ps against a 6.289 ps bound. Nearest its bound is SDFHx2 SI
`setup_rising` `fall_constraint` when (D * SE) at 7.5/240 ps, 1.483 of 2.000 ps.
The median unseen error is 0.39 ps and the widest last bracket 0.731 ps.

**Signoff.** At this corner `arcs` passed 213 of 213 items, `logic` 10 of 10
and `liberty` 34 of 34. `reference` notes that the kit ships none of its cells
at tt, 0.63 V, 125 C. The whole run of four corners took 10 min 16 s on 2 cores
while eight other ngspice runs shared the machine (the three corners before took
5 min 9 s under a lighter load).

**Mapping.** `flop_to_port.v` maps to BUFx2 1, DFFHQNx1 2, INVx1 1 and NAND2x1 1
(0.39 s of Yosys).

## tt_0p63v_25c

| run | what | wall | core time |
|---|---|---|---|
| constraint batch, four passes (1, 3, 6 then 8 workers) | 2,352 constraint points, 30,628 transients | 2 h 32 min in all, the last pass 31 min 56 s | 36,670 s in finished decks |
| probe, delay, slew and capacitance batch (8 workers) | 15 probes, 918 transients in all | 11 min 28 s | 4,960 s |
| `make library-tt_0p63v_25c WORKERS=8` | the library from the batches' cache | 2 min 9 s | |
| `python -m adkin char --cells ICGx1 --update` (5 workers, shared) | ICGx1's 392 constraint points again, 5,143 transients, 47 points moved out once, one deck of 3 points retried | 10 min 9 s | |
| `make gates-lib-tt_0p63v_25c WORKERS=8` | 144 verification rows and 192 unseen points | 8 min 37 s | 3,909 s |

Each pass but the last was stopped and started again with more workers as cores
came free, and took its finished decks from the cache. The core time is the sum
of the finished decks' ngspice time, so decks lost at a stop are not in it.
Seconds per transient: constraint reference 1.52, bracket end 1.37, step 1.13,
`delay_slew` 7.56, `comb_delay` 4.55, `pin_cap` 2.40 and window probe 19.6.

**Retries.** Constraint decks: 4 points of SDFHx2, 3 of DFFHQNx3 and 3 of DHLx1
took the second start. Delay decks: 7 points of BUFx2 and one ICGx1
pin-capacitance state needed a retry, and no point failed. Three of the BUFx2
points needed the third start (the write cycle at `abstol=1e-10`): the window
probe (320 ps, 92.16 fF) and two points of one `comb_delay` row. From `.ic` and
from the write cycle these stop with "timestep too small" at `xdut.n_m0_g`.
Without the third start BUFx2 would have had no window, and so no tables, at
this condition.

**Gates.** All 336 rows pass (`reports/gates/tt_0p63v_25c.csv`, its ICGx1
rows from `make gates-lib-tt_0p63v_25c WORKERS=3` of 2026-12-21). The worst
unseen point is ICGx1 ENA `hold_rising` `rise_constraint` when !SE at 240/240
ps, 2.691 ps against a 6.702 ps bound. Nearest its bound is SDFHx2 SE
`setup_rising` `rise_constraint` when (D * !SI) at 7.5/240 ps, 1.666 of 2.000
ps. The median unseen error is 0.42 ps and the widest last bracket 0.745 ps.

**Mapping.** `flop_to_port.v` maps to BUFx2 1, DFFHQNx1 2, INVx1 1 and NAND2x1 1
(0.32 s of Yosys).

## tt_0p63v_m40c

| run | what | wall | core time |
|---|---|---|---|
| `make library-tt_0p63v_m40c WORKERS=7`, probes, delay, slew and capacitance | 15 probes, 918 transients in all | 21 min 7 s | 7,771 s |
| the same run, constraints | 2,352 constraint points, 30,628 transients | 1 h 28 min 46 s | 36,918 s |
| `python -m adkin char --cells ICGx1 --update` (3 workers, shared) | ICGx1's 392 constraint points again, 5,142 transients, 46 points moved out once, four decks of 3 points retried | 15 min 20 s | |
| `taskset -c 2-7 make gates-lib-tt_0p63v_m40c WORKERS=6` | 144 verification rows and 192 unseen points | 13 min 41 s | 4,014 s |

The whole library run took 1 h 49 min 53 s from probes to the written library,
on an otherwise idle machine. Core times are the sums of the decks' wall times
in the run's progress lines. Seconds per transient: constraint reference 1.53,
bracket end 1.35, step 1.14, `delay_slew` 13.65, `comb_delay` 6.28, `pin_cap`
5.75 and window probe 21.9. The delay figures hold the failed first start of
each retried point. Every constraint point took ten steps, the greatest span
was 955.66 ps, the widest last bracket 0.933 ps (DFFHQNx3 D `setup_rising`
`rise_constraint` at 5/320 ps), and ICGx1 needed 52 doublings (46 in its
remake). No point failed.

**Retries.** The `.ic` start fails at this condition in gmin and source
stepping, so these points took their values from the write cycle:

| cell | delay and slew points retried | of | capacitance states retried | of |
|---|---:|---:|---:|---:|
| DFFHQNx1 | 49 (CLK to QN) and the probe | 49 | 4 | 4 |
| DFFHQNx3 | 49 (CLK to QN) and the probe | 49 | 4 | 4 |
| SDFHx2 | 49 (CLK to QN) and the probe | 49 | 32 | 32 |
| DHLx1 | 98 (CLK to Q and D to Q) and both probes | 98 | 0 | 4 |
| DLLx2 | 49 (CLK to Q) and one probe | 98 | 4 | 4 |
| ICGx1 | 98 (the arc with ENA moved, and its probe) | 196 | 12 | 12 |
| BUFx2 | 49 and the probe | 49 | 1 | 1 |
| NAND2x1 | 0 | 98 | 4 | 4 |
| INVx1, NOR2x1 | 0 | 49, 98 | 0 | 1, 4 |

Of BUFx2's points, 40 of the 49 and the probe also failed from the write cycle
("timestep too small" at `xdut.n_m0_g`) and took the third start, the write
cycle at `abstol=1e-10`. The ICGx1 probe with ENA moved took the third start
too: it stopped at `xdut.n_m9_g` at 9.39 ns from `.ic` and at 17.18 ns from the
write cycle, the same times as in the probe-only run before, and its three tries
took 127.2 s. Constraint decks start from the write cycle and retried 18 points
of ICGx1 (12 in its remake) and 16 of SDFHx2 with the 1 ps step limit.

**Gates.** All 336 rows pass (`reports/gates/tt_0p63v_m40c.csv`, its ICGx1
rows from `make gates-lib-tt_0p63v_m40c WORKERS=3` of 2026-12-21). The worst
unseen point is ICGx1 ENA `hold_rising` `rise_constraint` when !SE at 240/240
ps, 2.529 ps against a 7.353 ps bound. Nearest its bound is DLLx2 D
`setup_rising` `fall_constraint` at 7.5/240 ps, 1.276 of 2.000 ps. The median
unseen error is 0.47 ps and the widest last bracket 0.750 ps.

**Mapping.** `flop_to_port.v` maps to BUFx2 1, DFFHQNx1 2, INVx1 1 and NAND2x1 1
(0.68 s of Yosys).

## Signoff per condition

Each condition was signed off alone beside TT with a configuration in `build/`
that includes the locked limits and adds that corner's `lib` only
(`taskset -c 0,1 signoff run`, 2026-12-21, with the gate run of tt_0p63v_m40c on
six other cores for the first two). The TT library alone took 118 s for 258
items. A condition's seconds are the whole run less that.

| condition | items at the condition | passed | seconds on 2 cores |
|---|---:|---:|---:|
| tt_0p63v_m40c | 104 | 96 (arcs 54 of 60, logic 8 of 10, liberty 34 of 34) | 482 |
| tt_0p63v_25c | 257 | 257 | 76 |
| tt_0p63v_125c | 257 | 257 | 82 |

At tt_0p63v_m40c signoff's benches find no operating point for DFFHQNx1,
DFFHQNx3, SDFHx2, DHLx1, DLLx2 and ICGx1. ngspice reports a singular matrix and
"Transient op failed, timestep too small" in 9 of the 17 transients of
DFFHQNx1's first `arcs` deck, and in 13 of 17 on signoff's own retry at abstol
1e-8. `arcs` then has one `run` item in error for each of the six cells instead
of its table items, and `logic` errors on SDFHx2 and ICGx1. Those eight items
stand on `signoff/pending` as `tool:` rows, and the failed benches with their
retries make this corner cost about six times the others. `arcs` judged the
four combinational cells there, 54 items, all passed. `make delay-rerun`
stands in for the storage cells' delay tables: it simulated one point of each
cell's first delay arc again (320 ps and the least load, 24 tables), and every
table agreed with the library to the printed digit (26 s on 6 workers). The
gate report above stands in for their function. Neither is independent of our
decks.
