# The co-simulation

`inscram.cosim.run(codes, ...)` runs a code sequence through 18 transistor cells in ngspice, with the
cells' switch and swap gates driven by the controller RTL inside ngspice, or by any encoder of the
reference model. It is the brief's "the same RTL runs inside ngspice" and "the encoder is swapped in
software", on the cells that exist today.

```python
from inscram.cosim import run
from inscram.model import Encoder

res = run(codes)                                  # the RTL through d_cosim; DEM on, scrambling off
res = run(codes, dem=False, isi_scrambling=True, seed=0xFFFF, n_delay=256, corner="ss")
res = run(codes, encoder=MyEncoder())             # any inscram.model.Encoder, through d_source
res.path        # "d_cosim", "icarus-vectors" (the fallback) or "model-vectors"
res.trace       # the model's trace of the same inputs (the reference)
res.probes      # what ngspice recorded (select, swap, online of every element), as a Trace
res.idiff       # Ip - In of every clock (A), sampled 0.5 ns before the clock's end
res.checks      # every check: None when it holds on every clock, else the message naming the clock
print(res.summary())
```

`run` raises `CosimCheckError` (the result attached) when a check fails, `CosimError` when the run could
not be made or read, and `inscram.model.InvariantError` (weights_sum, naming the cycle) before any
simulation when an encoder's selection does not sum to the code. Each run has its own folder (default: a
new one under `build/cosim/runs/`) and one ngspice thread.

## What runs where

| path | gate signals come from | when |
|---|---|---|
| `d_cosim` | the RTL (`rtl/`), built by ngspice's `vlnggen` script (Verilator) into one .so and loaded by one d_cosim instance; its inputs (clock, reset, code, enables, seed, trim code) from a d_source file | `run(codes)`, the default |
| `icarus-vectors` | the same RTL run in Icarus (`rtl/tb/tb_ctrl.v`) on the same inputs; its outputs of every half clock written as d_source files | the d_cosim build fails or its load fails; `res.fallback_reason` and `fallback.txt` in the run folder say why |
| `model-vectors` | an `inscram.model` encoder (`Trace.gates()`), written as d_source files | `run(codes, encoder=...)` or `source="model"` |

ngspice exits 0 when d_cosim fails to load, so the harness reads the log: a load failure
(`failed to load simulation binary`, `Cannot open shared library`, `mismatched XSPICE/co-simulator`, a
crash) takes the fallback, and any other line the log parser does not know fails the run
(`flow.parse_ngspice.check_cosim_log`, a whitelist). A vlnggen build is judged by what it leaves (the
.so, no `%Error`/`%Warning` line, the port lists it writes equal to the RTL's). One d_cosim instance a
deck: two crash ngspice-45 (observed here with two copies of one .so and with two different modules).

## The bench
- Cells: the unit cell generator's plain-SPICE views (`cells/unitcell/unitcell.spice`,
  `unitcell_w2.spice`, `unitcell_w4.spice`), the bare cells at their weights: b0 1, b1 2, u1..u15 4,
  aux 4. A weight-k cell has k unit source and cascode devices (m = k); see "Weights" below.
- Bias, loads and gate drivers are bench elements, as in the unit cell's benches: an ideal 1.2 uA
  reference into a weight-1 replica source and cascode (vbn), vcas 0.85 V, vdda 1.2 V, 7.9 kohm from each
  output to vdda with a 0 V sense source, and dac_bridge models driving the gates (switches 0 / 1.2 V,
  swap gates 0 / 1.8 V, 100 ps edges). The real array, its bias loop, res_high_po loads and switch
  drivers come with the array's generator; until then api.python_drive and api.encoder_swap stay
  partly built on the unmet list.
- Timing: clock 20 ns; rising edges at m x 20 ns; `rst` high at the first two; clock 0 starts at 40 ns.
  d_cosim's outputs follow their inputs by its 1 ns delay; d_source vectors are shifted by the same 1 ns,
  so every path switches the cells at the same instants.
- Power-on hold: d_cosim's outputs are 0 until its first evaluation, so at the operating point every
  switch would be off, a state the circuit never has (in reset every primary cell steers to node 2).
  With every cell off at t = 0, vbn (a node of several pF held by one 1.2 uA replica) was pushed up by
  53 mV when the cells turned on and took microseconds to recover: a 10-clock scratch run without the
  hold (before commit 298d019) read errors of -19.5 to +16 LSB. A bench d_source pulse `por`, high from 0 to 1 ns, is ORed into each gate that is high in
  reset (d_or, 1 ps delay); from 1 ns on every gate is the RTL's output alone.
- Transient: gear integration, 0.2 ns step. Against a 10 ps reference run of the same 256 clocks, the
  sampled Ip - In differed by at most 0.5 nA (0.0002 LSB); trapezoidal integration at 0.1 ns made the
  sampled supply current ring by up to 0.43 uA, and at 0.5 ns moved Ip - In by 95 nA. (Step study:
  scratch runs of this bench with the model's vectors while it was being built, before commit 298d019,
  with the width-scaled weight-2 and weight-4 cells of "Weights"; not repeated since.)
- Recording: `eprvcd` of the 54 probe nodes, 32 trim taps and 144 gate nodes after the transient (at most
  93 nodes a call, so three files), each with a bench `tick` node that toggles every half clock: a
  recording whose tick does not reach the last half clock is truncated and fails the run.

## Checks on every clock
Each is made on every clock of every run, on what ngspice recorded:

| check | what |
|---|---|
| weights_sum | the selected online weights sum to the code (the auxiliary with the weight of the element it stands in for) |
| model_bits | select, swap, online and the auxiliary's assignment equal the model's bit for bit |
| dem_off_memoryless | with DEM off, one code gives one selection, whatever came before (not applicable with DEM on) |
| swap_as_reference | each swap changes only with its element offline on both sides of the edge, and exactly where the model's does |
| gates | the 144 gate nodes that drive the cells equal `Trace.gates()` in the middle of both halves of every clock |
| trim_taps | the 32 tap selects are the model's one-hot decode of the clock's trim code |
| idiff | the sampled Ip - In is within 0.5 LSB of the model's ideal (code - 31.5) x 2.4 uA |

The four invariants are the model's own functions (`inscram.model.invariants`), fed from the recording.

### Where the current is sampled and its band
- **When**: 0.5 ns before the end of each clock. The last switch edge of a clock is its phase a -> b
  handover at 10 ns + 1 ns (d_cosim's delay), so the sample is 8.5 ns after it, and 1.5 ns before the
  next clock's first edge (at 20 ns + 1 ns). The unit cell settles to 1 % of its current in at most
  3.21 ns at tt, ss and ff (cell.settle, schematic and extracted, docs/unitcell.md): the sample sees the
  clock's settled current (measured: see "Figures").
- **Band**: +-0.5 LSB (1.2 uA). A correct selection leaves only the cells' own static error: with nominal
  devices (no mismatch in this bench), the cell's measured on-current error is at most 0.12 %
  (cell.ion_error, extracted, ss) and its leakage 0.0006 % (cell.steer_leak), so the 67 units' worst
  sum is about 0.1 uA, 0.04 LSB. A wrong selection of the smallest element moves Ip - In by 2.4 uA,
  1 LSB (measured: see "Figures"). The band is half the smallest wrong step and more than ten times the
  expected error; it is also the specification's DNL and INL limit. The sampled error at each corner is
  in "Figures".

## Figures

256 clocks of a -1 dBFS sine at bin 23 (the coherent bin nearest 0.091 fs), seed 0xACE1, N_delay 16,
every run at commit 298d019 (the cells' source then W2/L4) but the last row, at commit 87ebc8b (source
W2.945/L3.27); the ss, ff, model and DEM-off runs were not repeated with the new source. One ngspice
thread each. Every check held on every clock in every run.

| command | corner | path | ngspice time | time points | worst \|Ip - In - ideal\| | vdda current |
|---|---|---|---|---|---|---|
| `make cosim` (DEM and scrambling on), alone on the machine | tt | d_cosim | 44.1 s | 31,019 | 0.0165 LSB (clock 3, code 59) | 80.35 .. 80.38 uA |
| `python3 -m inscram.cosim run --corner ss` | ss | d_cosim | 48.0 s | 31,028 | 0.0391 LSB (clock 3, code 59) | 80.29 .. 80.36 uA |
| `python3 -m inscram.cosim run --corner ff` | ff | d_cosim | 45.7 s | 31,030 | 0.0070 LSB (clock 3, code 59) | 80.38 .. 80.40 uA |
| `python3 -m inscram.cosim run --source model` | tt | model-vectors | 43.8 s | 28,777 | 0.0134 LSB (clock 242, code 3) | 80.36 .. 80.39 uA |
| `python3 -m inscram.cosim run --dem off --isi off` | tt | d_cosim | 48.2 s | 30,950 | 0.0165 LSB (clock 3, code 59) | 80.35 .. 80.38 uA |
| `make cosim` at commit 87ebc8b (the cells' source sized by gm/ID, W2.945/L3.27, and the bench replica of the same size) | tt | d_cosim | 44.6 s | 31,019 | 0.0145 LSB (clock 3, code 59) | 80.36 .. 80.39 uA |

- **Benchmark**: a 256-clock co-simulation through d_cosim takes 44.1 s of ngspice on one thread, 46.0 s
  for the whole `make cosim` (wall time, `/usr/bin/time`, the .so already built; a build adds about
  9 s once for each RTL text and N_delay). The ss, ff, model and DEM-off runs above ran four at a time
  on the 8 cores. This is a figure, not a timed test.
- The vdda current is the 67 units of 1.2 uA (80.4 uA) that always flow, to an output or to vdda.
- The error is a gain compression from the cells' finite output resistance: the outputs swing from 1.2 V
  down to about 0.6 V through the 7.9 kohm loads, and a cell steering into the lower output loses a
  little current (at ss, -0.029 LSB at every code-59 clock and +0.028 LSB at code 4). The d_cosim runs
  add a start-up residual of the power-on hold of about 0.01 LSB over the first clocks (clock 3), which
  the model-vector run, whose operating point already has the reset gates, does not have.
- Settling at the sample (scratch run of the model-vector bench with two sample points, at 298d019, tt):
  Ip - In 2 ns and 0.5 ns before each clock's end differed by at most 0.05 nA over the 256 clocks.
- A wrong selection (the same scratch bench, b0 moved to the other output in both halves of clock 100,
  code 29): Ip - In moved by -2.3998 uA (-0.9999 LSB) at that clock and by at most 0.04 nA at every other
  clock; the idiff check reads 0.9993 LSB there, past its 0.5 LSB band.

## Weights
The generator first made a weight-k cell by widening the source and cascode k times (as the
dissertation's cell does). Single-cell scratch runs made while this bench was built (outputs held at
0.9 V, before commit 298d019) gave the weight-2 and weight-4 cells +9.0 % and +20.8 % more current per
unit than the weight-1 cell at tt (+11.2 % and +24.5 % at ss, +6.9 % and +17.2 % at ff): the kit's model
moves with width. With k unit devices in parallel (m = mult = k) the weight-4 cell carried 4 x 1.1996 uA
in the same kind of run. The generator now does that (tests/test_gen.py holds the views to it); the
weight-1 cell, the only one laid out and signed off, is unchanged. The 256-clock figures above, whose
worst error is 0.04 LSB, are made with these cells.

## Planted faults and cases (tests/test_cosim_faults.py)
Each is a patch in tests/cases/rtl/ or tests/cases/cosim/ applied to a copy of `rtl/`, run through
d_cosim; its first lines say it is a deliberate test bug.

| patch | must fail |
|---|---|
| encoder_frozen (fault.encoder_frozen) | weights_sum (and the Icarus comparison, tests/test_rtl.py) |
| b0_never_selected | weights_sum |
| swap_toggles_online | swap_as_reference |
| dem_off_memory | dem_off_memoryless |
| verilator_refuses | the d_cosim build: the run takes the fallback and says so |

Also tested: a missing .so, a garbled .so and a truncated copy of a real one (each takes the fallback,
and with `fallback=False` each fails); a truncated or missing recording, a value other than 0 or 1, an
unparsed log line, a missing DONE line, a truncated or missing samples file (each fails the run).
