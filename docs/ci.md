# CI time

The specification's CI ends within 60 minutes; the CI issue set 30 minutes on 8 cores, on a clean clone,
with every test, gate, fault and figure still run. This page holds the measurements before and after the
change, each from one clean-clone run of `bash .ci/run` (HOME a new empty folder, ../shared copied beside
the clone without write bits, CI=true, `PYTEST_ADDOPTS=--durations=0`, the whole run under
`/usr/bin/time -v`) on this machine kind (8 cores, AMD EPYC, 23 GiB). Beside them ran only this session's
edits, a few seconds of Python, and, during the run of a31d4c6, one 46-second run of tests/test_watch.py
(4 workers, mostly sleeping).

## How each figure is taken
- **A test module's wall and CPU time**: tests/conftest.py times every test (setup, call and teardown) on
  its xdist worker, wall by the monotonic clock and CPU as user plus system time of the worker and of every
  child it waited for (`resource.getrusage`, SELF plus CHILDREN; a worker runs one test at a time, so the
  difference across a test is that test's). A module's figures are the sums over its tests. A shared run
  (`shared_run`: the full sign-offs, `make fs`, the short HD2 study, the co-simulations several tests read)
  is counted in the module whose test reached it first: the array's sign-off sits under
  tests/test_array.py or tests/test_array_signoff.py, whichever worker asked first.
- **A shared run's wall and CPU time**: its own timer, the same clocks around its `make` only.
- The tables are the `timing:` lines `make test` prints at the end of pytest's output.
- **The whole run**: `/usr/bin/time -v bash .ci/run` (elapsed, user and system time).

## The runs
| run | code | tests | pytest | .ci/run wall | CPU (user + system) | CPU share |
|---|---|---:|---:|---:|---:|---:|
| before | a clean clone of 600f333 with tests/conftest.py's timing hooks copied in (nothing else changed), started 21:02 UTC | 1145 passed | 36 min 59 s | 37 min 23 s | 17143 + 136 s (288 CPU-min) | 770 % |
| after, first | a clean clone of a31d4c6, started 21:45 UTC | 1297 passed, 2 failed | 28 min 24 s | 28 min 45 s | 13288 + 130 s (224 CPU-min) | 777 % |
| after | a clean clone of b1606e9, started 22:21 UTC | 1301 passed | 42 min 54 s | 43 min 18 s | 19617 + 195 s (330 CPU-min) | 762 % |

The first run after the change had two failures, both mended in b1606e9: `make cosim` imported `run` from
the module it had moved out of (so its 256-clock co-simulation, about 4 CPU-minutes, did not run in that
run), and the sign-off's progress lines of parallel benches were written in pieces. An earlier clean-clone
run of 600f333 in this session (45 min 43 s, 18903 s of user CPU) had another test run of this session
beside it for about six minutes and is not used.

**The machine's speed moved by more than the change.** The same deck (one extracted array sample at tt,
the sign-off's static deck with ngspice's default gmin stepping, alone on the machine) took 28.4 s of user
CPU at 20:55 UTC and 47.1 s at 23:08 UTC. Blocks whose code did not change tell the same: the unit cell's
sign-off took 1111, 931 and 1386 CPU-s in the three runs, the short HD2 study 1027, 869 and 1511, the
reference loop's five probes 114, 97 and 119. So the run of a31d4c6 met a machine about 15 % faster than
the run before, and the run of b1606e9 one about 30 to 45 % slower; a wall time on this machine kind is not
a fixed figure of the code, and 30 minutes is met or missed by the machine as much as by the change.
Scaled by the blocks that did not change (the run of a31d4c6 times 1/0.85, with the 4 CPU-minutes of the
co-simulation it missed), the change took about 7 % off the suite's CPU: about 37 % off the array's
sign-off and 29 % off the drain-open fault's extracted transfer (below).

**The target of 30 minutes on 8 cores is not shown.** The one run under 30 minutes (a31d4c6, 28 min 45 s)
lacked the 256-clock co-simulation and met a fast machine; scaled to the machine of the run before, the
change's suite is about 266 CPU-minutes, some 34 minutes at the runs' 770 % share of the 8 cores. The CPU is spent on the simulations themselves: `make fs`'s full
scale at 15 corners and 40 dice with its planted fault (36 % of the suite's CPU in the run of b1606e9),
the array's sign-off with its Monte Carlo (19 %), the co-simulations and the HD2 study (26 %), the unit
cell's sign-off (7 %), all of them single-threaded ngspice runs that
every one of the issue's rows, faults and figures needs.

## What changed, and what it cost
1. **ngspice's gmin stepping factor in the array's static decks** (cells/array/bench.py `GMIN_FACTOR`, 4
   instead of ngspice's 10; the gradient study's deck too). Every code but 0 of the array's operating points
   needs gmin stepping; with the smaller factor it reaches the same solution in fewer steps. One extracted
   sample at tt: 4139 iterations instead of 9632 (18.6 s of CPU instead of 27.7 s); one schematic sample
   9.8 s instead of 12.0 s; every code's Idiff within 4.4e-8 LSB (extracted) and 5e-11 LSB (schematic) of
   the default's (scratch runs of the sign-off's own decks, the machine idle, 20:40 to 20:55 UTC; factors
   3 and 5 gave 4832 and 6356 iterations). Tried and not taken, each on the same deck: a DC sweep of the
   codes (every point still needed gmin stepping; slower than the operating points), without `noopiter`, more Newton
   iterations (500: Newton does not converge), a shunt conductance, other gmin values (they change the
   levels), the pseudo-transient operating point (other levels, by 0.2 %), the default sparse solver.
2. **`make fs`'s schedule** (cells/dac/fs.py): each corner's and each chunk of dice's re-measurement starts
   as soon as its own curve is in, ahead of the curves still waiting, instead of after every curve; the
   same runs, the same results (checked against the former schedule on a stand-in bench, and on the runs:
   every curve, search, re-measured full scale, supply current and drift of b1606e9's run is the same to
   the last digit as the run before). In b1606e9 the re-measurements still queued behind the curves (a
   first-in-first-out pool); the head runs them ahead. The test gives `make fs` 8 processes instead of 6:
   it is the longest shared run of the suite.
3. **What this issue adds**: the entry-point test (every command's `--help` and every module's import in a
   fresh interpreter, 110 CPU-s), the import-graph test (1 CPU-s), the hang-guard tests (1 CPU-s, about
   40 s of their own sleeping), the dangling-net cases of the LVS judge.

Not changed, with the reason: the array's 40 seeds at three corners on both views, the planted faults'
own runs and the co-simulations all still run as before (no seed, corner, fault or clock dropped). A
sample's netlist parse is about 1 s of its 19 to 28 s on the extracted array, so more seeds a process
gains little; an operating point does not start from the previous code's in ngspice, and the DC sweep that
would carry it over needed gmin stepping at every point.

## The figures, before and after (the rows' worst values to the printed digit)
From the run before (600f333) and the run of b1606e9 (the same in the run of a31d4c6):

| figure | before | after |
|---|---|---|
| row.dnl, schematic, tt / ss / ff | 0.2516 / 0.2498 / 0.2532 LSB (code 36, seed 19) | 0.2516 / 0.2498 / 0.2532 LSB (code 36, seed 19) |
| row.dnl, extracted, tt / ss / ff | 0.2558 / 0.2535 / 0.2577 LSB (code 8, seed 2) | 0.2558 / 0.2535 / 0.2577 LSB (code 8, seed 2) |
| row.inl, schematic, tt / ss / ff | 0.3456 / 0.3436 / 0.3476 LSB (code 36, seed 19) | 0.3456 / 0.3436 / 0.3476 LSB (code 36, seed 19) |
| row.inl, extracted, tt / ss / ff | 0.2589 / 0.2581 / 0.2592 LSB (code 15, seed 12) | 0.2589 / 0.2581 / 0.2592 LSB (code 15, seed 12) |
| fault.unit_drain_open, extracted, tt | worst DNL -1.1688 LSB, code 32, seed 12 | -1.1688 LSB, code 32, seed 12 |
| fault.unary_w_plus20, schematic, tt | worst DNL +1.1371 LSB, code 32, seed 24 | +1.1371 LSB, code 32, seed 24 |
| row.full_scale_error | worst +0.464 % at ff_high | +0.464 % at ff_high |
| row.supply_current | largest 107.10 uA at fs_low, code 28 | 107.10 uA at fs_low, code 28 |
| Monte Carlo trim, 40 dice at tt | worst -0.756 % (seed 34), codes 13..18, none out of codes | the same |
| fault.trim_bits_swapped | worst -1.582 % at tt_low | -1.582 % at tt_low |

The six view-and-corner figure files of the array agree to six digits, with the same code and seed. The
gradient study's table is the same but for its G = 0 line, the nominal transfer's worst DNL and INL: the
same magnitudes (0.000663 and 0.000635 LSB), at codes 4 and 12 instead of 60 and 51 (the INL's sign
flipped), a tie between codes whose values lie within 1e-8 LSB of each other.

## The tables: the run before (600f333) and the run of b1606e9
The b1606e9 run met the slower machine (above): compare blocks with the unchanged ones, not across runs.

| test module | tests before | wall s before | CPU s before | tests after | wall s after | CPU s after |
|---|---:|---:|---:|---:|---:|---:|
| tests/test_dac_fs.py | 58 | 1871.1 | 4614.4 | 58 | 3190.8 | 7133.5 |
| tests/test_array.py | 64 | 1895.5 | 415.2 | 64 | 1640.3 | 3809.2 |
| tests/test_hd2_study.py | 28 | 1590.5 | 1324.3 | 28 | 2124.7 | 2014.8 |
| tests/test_cosim_faults.py | 33 | 1636.8 | 1027.8 | 33 | 4034.1 | 1896.7 |
| tests/test_signoff.py | 12 | 1121.3 | 1152.6 | 13 | 1300.6 | 1432.0 |
| tests/test_array_signoff_faults.py | 24 | 1938.6 | 1247.5 | 26 | 1019.1 | 1045.8 |
| tests/test_cosim.py | 57 | 1419.7 | 567.4 | 57 | 1860.9 | 824.6 |
| tests/test_cosim_die.py | 5 | 1281.1 | 389.8 | 5 | 1208.2 | 346.4 |
| tests/test_array_gradient.py | 24 | 428.5 | 239.3 | 24 | 448.0 | 230.4 |
| tests/test_refloop_loop.py | 110 | 298.6 | 150.2 | 110 | 379.1 | 162.0 |
| tests/test_rtl.py | 93 | 473.5 | 132.0 | 93 | 471.3 | 134.3 |
| tests/test_sizing.py | 47 | 191.6 | 99.1 | 47 | 218.4 | 128.7 |
| tests/test_entry_points.py | - | - | - | 116 | 171.6 | 109.9 |
| tests/test_layout_drc.py | 44 | 135.2 | 81.1 | 44 | 153.9 | 81.3 |
| tests/test_bench.py | 50 | 218.7 | 67.2 | 50 | 275.8 | 77.8 |
| tests/test_gen.py | 8 | 228.0 | 64.7 | 8 | 293.3 | 65.4 |
| tests/test_lvs.py | 49 | 76.7 | 37.1 | 61 | 51.9 | 59.3 |
| tests/test_array_signoff.py | 10 | 2084.8 | 5453.2 | 11 | 245.9 | 38.4 |
| tests/test_corners.py | 25 | 45.9 | 30.9 | 25 | 49.0 | 38.1 |
| tests/test_array_layout.py | 30 | 93.7 | 30.1 | 30 | 109.6 | 31.9 |
| tests/test_refloop.py | 34 | 57.4 | 25.2 | 34 | 18.0 | 21.0 |
| tests/test_refloop_gmid.py | 25 | 60.4 | 14.2 | 25 | 11.0 | 10.4 |
| tests/test_model.py | 74 | 9.7 | 8.5 | 74 | 11.4 | 8.3 |
| tests/test_model_spectra.py | 34 | 7.7 | 8.5 | 34 | 19.5 | 6.5 |
| tests/test_verdict.py | 92 | 2.8 | 2.5 | 92 | 3.0 | 2.4 |
| tests/test_imports.py | - | - | - | 13 | 2.7 | 1.4 |
| tests/test_watch.py | - | - | - | 11 | 113.6 | 0.8 |
| tests/test_unmet.py | 6 | 0.5 | 0.4 | 6 | 0.8 | 0.4 |
| tests/test_array_damaged_inputs.py | 24 | 0.2 | 0.2 | 24 | 1.1 | 0.3 |
| tests/test_spec.py | 20 | 0.2 | 0.2 | 20 | 0.3 | 0.2 |
| tests/test_trim_table.py | 39 | 0.2 | 0.1 | 39 | 0.2 | 0.1 |
| tests/test_conftest_helpers.py | 6 | 1.1 | 0.0 | 6 | 1.1 | 0.0 |
| tests/test_fit.py | 20 | 0.0 | 0.0 | 20 | 0.1 | 0.0 |
| all modules | 1145 | 17170.0 | 17183.6 | 1301 | 19429.1 | 19712.2 |

| shared run | wall s before | CPU s before | wall s after | CPU s after |
|---|---:|---:|---:|---:|
| dac_fs_full | 1619.4 | 4012.3 | 2410.0 | 5920.9 |
| signoff_array_full | 1253.6 | 5404.9 | 826.1 | 3417.0 |
| hd2_short | 1224.0 | 1027.4 | 1477.9 | 1511.2 |
| signoff_unitcell_full | 1054.8 | 1111.1 | 1224.7 | 1386.0 |
| dac_fs_fault_trim_bits_swapped | 242.3 | 592.9 | 497.1 | 1192.4 |
| array_signoff_dnl_unit_drain_open | 690.2 | 1172.7 | 768.0 | 959.8 |
| hd2_planted | 366.1 | 296.4 | 614.9 | 503.2 |
| array_gradient | 324.4 | 192.3 | 334.9 | 181.2 |
| cosim_faults_clean_dem_off | 196.6 | 101.8 | 232.0 | 139.4 |
| cosim_faults_clean_dem_on | 187.5 | 94.6 | 434.8 | 133.8 |
| refloop_loop5 | 150.1 | 113.7 | 202.6 | 118.8 |
| cosim_die9_ramp | 732.8 | 208.6 | 650.9 | 99.4 |
| array_gradient_zero | 87.4 | 40.6 | 87.9 | 42.2 |
| bench_tt_schematic | 87.3 | 25.9 | 111.5 | 28.4 |
| cosim_die9_mc | 76.7 | 24.0 | 46.5 | 20.4 |
| array_signoff_clean | 26.1 | 12.8 | 71.6 | 14.7 |
| array_signoff_spacing_cut | 278.3 | 10.1 | 13.8 | 11.1 |
| array_signoff_unit_drain_open | 14.0 | 8.9 | 51.8 | 10.5 |
| array_signoff_layout_net_short | 10.0 | 7.5 | 16.5 | 10.2 |
| array_signoff_layout_net_open | 19.8 | 7.5 | 15.9 | 9.1 |
| array_signoff_lvs_w_below_past | 10.3 | 6.5 | 35.1 | 7.5 |
| array_signoff_lvs_w_below_inside | 10.3 | 6.5 | 23.5 | 7.3 |
| array_signoff_lvs_w_above_past | 10.1 | 6.6 | 8.3 | 7.1 |
| array_signoff_lvs_w_above_inside | 410.3 | 6.6 | 7.0 | 7.0 |
| array_layout_clean | 19.8 | 6.7 | 26.7 | 7.0 |
| array_layout_ring_dummy_missing | 19.7 | 6.5 | 26.0 | 6.9 |
| array_layout_guard_ring_deleted | 19.5 | 6.5 | 23.5 | 6.8 |
| array_layout_u8_unit_moved | 21.0 | 6.4 | 18.7 | 6.8 |
| array_mc40_from_signoff | 1.2 | 0.6 | 1.4 | 0.7 |
| conftest-helper-selftest | 0.0 | 0.0 | 0.0 | 0.0 |

