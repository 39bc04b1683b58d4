# CI times

The machine has 8 cores. All runs below were made on 2026-12-20 from fresh clones of commit 606a063, with an empty HOME.

## Whole CI run

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (which runs `make -j8 test`) | 8 | 2 min 45 s |
| `taskset -c 0,1 .ci/run` (`make -j2 test`) | 2 | 3 min 55 s |

Both runs ended with `39 passed, 0 failed` and `SIGNOFF OPEN`.

## Stages

Each stage was run alone with `make TARGET` (one job) from an empty `build/`, in the 8-core clone, in data-flow order.

| Stage | Command | Wall time |
|---|---|---|
| template | `make template` | 0.4 s |
| schematics | `make schematics` | 0.2 s |
| layout | `make layout` | 0.7 s |
| LEF | `make lef` | 0.5 s |
| extraction | `make extract` | 2.8 s |
| pre-layout sizing bench | `make sizing` | 152 s |
| own tests | `tclsh tests/all.tcl` | 12 s |
| sign-off | `signoff run signoff/unstak.toml` | 16 s |

The sizing bench is one ngspice session of 48 transients (three slews, eight inputs, each also at half the time step), so it runs on one core whatever the core count, and it sets the length of the 8-core run.

## Sign-off scaled to eleven cells

The sign-off printed these times per check for the one drawn cell, on 8 cores and on 2:

| Check | 8 cores | 2 cores |
|---|---|---|
| drc | 13 s | 27 s |
| abutment | 14 s | 40 s |
| lvs | 2 s | 2 s |
| pex | 2 s | 2 s |
| lef, original | 1 s each | 1 s each |

The scaling below is an estimate, not a run. We take drc, lvs, pex, lef and original to grow with the number of cells (19 s of core time per cell, 3.5 minutes for eleven), and abutment to grow with the number of side-by-side junctions. There were 15 junctions for one cell, and the check stops at 500, so abutment is taken as at most 33 times 14 s, about 8 minutes if it were serial. Together that is under 12 minutes of sign-off for eleven drawn cells before logic, arcs and the spec benches, which get their own measurements when they exist.

## Charge-accumulation design benches

The runs below were made on 2026-12-20 from fresh clones of commit 4e4ee80, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 9 min 38 s |
| `taskset -c 0,1 .ci/run` (`make -j2 test`) | 2 | 15 min 34 s |

Both ended with `199 passed, 0 failed` (one listed miss) and `SIGNOFF OPEN`, and left the clone as committed.

The new stages were then run alone in the 8-core clone with `taskset -c 2-7` (six cores), from an empty build folder for each, while the 2-core run used cores 0 and 1.

| Stage | Command | Wall time |
|---|---|---|
| comb probe, layout and extraction | `make comb` | 3.0 s |
| f_min bench | `make ca-fmin` | 19.0 s |
| window bench, both corners | `make ca-window` | 128 s |
| spread budget, Monte Carlo and sweep | `make ca-budget` | 497 s |
| own tests | `tclsh tests/all.tcl` | 26 s |

The budget's Monte Carlo is one ngspice session of 100 samples on one core, and it sets the length of the whole run: it took 388 s inside the 8-core CI run, and the budget stage 394 s in all. In the 2-core run the budget stage took 608 s. No stage was cut to fit.

## Characterisation of UNSTAK_NAND8_STK_X1

The runs below were made on 2026-12-20 from fresh clones of commit 7ed2cb0, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 13 min 11 s |
| `taskset -c 0,1 .ci/run` (`make -j2 test`) | 2 | 25 min 40 s |

Both ended with `307 passed, 0 failed` (one listed miss) and `SIGNOFF OPEN`, and left the clone as committed.

The stage was then run alone in each clone, from empty `build/char`, `build/lib` and `build/verilog` folders, with the rest of the build in place.

| Run | Cores | Wall time | Core time (user and system) |
|---|---|---|---|
| `make -j8 lib verilog` | 8 | 266 s | 1380 s |
| `taskset -c 0,1 make -j2 lib verilog` | 2 | 671 s | 1324 s |

The stage holds, for each corner, one max_capacitance search of about 90 s on one core, which every pin of that corner waits for, one leakage session of 256 operating points in about 10 s, and eight pin sessions of 52 transients each (49 grid points and three at half the step) of 60 to 80 s each.

### Scaled to eleven cells

This is an estimate, not a run. One 8-input cell costs 23 core-minutes at both corners. Taking every cell at that cost, eleven cells need about 250 core-minutes, or 32 minutes on 8 cores and 125 minutes on 2, before the clocked cells' setup, hold and pulse-width bisections. That is about three times the plan's 45 to 90 core-minutes, so the 2-core run would pass 60 minutes well before the library is complete. No point was cut for this issue, because CI with one characterised cell stays inside the budget on both core counts. The cut comes with the next characterised cells, in grid points stated in the Liberty header: five slews and four loads instead of seven by up to seven would take about 40% of the runs.

## Routed comparator bank

The runs below were made on 2026-12-20 from a fresh clone of commit cdefb6e, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 14 min 11 s |

It ended with `336 passed, 0 failed` (one listed miss) and `SIGNOFF OPEN`, and left the clone as committed. Inside it, the flow took 2 min 13 s while the benches ran beside it.

The stage was then run alone in the same clone, each time from an empty `build/block/bank`, with the flow's default of four threads.

| Run | Cores | Wall time | Core time (user and system) |
|---|---|---|---|
| `make block` | 8 | 153 s | 312 s |
| `taskset -c 0,1 make block` | 2 | 189 s | 285 s |

The stage is one flow run of the two comparators through detailed route, fill and the final GDS, followed by OpenSTA at both corners in a few seconds. A later topology adds one comparator of about 60 instances to the same run, so the stage grows slowly with the cells. The `routed` check of the sign-off took 30 s in the CI run.

## Footed domino cell

The run below was made on 2026-12-20 from a fresh clone of commit 6ff2284, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 14 min 23 s |

It ended with `467 passed, 0 failed` (one listed miss). The sign-off ended in FAIL only because the pending row for the cell's `routed` item named the cell instead of the item `uses/UNSTAK_OR8_DFT_X1`. With the row renamed, `signoff run` in the same clone ended with `SIGNOFF OPEN` and the clone was left as committed.

The new stages, as printed inside that run:

| Stage | Wall time |
|---|---|
| layout, LEF and extraction of the cell | under 5 s |
| domino sizing bench (`make sizing-dft`, two ngspice sessions at a time) | 124 s |
| `fmin_or8_dft_x1` in the `spec` check (both corners) | within the check's 24 s |
| the two layout faults in the `faults` check | 6 s |

Run alone afterwards in the same clone, the new test files took 21.3 s (`tests/dft_fmin.test`), 5.4 s (`tests/dft_sizing.test`) and 19.4 s (`tests/dft_second.test`), most of it in their ngspice runs.

The sizing bench runs beside the stack cell's sizing bench (about 150 s on one core), so it does not lengthen the 8-core run. Its longest sessions are the delays at half the time step, 32 s at tt and 36 s at ss. With drc, abutment, lvs, pex, lef and original on a second drawn cell, the drawn checks took 12 to 21 s each, against 13 to 14 s for one cell.

## Clocked characterisation of UNSTAK_OR8_DFT_X1 and its comparator

The run below was made on 2026-12-20 from a fresh clone of commit 32c5a9b, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 18 min 15 s |

It ended with `514 passed, 0 failed` (one listed miss, ca-design-2.2) and `SIGNOFF OPEN`, and left the clone as committed. Inside it, the flow of the bank took 2 min 19 s, and the sign-off's `arcs`, `logic` and `routed` checks took 34 s, 39 s and 39 s.

The characterisation stage was run alone in the work tree before commit 4ac3886, with the rest of the build in place, after a change to the characteriser that makes every pin of both cells run again.

| Run | Cores | Wall time | Core time (user and system) |
|---|---|---|---|
| `make -j8 lib verilog` | 8 | 359 s | 2762 s |

Against 1380 s of core time for the stack alone, the domino adds about 23 core-minutes: a max_capacitance search, a leakage session of 512 states (256 of them 40 ns transients), nine arc sessions (CLK and eight data pins), one pulse-width session and eight constraint sessions, each a bisection of four constraints at two slews.

Run alone afterwards in the work tree, `tests/constraints.test` took 8.2 s and `tests/block.test` 0.9 s, with its two OpenSTA runs of the planted netlists.

The 2-core run was not measured in this issue. Scaled from the last 2-core run (25 min 40 s with 23 core-minutes of characterisation) by the added 23 core-minutes over two cores, it would take about 37 minutes, which is an estimate and not a run.

## Characteriser repairs

The run below was made on 2026-12-20 from a fresh clone of commit ae89d81, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 18 min 59 s |

It ended with `537 passed, 0 failed` (one listed miss, ca-design-2.2) and `SIGNOFF OPEN`, and left the clone as committed.

The characterisation stage, with the two new comparisons, was run alone in the work tree before commit 60a63d5, after a change to the characteriser that makes every pin of both cells run again.

| Run | Cores | Wall time | Core time (user and system) |
|---|---|---|---|
| `make -j8 lib verilog lib-report kit-path kit-cells` | 8 | 517 s | 3970 s |

Against 2762 s before, the grid cases are half as long again, because each repeats its first input edge for the energy, and the kit path and kit cell runs add their sessions. The kit path of each cell takes about 40 s per corner on one core (44 s and 38 s at typ_1p20V_25C), and the kit cells run four sessions of 52 transients each beside the cells' pins.

The 2-core run was not measured in this issue. Scaled from the last estimate of 37 minutes by the added 20 core-minutes over two cores, it would take about 47 minutes, which is an estimate and not a run.

## Comb-scale bench of the accumulation cell

The runs below were made on 2026-12-20 from fresh clones, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` of commit ecfbad1 (`make -j8 test`, two designs in `ca-scale`) | 8 | 24 min 31 s |
| `.ci/run` of commit e09e007 (four designs) | 8 | 26 min 11 s |
| `.ci/run` of commit 8b12b87 (four designs) | 8 | 23 min 54 s |

Each ended with `556 passed, 0 failed` (two listed misses, ca-design-2.2 and ca-scale-5.1) and `SIGNOFF OPEN`, and left the clone as committed. Scratch ngspice probes of the accumulation candidates ran beside the first two, so they are slower than the machine alone. The third had one Monte Carlo probe beside it for its first 12 minutes.

`ca-scale` runs one ngspice session per design and corner, each a bisection of both edges of k through every deciding vector. One session of the schematic at typ_1p20V_25C took 198 s on one core when run alone in the work tree before commit 3f3f32e. With four designs the stage adds about 30 core-minutes, which would bring the 2-core estimate to about 62 minutes, over the specification's 60. The build therefore now runs only the schematic and the chosen design, about 15 core-minutes, and the set-aside designs run on request. Scaled from the estimate of 47 minutes by 15 core-minutes over two cores, the 2-core run would take about 55 minutes, which is an estimate and not a run.

## Accumulation cell with a replica and a clocked latch

The run below was made on 2026-12-21 from a fresh clone of commit 8ca06ec, with an empty HOME, on the same 8-core machine.

| Run | Cores | Wall time |
|---|---|---|
| `.ci/run` (`make -j8 test`) | 8 | 29 min 30 s |

It ended with `589 passed, 0 failed` (one listed miss, ca-design-2.2) and `SIGNOFF OPEN`, exit 0, and left the clone as committed. The run of commit 7008c58 before it failed in `ca-budget`, because the budget's Monte Carlo jobs shared one netlist copy and read it while a neighbour wrote it. Commit 8ca06ec gives each job its own copy.

The accumulation stages were run in the work tree before commit 291f24e with `make ca-budget`, which also ran both corners of the window bench one after the other.

| Stage | Wall time | Core time |
|---|---|---|
| window bench, both corners | about 13 min | about 13 core-minutes |
| spread budget, Monte Carlo and sweep (`char/ca_budget.tcl`, eight jobs at a time) | 651 s | about 3300 s, the sum of its jobs |
| f_min bench, both corners at two comb scales (`tclsh char/ca_fmin.tcl`, alone) | 152 s | 118 s |

The window bench now holds CLK high for half a period at f_min, which is 228 us at tt, in each of its 17 runs, and its typ_1p20V_25C corner takes most of its time on one core. The budget waits for the window results and starts once both corners are done, so the f_min bench, the window bench and the budget run one after another and set the length of the 8-core run. Inside the CI run the budget took 791 s. Its jobs are two design budgets of about 150 to 180 s, three sweep points of about 300 s and six Monte Carlo sessions of 20 samples of about 330 to 420 s.

The 2-core run was not measured in this issue. From the last estimate of 55 minutes, with about 35 more core-minutes of budget (about 20 before), 9 of window and 2 of f_min over two cores, it would take about 78 minutes. That is an estimate and not a run. It is over the plan's 60 minutes, so the largest stage has to be cut when the Monte Carlo issue measures the 2-core run.

## Accumulation layout and its margins after extraction

The runs below were made on 2026-12-21 from fresh clones with an empty HOME, on the same 8-core machine, at the same time, each on its own cores.

| Run | Cores | Wall time | Core time (user and system) |
|---|---|---|---|
| `taskset -c 2-7 .ci/run` of commit 91c14c6 (`make -j6 test`) | 6 | 16 min 18 s | 5272 s |
| `taskset -c 0,1 .ci/run` of commit 2895ca7 (`make -j2 test`) | 2 | 49 min 46 s | 5785 s |

The 6-core run ended with `877 passed, 0 failed` (13 listed misses) and `SIGNOFF OPEN`, exit 0, and left the clone as committed. The 2-core run ended with the same test count. Its sign-off ran every check and failed only in `routed`, because commit 2895ca7 named the cell's pending row `routed:UNSTAK_NAND8_CA_X1` where the sign-off's item is `uses/UNSTAK_NAND8_CA_X1`. Commit 90ab65f renamed the row, and commit 91c14c6 regenerated two reports whose last digits moved with the schematic. Neither changes the work that CI does, so the 2-core time stands for the final commit.

The new stages, as their reports record them in the 6-core run:

| Stage | Command | Jobs | Core time |
|---|---|---|---|
| replica names, comb check, imbalance check | `make ca-names ca-comb ca-imbalance` | one each | a few seconds |
| effective margins of the extracted cell, 8 points | `make ca-margins` | 4 at a time | 5.5 core-minutes |
| comb scale of the extracted cell, k = 0.05 to 1.0 | `make ca-scale-extracted` | 2 | 192 and 188 s wall, 5.4 core-minutes |

An interim state of this work, with the schematic's comb-scale sweep and margins in CI and the extracted cell's sweep at six points, reached the end of the tests after 58 min 19 s on 2 cores, before the sign-off, with the imbalance bench running on four other cores. The schematic's studies therefore run on request (`make ca-scale`, `make ca-margins-schematic`), because the extracted cell now answers their question, and CI sweeps the extracted cell only up to k = 1. The mismatch budget left CI in the same way.

Runs on request, in the work tree, each alone on the machine unless noted:

| Study | Command | Wall time | Core time |
|---|---|---|---|
| comb scale, schematic and extracted cell, six points | `make ca-scale` | 234 to 350 s a job, four jobs | 17.4 core-minutes |
| effective margins with the schematic's, 12 points | `make ca-margins-schematic` | 153 s | 9.2 core-minutes |
| one half-comb trim search | `tclsh char/ca_extracted.tcl trim extracted 1 split` | 4 min 36 s | 14.1 core-minutes |
| imbalance sensitivity bench, four points | `make ca-imbalance-bench` | 39 min 49 s (four jobs, beside other runs) | 148 core-minutes |
