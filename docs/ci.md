# CI time

The specification's CI ends within 60 minutes; the CI issue set 30 minutes on 8 cores, on a clean clone,
with every test, gate, fault and figure still run. This page holds the measurements before and after the
changes, in two rounds, each from one clean-clone run of `bash .ci/run` (HOME a new empty folder,
../shared copied beside the clone without write bits, CI=true, `PYTEST_ADDOPTS=--durations=0`, the whole
run under `/usr/bin/time -v`) on this machine kind (8 cores, AMD EPYC, 23 GiB). Beside the runs of
600f333, a31d4c6, b1606e9 and 4828f11 ran only edits of text, a few seconds of Python, and, during the run
of a31d4c6, one 46-second run of tests/test_watch.py (4 workers, mostly sleeping). Beside the run of
3edf7af ran scratch simulations of the second round: a 4-job `make fs --rows-only` for about 9.5 minutes
and single ngspice decks (the solver trials below), so that run's wall and CPU times are upper bounds.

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
| second round, before | a clean clone of 3edf7af, started 01:11 UTC the next day | 1301 passed | not kept | 40 min 51 s | 18222 + 259 s (308 CPU-min) | 754 % |
| second round, after | a clean clone of 4828f11, started 04:58 UTC the same day, after the machine restarted | 1324 passed | 26 min 39 s | 27 min 1 s | 11719 + 237 s (199 CPU-min) | 737 % |

The run of 3edf7af printed its tables like the others; its output file was lost when the machine
restarted, and only the figures copied from it before (its wall, CPU, the largest modules and shared runs,
below) are kept. Its pytest time was not among them.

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

**The first round did not show the target of 30 minutes.** Its one run under 30 minutes (a31d4c6,
28 min 45 s) lacked the 256-clock co-simulation and met a fast machine; scaled to the machine of the run
before, that round's suite was about 266 CPU-minutes, some 34 minutes at the runs' 770 % share of the 8
cores.

**The second round's run took 27 min 1 s** (4828f11, 1324 tests passed). The machine was faster than in
the run of 3edf7af too: the blocks that did not change took 24 % less CPU (the array's sign-off 3535 ->
3247 s, its drain-open fault's extracted transfer 949 -> 608 s, the short HD2 study 1426 -> 1034 s, the
planted HD2 study 375 -> 196 s, the co-simulation modules 1549 -> 978, 703 -> 459 and 319 -> 162 s; 8856
-> 6684 s in all), part of it the scratch runs beside the run of 3edf7af. The changed blocks took 53 %
less (7715 -> 3629 s: `make fs` 5442 -> 2976 s, its planted fault 908 -> 172 s, the unit cell's sign-off
1365 -> 481 s); scaled by the unchanged blocks' ratio that is 38 % less, about 2200 CPU-s. Scaled the same
way, the run of 4828f11 on the machine of the run of 3edf7af would have taken about 15800 CPU-s, some 35
minutes at its 750 % share. So 30 minutes on 8 cores is met in the run of 4828f11, on the machine as it was
that morning; on a machine as slow as that of the run of 3edf7af it would not be. The CPU that is left is
in the simulations themselves: the array's sign-off with its Monte Carlo (27 % of the suite's CPU in the
run of 4828f11), `make fs` (25 %, its planted fault 1.4 %), the co-simulations and the HD2 studies (24 %),
all single-threaded ngspice runs that every one of the issue's rows, faults and figures needs.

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

The second round (4828f11):

4. **`make fs` searches the Monte Carlo dice, and `--rows-only`'s corners, inside ngspice**
   (cells/dac/bench.py's search deck, cells/dac/fs.py). Before, each die's search read a curve of all 32
   trim codes (64 states) and the chosen code was then measured again in a run of its own; now the deck runs
   the tester's successive approximation in ngspice's control language, a transient at each code it visits
   (5 or 6 of them) with data codes 0 and 63, the re-measurement's own stimulus, so the reading at the
   chosen code is the judged figure. Python replays the search on the deck's readings (the same codes, the
   same order, the same choice, or the run fails). The fifteen corners of the full run keep their curves
   (the table and the plot read them) and their 64-code re-measurement (the supply current). One die: about
   29 s of CPU against 50 s for its curve and 11 s for its re-measurement (alone on the machine,
   2026-12-18). In the CI runs: `make fs` 5442 -> 2976 s of CPU, its planted fault's rows-only run 908 ->
   172 s. The tests that came with it (the deck's plan, levels and folder reader, its search in ngspice on
   a stand-in top, the replay, the worst die's reading against a trimmed run of its own) add about 60 CPU-s.
5. **ngspice's KLU solver in the unit cell's settling bench** (cells/unitcell/bench/settle.cir,
   `.option klu`). The extracted tile has 3912 resistors and 363 capacitors and a fixed 10 ps step; its
   settling deck at tt took 72 s of CPU with KLU against 302 s with the default solver, the same deck
   copied from the CI run of 3edf7af and run alone: every settling time the same to the printed 1 ps, every
   final current within 2e-15 A. The unit cell's sign-off: 1365 -> 481 s of CPU in the CI runs.

Tried in the second round and not taken: KLU in the DAC top's curve deck (14 % faster, but the full scale
moved by 3e-5 of itself, which can change the printed third decimal in uA); KLU in the co-simulation (the
same samples to the last digit, no faster); a maximum step of 100, 200 or 400 ns in the curve deck (the
figures moved by 3e-5, no real saving).

Not changed, with the reason: the array's 40 seeds at three corners on both views, the planted faults'
own runs and the co-simulations all still run as before (no seed, corner, fault or clock dropped). A
sample's netlist parse is about 1 s of its 19 to 28 s on the extracted array, so more seeds a process
gains little; an operating point does not start from the previous code's in ngspice, and the DC sweep that
would carry it over needed gmin stepping at every point.

## The figures, before and after (the rows' worst values to the printed digit)
From the run before (600f333), the run of b1606e9 (the same in the run of a31d4c6) and the run of 4828f11
(its shared runs' folders, read after the run; the run of 3edf7af gave the same figures as b1606e9's,
read from its output before that was lost):

| figure | before | after | second round (4828f11) |
|---|---|---|---|
| row.dnl, schematic, tt / ss / ff | 0.2516 / 0.2498 / 0.2532 LSB (code 36, seed 19) | 0.2516 / 0.2498 / 0.2532 LSB (code 36, seed 19) | 0.2516 / 0.2498 / 0.2532 LSB |
| row.dnl, extracted, tt / ss / ff | 0.2558 / 0.2535 / 0.2577 LSB (code 8, seed 2) | 0.2558 / 0.2535 / 0.2577 LSB (code 8, seed 2) | 0.2558 / 0.2535 / 0.2577 LSB |
| row.inl, schematic, tt / ss / ff | 0.3456 / 0.3436 / 0.3476 LSB (code 36, seed 19) | 0.3456 / 0.3436 / 0.3476 LSB (code 36, seed 19) | 0.3456 / 0.3436 / 0.3476 LSB |
| row.inl, extracted, tt / ss / ff | 0.2589 / 0.2581 / 0.2592 LSB (code 15, seed 12) | 0.2589 / 0.2581 / 0.2592 LSB (code 15, seed 12) | 0.2589 / 0.2581 / 0.2592 LSB |
| fault.unit_drain_open, extracted, tt | worst DNL -1.1688 LSB, code 32, seed 12 | -1.1688 LSB, code 32, seed 12 | -1.1688 LSB, code 32, seed 12 |
| fault.unary_w_plus20, schematic, tt | worst DNL +1.1371 LSB, code 32, seed 24 | +1.1371 LSB, code 32, seed 24 | +1.1371 LSB, code 32, seed 24 |
| row.full_scale_error | worst +0.464 % at ff_high | +0.464 % at ff_high | +0.464 % at ff_high, the same code at every corner |
| row.supply_current | largest 107.10 uA at fs_low, code 28 | 107.10 uA at fs_low, code 28 | 107.10 uA at fs_low, code 28 |
| Monte Carlo trim, 40 dice at tt | worst -0.756 % (seed 34), codes 13..18, none out of codes | the same | the same |
| fault.trim_bits_swapped | worst -1.582 % at tt_low | -1.582 % at tt_low | -1.582 % at tt_low, code 6 |

`make fs`'s whole results (every corner's curve, search, full scale, supply current at each code and drift,
every die's readings and figure) came out the same to the last digit in the run of 4828f11 as in the
shared run of tests/test_dac_fs.py on the same code an hour before it, and that code's `make fs` run of
2026-12-18 (working tree, alone) matched the run of 3edf7af's results.json die by die and corner by corner
(the curves, the trimmed full scales, supply currents and drift, and every die's chosen code and figure).
The unit cell's cell.settle with KLU in the run of 4828f11: 2.215 / 3.205 / 0.805 ns on the schematic and
2.055 / 2.955 / 0.955 ns extracted (tt / ss / ff), the figures of the unit cell page's sign-off table,
which the default solver gave; cell.ion_error and cell.steer_leak the same to the printed digit as that
table too.

In the first round, the six view-and-corner figure files of the array agreed to six digits, with the same code and seed. The
gradient study's table is the same but for its G = 0 line, the nominal transfer's worst DNL and INL: the
same magnitudes (0.000663 and 0.000635 LSB), at codes 4 and 12 instead of 60 and 51 (the INL's sign
flipped), a tie between codes whose values lie within 1e-8 LSB of each other.

## The tables: the second round, the run of 3edf7af (what was kept of it) and the run of 4828f11
The run of 4828f11 met a faster machine than the run of 3edf7af (above). Of the run of 3edf7af only the
largest modules' and shared runs' CPU times were kept ("-": not kept).

| test module | CPU s, 3edf7af | tests, 4828f11 | wall s, 4828f11 | CPU s, 4828f11 |
|---|---:|---:|---:|---:|
| tests/test_array.py | 3909 | 64 | 1674.6 | 3586.7 |
| tests/test_dac_fs.py | 6365 | 81 | 1317.6 | 3164.2 |
| tests/test_hd2_study.py | 1801 | 28 | 1431.4 | 1230.4 |
| tests/test_cosim_faults.py | 1549 | 33 | 1991.0 | 978.3 |
| tests/test_array_signoff_faults.py | 1045 | 26 | 562.4 | 672.4 |
| tests/test_signoff.py | 1412 | 13 | 649.0 | 522.4 |
| tests/test_cosim.py | 703 | 57 | 1014.9 | 459.2 |
| tests/test_array_gradient.py | - | 24 | 516.5 | 235.4 |
| tests/test_refloop_loop.py | - | 110 | 539.6 | 204.7 |
| tests/test_cosim_die.py | 319 | 5 | 302.6 | 162.1 |
| tests/test_sizing.py | - | 47 | 249.2 | 101.9 |
| tests/test_rtl.py | - | 93 | 336.5 | 89.0 |
| tests/test_entry_points.py | - | 116 | 146.1 | 79.3 |
| tests/test_bench.py | - | 50 | 337.9 | 73.5 |
| tests/test_gen.py | - | 8 | 296.2 | 59.2 |
| tests/test_layout_drc.py | - | 44 | 124.0 | 58.7 |
| tests/test_corners.py | - | 25 | 76.3 | 39.8 |
| tests/test_array_signoff.py | - | 11 | 232.2 | 37.8 |
| tests/test_lvs.py | - | 61 | 52.3 | 35.0 |
| tests/test_array_layout.py | - | 30 | 97.9 | 27.9 |
| tests/test_refloop.py | - | 34 | 13.9 | 19.6 |
| tests/test_refloop_gmid.py | - | 25 | 8.7 | 8.5 |
| tests/test_model_spectra.py | - | 34 | 12.8 | 7.8 |
| tests/test_model.py | - | 74 | 24.6 | 6.2 |
| tests/test_verdict.py | - | 92 | 2.4 | 2.0 |
| tests/test_imports.py | - | 13 | 3.7 | 1.7 |
| tests/test_watch.py | - | 11 | 114.2 | 1.1 |
| tests/test_unmet.py | - | 6 | 0.6 | 0.4 |
| tests/test_array_damaged_inputs.py | - | 24 | 0.4 | 0.1 |
| tests/test_spec.py | - | 20 | 0.2 | 0.1 |
| tests/test_trim_table.py | - | 39 | 0.2 | 0.1 |
| tests/test_conftest_helpers.py | - | 6 | 1.2 | 0.1 |
| tests/test_fit.py | - | 20 | 0.1 | 0.0 |
| all modules | - | 1324 | 12131.2 | 11865.6 |

| shared run | CPU s, 3edf7af | wall s, 4828f11 | CPU s, 4828f11 |
|---|---:|---:|---:|
| signoff_array_full | 3535 | 866.3 | 3247.0 |
| dac_fs_full | 5442 | 1239.9 | 2976.1 |
| hd2_short | 1426 | 1068.5 | 1033.9 |
| array_signoff_dnl_unit_drain_open | 949 | 453.1 | 607.6 |
| signoff_unitcell_full | 1365 | 557.5 | 480.7 |
| hd2_planted | 375 | 132.9 | 196.3 |
| array_gradient | - | 415.3 | 194.8 |
| dac_fs_fault_trim_bits_swapped | 908 | 56.7 | 172.4 |
| refloop_loop5 | - | 320.3 | 158.0 |
| cosim_die9_ramp | - | 170.7 | 72.7 |
| cosim_faults_clean_dem_on | - | 115.4 | 61.2 |
| cosim_faults_clean_dem_off | - | 54.4 | 54.4 |
| array_gradient_zero | - | 83.1 | 35.8 |
| bench_tt_schematic | - | 102.4 | 25.8 |
| cosim_die9_mc | - | 21.5 | 12.2 |
| array_signoff_clean | - | 19.5 | 11.2 |
| array_signoff_unit_drain_open | - | 37.0 | 9.7 |
| array_signoff_spacing_cut | - | 8.9 | 8.8 |
| array_layout_guard_ring_deleted | - | 21.2 | 6.3 |
| array_layout_ring_dummy_missing | - | 23.4 | 6.2 |
| array_signoff_layout_net_short | - | 6.1 | 6.1 |
| array_layout_clean | - | 19.2 | 6.0 |
| array_signoff_layout_net_open | - | 6.0 | 5.9 |
| array_signoff_lvs_w_below_inside | - | 6.0 | 5.7 |
| array_signoff_lvs_w_above_past | - | 7.1 | 5.5 |
| array_layout_u8_unit_moved | - | 20.7 | 5.5 |
| array_signoff_lvs_w_below_past | - | 6.3 | 5.1 |
| array_signoff_lvs_w_above_inside | - | 5.0 | 4.9 |
| array_mc40_from_signoff | - | 1.3 | 0.6 |
| conftest-helper-selftest | - | 0.0 | 0.0 |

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

