# Run times and memory at TT

Figures from runs on 2026-12-19 and 2026-12-20 with ngspice 45 on the 8-core
development machine. Each line names the run that made it. No retry was needed
in any of these runs.

## CI

| run | cores | wall |
|---|---|---|
| `.ci/run` on a clean clone of commit 38787ef, empty HOME, `taskset -c 0,1` | 2 | 2 min 24 s |
| `.ci/run` on a clean clone of commit 025bb65, empty HOME, `taskset -c 0,1` | 2 | 2 min 36 s |
| `signoff run signoff/adkin-ci.toml` in that clone (sample, rebuilt view, fault 4) | 2 | 17.8 s |
| `signoff run signoff/adkin.toml` in that clone (TT library, two cells) | 2 | 11.9 s |
| `signoff run signoff/adkin-ci.toml` in that clone | 8 | 17.4 s |
| `signoff run signoff/adkin.toml` in that clone | 8 | 6.3 s |
| `.ci/run` on a clean clone of commit a00aa28 (setup and hold), empty HOME, `taskset -c 0,1` | 2 | 8 min 37 s |
| `.ci/run` on a clean clone of commit 8c85781, empty HOME, `taskset -c 0,1` | 2 | 6 min 39 s |
| `.ci/run` on a clean clone of commit 98663f9, empty HOME, `taskset -c 0,1` | 2 | 7 min 26 s |
| `.ci/run` on a clean clone of commit 48b1552, empty HOME, `taskset -c 0,1` | 2 | 8 min 48 s |
| `.ci/run` on a clean clone of commit 8eec7a8 (Liberty toolkit), empty HOME, `taskset -c 0,1` | 2 | 10 min 33 s |
| `.ci/run` on a clean clone of commit 165863a (gate reports, own index), empty HOME, `taskset -c 0,1` | 2 | 8 min 43 s |
| `.ci/run` on a clean clone of commit 7826814, empty HOME, `taskset -c 0,1` | 2 | 8 min 9 s |
| `.ci/run` on a clean clone of commit 8ec5027 (five-cell TT library), empty HOME, `taskset -c 0,1` | 2 | 8 min 19 s |
| `.ci/run` on a clean clone of commit a2675f4 (eight-cell TT library), empty HOME, `taskset -c 0,1` | 2 | 9 min 26 s |
| `.ci/run` on a clean clone of commit 4a16913 (ten-cell TT library, four-cell CI sample, mapping gate, five faults), empty HOME, `taskset -c 0,1`, with ngspice runs on four other cores | 2 | 15 min 59 s |
| `.ci/run` on a clean clone of commit d4df7e6 (TT constraints made again for issue 16, write-cycle constraint runs), empty HOME, `taskset -c 0,1`, with a signoff run on two other cores | 2 | 11 min 19 s |

The run of 8c85781 ran with no other load on the machine and took 2 min 33 s
for the CI sample, 1 min 7 s for `signoff run signoff/adkin-ci.toml`, 7 s for
`signoff run signoff/adkin.toml`, 53 s for `make gates-sample` and 1 min 51 s
for `make gates-lib`. The run of a00aa28 shared the machine with other
ngspice runs on the remaining cores and took, from the modification times of
its outputs: venv
12 s, pytest 10 s, the CI sample with its constraint tables 2 min 30 s,
`signoff run signoff/adkin-ci.toml` 1 min 31 s (of which the `faults` check
82 s, fault 3's build and command among it), `signoff run signoff/adkin.toml`
8 s, `make gates-sample` 1 min 12 s and `make gates-lib` 2 min 34 s. The
clone was made away from the locked copies that `signoff lock` compares
with, so the `lock` check was not applicable there; `signoff lock` passes in
the working tree.

The CI sample in that `.ci/run` took 8 decks: the 49 points of DFFHQNx1 CLK to
QN in seven decks of one slew row each (14.5 s to 27.3 s per deck, slowest at
320 ps) and one pin capacitance deck of 4 points (7.0 s).

The run of 8eec7a8 added `make roundtrip`, the Liberty round trip of the
shipped SEQ RVT TT, FF and SS files, the INVBUF RVT TT file, the largest shipped
file (22.2 MB of text) and our three libraries on 2 workers. It took 49 s, from the
modification times of its neighbours' outputs, and the largest file alone spent
17.3 s in the parser there. pytest took 16 s for 423 tests.

The run of 165863a no longer runs the gates in full on the TT library. From the
modification times of its outputs: venv and pytest (485 tests) about 45 s, the CI
sample 3 min 20 s, `make roundtrip` 51 s, `signoff run signoff/adkin-ci.toml` 1 min
44 s (96 s of it the three faults), `signoff run signoff/adkin.toml` 11 s,
`make gates-sample` 1 min 29 s, `make gates-check` 1 s and `make gates-rerun` 30 s
for its 4 points and 52 transients. `make gates-lib`, now run only where the library
is made, took 2 min 44 s on 2 cores (`taskset -c 0,1`, with other runs on the
remaining cores) for the 56 rows of `reports/gates/tt_0p70v_25c.csv`.

The five-cell TT library (`make library`, 2026-12-20, 8 cores) took 20 min 43 s,
with the two flops' constraint decks and the INVx1 and BUFx2 delay decks taken from
the cache. SDFHx2 added 49 delay and 32 pin capacitance transients and its 24
`when` constraint tables of 7x7 points, 15,288 transients at 13 per bisection
(every point, no retry), about 0.6 core-seconds each (153 min of CPU time for the
run). `make gates-lib` on it took 2 min 13 s on 8 cores for 224 rows, the
flops' rows from the cache.

The run of 4a16913 printed 847 passed tests in 72 s. Its CI sample now holds
DFFHQNx1, INVx1, BUFx2 and NAND2x1 (39 delay and capacitance decks before the
constraint rounds). `signoff run signoff/adkin-ci.toml` passed with its `faults`
check at 148 s for five faults, and the checks of `signoff run signoff/adkin.toml`
took 161 s together (`logic` 67 s, `arcs` 88 s for 213 items). `make map` gave
0.25 to 0.33 s of Yosys per library.

The run of d4df7e6 printed 921 passed tests in 69 s. `signoff run
signoff/adkin-ci.toml` passed with its `faults` check at 109 s for five faults,
fault 3 among them on the narrower bracket. `make gates-sample` checked 28
points with none failed, `make gates-check` found the 336 rows of the TT gate
report fresh, and `make gates-rerun` agreed at its 4 points.

## Transients

One transient per grid point gives all four tables of the CLK to QN arc
(`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`), so a 7x7 arc
costs 49 transients and a cell at one condition set 53 with its pin
capacitances.

| run | points | wall | per transient | peak resident size |
|---|---|---|---|---|
| one delay deck, DFFHQNx1, the 5 ps row, alone on a core | 7 | 14.7 s | 2.1 s | 13.7 MB |
| one delay deck holding the whole DFFHQNx1 table, beside other runs | 49 | 137 s | 2.8 s | 13.6 MB |
| `make library` (DFFHQNx1 and DFFHQNx3, 16 decks) | 106 | 82 s on 8 cores | | |

The two single-deck runs were made with `/usr/bin/time` on decks rendered by
`adkin.char.delay_jobs`. The peak resident size does not grow from 7 to 49
points, because the decks save only CLK and QN and destroy each plot after its
measurements.

## Signoff figures

| run | figure |
|---|---|
| `signoff run signoff/adkin.toml` | kit median error at tt_0p70v_25c, plain: 3.94 % of 364 entries (bound 25 %) |
| `make signoff-lib` on the TT library made again with each cell's own index (2026-12-20) | kit median error at tt_0p70v_25c, plain: 3.93 % of 392 entries, DFFHQNx3 furthest at 3.94 % (bound 25 %); 28 of 28 `arcs` items passed |
| `taskset -c 0,1 make signoff-lib` on the five-cell TT library (DFFHQNx1, DFFHQNx3, SDFHx2, INVx1, BUFx2; 2026-12-20) | kit median error, plain: 3.79 % of 980 entries, DFFHQNx3 furthest at 3.94 % (bound 25 %); constraints 16.5 % from the kit's (not judged); 94 of 94 `arcs` items and 5 of 5 `logic` items passed; 127 items in 47 s wall on 2 cores with the netlists, 0.37 s an item |
| `taskset -c 0,1 make signoff-lib` on the eight-cell TT library (adding DHLx1, DLLx2 and ICGx1; 2026-12-20) | kit median error, plain: 3.56 % of 2,156 entries (bound 25 %); constraints 18.6 % from the kit's (not judged); 177 of 177 `arcs`, 8 of 8 `logic` and 28 of 28 `liberty` items passed, SIGNOFF PASS; 216 items in 60 s wall on 2 cores with the netlists, 0.28 s an item |
| `signoff run signoff/adkin.toml` in the `.ci/run` clone of 4a16913 (ten-cell TT library, NAND2x1 and NOR2x1 added by `lib merge`) | kit median error, plain: 3.40 % of 2,940 entries, DFFHQNx3 furthest at 3.94 % (bound 25 %); constraints 19 % from the kit's (not judged); 213 of 213 `arcs`, 10 of 10 `logic` and 34 of 42 `liberty` items passed, SIGNOFF OPEN on the eight `present` rows of the corners without a library |
| `taskset -c 6,7 make signoff-lib` on the TT library of d4df7e6 (constraints made again for issue 16, DFFHQNx1 and DHLx1 delay tables with longer windows), with a `.ci/run` on cores 0 and 1 | kit median error, plain: 3.40 % of 2,940 entries (bound 25 %); constraints 18 % from the kit's (not judged); 213 of 213 `arcs`, 10 of 10 `logic` and 34 of 42 `liberty` items passed, SIGNOFF OPEN on the eight `present` rows; 70.5 s wall with the netlists; per cell DFFHQNx1 3.97 %, DHLx1 3.39 %, the other eight as below |
| the per-entry file of the same check (`build/signoff/adkin/models/reference.tt_0p70v_25c.csv`), grouped by cell | median of the plain entries: NAND2x1 2.70 % and NOR2x1 2.35 % (392 each), INVx1 2.64 %, BUFx2 2.79 %, DFFHQNx1 3.92 %, DFFHQNx3 3.94 %, SDFHx2 3.90 %, DHLx1 3.37 %, DLLx2 3.17 %, ICGx1 3.61 %; the 2,940 entries together give signoff's 3.3974 % |
| `signoff run signoff/adkin-ci.toml` in the `.ci/run` clone of 38787ef | kit median error of the sample: 3.92 % |
| both | every `arcs` item passed: 20 on the TT library, 10 on the sample |
| `signoff run signoff/adkin-ci.toml` in the `.ci/run` clone of 38787ef | fault 4 caught by `arcs` CLK to QN fall delay: table 138.6 ps, ngspice 163.9 ps at 10 ps slew and 23.04 fF |
