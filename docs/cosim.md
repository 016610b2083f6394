# The co-simulation

`inscram.cosim.run(codes, ...)` runs a code sequence through the DAC's schematic top in ngspice
(`cells/dac/inscram_dac.spice`: the reference loop with its op-amp and trim string, and the array of 18
elements with their bias and res_high_po loads), with the switch and swap gates and the trim lines driven
by the controller RTL inside ngspice, or by any encoder of the reference model, on nominal devices or on
one Monte Carlo die of the kit's mismatch. It is the brief's "the same RTL runs inside ngspice", "the
encoder is swapped in software" and "mismatch and ISI come from the real devices".

```python
from inscram.cosim import run
from inscram.model import Encoder

res = run(codes)                                  # the RTL through d_cosim; DEM on, scrambling off; nominal
res = run(codes, die=9)                           # the same on Monte Carlo die 9 (make mc's seed 9)
res = run(codes, dem=False, isi_scrambling=True, seed=0xFFFF, n_delay=256, corner="ss", die=3)
res = run(codes, encoder=MyEncoder(), die=9)      # any inscram.model.Encoder, through d_source
res.path        # "d_cosim", "icarus-vectors" (the fallback) or "model-vectors"
res.trace       # the model's trace of the same inputs (the reference)
res.probes      # what ngspice recorded (select, swap, online of every element), as a Trace
res.idiff       # Ip - In of every clock (A), sampled 0.5 ns before the clock's end
res.avg         # Ip - In averaged over every clock's own period (A)
res.expected    # on a die: what idiff is held to, from the die's element currents (A)
res.elements    # on a die: its 18 element currents (inscram.cosim.elements.ElementCurrents)
res.checks      # every check: None when it holds on every clock, else the message naming the clock
print(res.summary())
```

`run` raises `CosimCheckError` (the result attached) when a check fails, `CosimError` when the run could
not be made or read, and `inscram.model.InvariantError` (weights_sum, naming the cycle) before any
simulation when an encoder's selection does not sum to the code. Each run has its own folder (default: a
new one under `build/cosim/runs/`) and one ngspice thread. `make cosim [DIE=9]` runs 256 clocks of a
-1 dBFS sine with DEM and scrambling on; `make hd2` runs the HD2 study below.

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

## The bench (inscram/cosim/deck.py)
- **The circuit**: a copy of the DAC top's netlist (`cells/dac/inscram_dac.spice`, or any netlist with
  its ports: `run(..., dut=...)`), in which the array's two loads are led out to two extra ports
  (cells.dac.bench.with_dac_load_ports) so that two 0 V sources between vdda and the loads read Ip and In,
  and the top's array instance is written before its loop instance (see "Dice").
- **Bench elements, the only ones**: Vdda 1.2 V and the external reference Vref 0.6 V (ideal sources,
  ramped from 0 over 0.2 us); the 144 gate levels (dac_bridge: switches 0 / 1.2 V, swap gates 0 / 1.8 V)
  and the 32 trim lines (dac_bridge, 0 / 1.8 V, from the RTL's trim taps), all with 100 ps edges, until the
  switch drivers exist; the two 0 V sources that read the load currents. The reference current of the
  array is the loop's (iref), its loads are its own res_high_po_1p41 resistors.
- **Power-up**: the DAC top's operating point is not solved by DC (cells/dac/bench.py: the kit's
  res_xhigh_po model lets the DC solver land on states that are not the circuit's), so every run starts
  from zero (`uic`), the supplies ramp up over 0.2 us, and the RTL is held in reset for `RESET` = 60 clocks
  (1.2 us) before clock 0. A nominal run at tt reached its final Ip - In within 0.0003 LSB by 1.0 us
  (scratch run of the top with static gates, before the first commit of this bench). The `power_up`
  check reads Ip - In at 1.02 us and 1.18 us, 8 reset clocks apart (they must agree within 0.01 LSB), and
  the loop's sense line 0.5 ns before clock 0 (within 30 mV of Vref, as the DAC top's benches require).
- **Timing**: clock 20 ns; rising edges at m x 20 ns; `rst` high at the first 60; clock 0 starts at
  1.2 us. d_cosim's outputs follow their inputs by its 1 ns delay; d_source vectors are shifted by the
  same 1 ns, so every path switches the gates at the same instants. A bench d_source pulse `por`, high
  from 0 to 1 ns, is ORed into each gate that is high in reset (d_cosim's outputs are 0 until its first
  evaluation); from 1 ns on every gate is the RTL's output alone.
- **Transient**: gear integration, 0.2 ns step for the runs whose figure is the sampled Ip - In (the
  checks, the element bench); 0.1 ns for the study's period averages (see "Step").
- **Samples**: Ip - In, each load current and the supply current 0.5 ns before the end of every clock;
  Ip - In averaged over every clock's own period, from 1 ns after its rising edge (when its gates change)
  to 1 ns after the next.
- **Recording**: `eprvcd` of the 54 probe nodes, 32 trim taps and 144 gate nodes after the transient (at most
  93 nodes a call, so three files), each with a bench `tick` node that toggles every half clock: a
  recording whose tick does not reach the last half clock is truncated and fails the run.

## Dice
`run(..., die=N)` runs the kit's `tt_mm` (or `ss_mm`, ...) library section and draws die N by
`setseed N` and `mc_source` before the transient: the kit's mismatch on every device of the top, the
loop's and the array's. `die=None` runs the section without mismatch.

The kit's Monte Carlo draws each device's mismatch in the order in which the netlist is expanded. In
`make mc` the array is the bench's only subcircuit, so its devices draw first; in the DAC top the loop
comes first. The bench's copy therefore writes the top's array instance before its loop instance (the
same circuit): then die N's array draws exactly the numbers `make mc` draws for seed N, and the loop draws
after it. What this gives (scratch runs before the first commit of this bench, the DAC top with static
gate levels, each code held 100 ns, Ip - In at the end of each code, against `make mc`'s transfer at seeds
9 and 10 after a least-squares gain and offset): with the array first, the top's die 9 lies within
0.0016 LSB of make mc's seed 9 at every code (gain 1.0125: the loop's reference current on die 9 against
the array bench's ideal 4.8 uA), and 0.21 LSB from seed 10; with the loop first, the top's die 9 lies
0.25 LSB from make mc's seed 9.

The co-simulation itself on die 9 (64 clocks of codes 0..63, DEM off, through d_cosim) is held to make
mc's seed-9 transfer by tests/test_cosim_die.py within 0.05 LSB after the gains are taken out, and must lie
more than 0.1 LSB from seed 10's. A run of the same (a scratch run of this bench before its first commit,
the deck as committed): 0.017 LSB from seed 9 at the worst code (gain 1.0130), 0.21 LSB from seed 10; its
expected current from die 9's element currents within 0.029 LSB on every clock.

## The element currents of a die (inscram/cosim/elements.py)
A die's 18 element currents are measured on the same bench (the same netlist copy, deck, power-up and
die) with gate vectors of constructed states, each held HOLD = 16 clocks: every primary element to outn;
each primary element alone to outp; u15 offline with the auxiliary online in its place, to outn and then
to outp; every primary element to outp. A state's reading is Ip - In averaged over its last clock's own
period (the quantity the co-simulation's record is), and an element's current is half the step it makes.
Every state's reading must have moved by at most 1 mLSB over its last 4 clocks (`SETTLE_BAND_LSB`), or the
bench fails; the readings' history (each state's average in each of its clocks) is kept with the currents.
`closure_lsb` (code 63 against the sum of the primary elements) and `offset_lsb` (all-to-outn against minus
that sum) say how far a linear sum of element currents is from the circuit. The readings are kept under
`build/cosim/elements/` by a digest of the netlist, die, corner, trim code and bench.

**Why the period average, held 16 clocks.** Until this change the bench held each state 6 clocks and read
Ip - In 0.5 ns before the last clock's end. Two things were wrong with that reading, both measured on die
9 (tt, trim code 16) with scratch runs of the working tree that made this change:
- *It had not settled.* The bench with 16 clocks a state (the same deck, every clock's readings kept;
  2966 s of ngspice beside a clean-clone CI run) shows each state's reading still moving after 6 clocks,
  shrinking by about 0.68 a clock: the state that takes u15 offline and the auxiliary online moved by
  -11.7, -6.9, -4.7, -3.2, -2.2, -1.5 mLSB in its clocks 2 to 7 and by 0.05 mLSB in its last. The bias
  nodes, kicked by the state change, recover slowly. Element currents read at clock 6 differ from those
  read at clock 16 by up to 4.15 mLSB (the auxiliary), 0.88 mLSB at most for the others.
- *The end of a clock is not the element's current.* An operating point of the same die (the array alone,
  `setseed 9` and `mc_source` as make mc draws it, the ideal 4.8 uA reference, each state's gate levels
  held still, one `op` a state; Idiff from the loads' body resistors) differs from the settled end-of-clock
  readings by up to 4.27 mLSB an element (rms 2.29) once one common gain is taken out (1.0131: the loop's
  reference current against 4.8 uA), differently for each element. The operating point is sound: phase-a
  and phase-b gate levels give the same currents within 0.28 mLSB, and a transient of the array alone with
  its gates held still (200 ns a state) the operating point's within 0.28 mLSB (0.66 for the auxiliary,
  whose state was the last and least settled). The difference comes from the switching: the array alone,
  with the ideal reference and its gates quad-switched as the co-simulation drives them (12 clocks a
  state), gave -2.49, -3.59 and +4.17 mLSB against the operating point for u1, u9 and u11, where the DAC
  top gave -3.24, -4.22 and +3.32. Each handover leaves a slow tail inside the cell, and the value at the
  end of a clock holds a different part of it for each element.
- *The period average is.* Every element switches twice a clock whatever its data, and in the periodic
  steady state of a held state no charge accumulates inside a cell: an element's average current over a
  clock is its source's. On the same 16-clock run the period averages of the last clock agree with the
  operating point within 0.377 mLSB an element (rms 0.152; gain 1.0128); at clock 6 the auxiliary was
  still 4.47 mLSB off, at clock 12 0.373. Their readings' largest move over the last 4 clocks was 0.70
  mLSB (4.2 at clock 10, 0.93 at clock 14), so the band of 1 mLSB over 4 clocks passes at 16 clocks and
  fails an unsettled bench. The readings of the period average still scatter by a few tenths of a mLSB
  from clock to clock (the handovers' glitches inside the averaging window at the 0.2 ns step); what the
  element currents keep of that is inside the 0.377 mLSB above.

So the element currents are now the period averages at 16 clocks, and tests/test_cosim_die.py compares
die 9's with that operating point in every CI run: within 0.6 mLSB an element after the common gain
(`OP_BAND_MLSB`), which an error of 1 mLSB on any one element (b0, u8 or the auxiliary, either sign) leaves.
The bench costs 396 clocks instead of 186. What this does to the HD2 study's split into static and
dynamic parts is in "The HD2 study", after its tables.

## Checks on every clock
Each is made on every clock of every run, on what ngspice recorded:

| check | what |
|---|---|
| weights_sum | the selected online weights sum to the code (the auxiliary with the weight of the element it stands in for) |
| model_bits | select, swap, online and the auxiliary's assignment equal the model's bit for bit |
| dem_off_memoryless | with DEM off, one code gives one selection, whatever came before (not applicable with DEM on) |
| swap_as_reference | each swap changes only with its element offline on both sides of the edge, and exactly where the model's does |
| gates | the 144 gate nodes equal `Trace.gates()` in the middle of both halves of every clock |
| trim_taps | the 32 tap selects are the model's one-hot decode of the clock's trim code |
| power_up | Ip - In settled before clock 0 and the loop regulating (above) |
| idiff | the sampled Ip - In within 0.5 LSB of the expected current |

The four invariants are the model's own functions (`inscram.model.invariants`), fed from the recording.

### Where the current is sampled and its band
- **When**: 0.5 ns before the end of each clock, 8.5 ns after the clock's last switch edge (its phase
  a -> b handover at 10 ns + 1 ns) and 1.5 ns before the next clock's first edge.
- **Against what**: on nominal devices, the model's ideal (code - 31.5) x 2.4 uA. On a die, the sum over
  the online elements of +I_i (selected) or -I_i, with I_i that die's element currents measured on the
  same bench (`harness.expected_current`): the die's static error is then in the expected current, not
  in a wider band.
- **Band**: +-0.5 LSB (1.2 uA), half the smallest wrong step (b0 moved to the other output moves Ip - In
  by 2.4 uA). What is left inside it is the part of the current a linear sum of element currents does not
  hold (the element bench's closure measures it in two states) and the residue of the last step at the
  sample; the worst of any run here was 0.081 LSB.

## Figures of the co-simulation
256 clocks of a -1 dBFS sine at bin 23 (the coherent bin nearest 0.091 fs), DEM and scrambling on, seed
0xACE1, N_delay 16, tt, through d_cosim, 0.2 ns step, each alone on the machine (one ngspice thread),
`/usr/bin/time`, the .so already built and die 9's element currents already stored, with the code of
commit 5577750. Every check held on every clock.

| command | devices | ngspice | wall | time points | worst \|Ip - In - expected\| | supply current |
|---|---|---|---|---|---|---|
| `python3 -m inscram.cosim run --cycles 256 --dem on --isi on --die 9` | die 9 | 168.9 s | 169.8 s | 38,558 | 0.0722 LSB (clock 147, code 59) | 103.80 .. 104.28 uA |
| `python3 -m inscram.cosim run --cycles 256 --dem on --isi on` (`make cosim`) | nominal | 241.3 s | 242.2 s | 38,536 | 0.0557 LSB against the ideal (clock 242, code 3) | 102.09 .. 102.37 uA |

- The two runs have the same number of time points; the nominal one took 43 % longer in ngspice (more
  Newton iterations a point, not looked into further).
- The supply current is the DAC top's: the array's cells and bias, the loop's string current and its
  copy, and the op-amp (make fs measured 99.2 to 107.1 uA over fifteen corners, docs/refloop.md). It moves
  by less than 0.5 uA over the 256 clocks.
- A die's element bench (186 clocks at 0.2 ns) took 134 to 165 s of ngspice in the study, six runs at a
  time; `run(..., die=N)` makes it once and keeps it.
- At the study's step, 0.1 ns: one study run (16 lead clocks and 256 clocks, die 9, ISI scrambling at
  N_delay 16) took 333.0 s of ngspice alone (72,784 time points), the same code.

## Step
The sampled Ip - In converges at 0.2 ns: 16 clocks of random codes (nominal devices, tt, through
d_cosim; scratch runs of this bench) differed by at most 0.0003 LSB between 0.5, 0.2 and 0.1 ns. The
period average converges more slowly (each half-clock switch edge moves charge within its 100 ps edge,
which a coarser step resolves less well): against
a 0.05 ns run, it differed by at most 0.042, 0.023 and 0.007 LSB at 0.5, 0.2 and 0.1 ns. The study runs at
0.1 ns, about twice the time points and ngspice time of 0.2 ns ("Figures of the co-simulation").

## The HD2 study (make hd2, inscram/cosim/study.py)
`make hd2` (`python3 -m inscram.cosim.study run`): the stretch rows stretch.hd2_isi ("HD2 with and
without ISI scrambling from a coherent 256-point FFT") and stretch.sfdr on the transistors. Printed
figures; they gate nothing. The study fails when a run cannot be made or read, when a co-simulation check
fails on any clock, or when an HD2 or SFDR disagrees with its independent fit.

**Method.**
- Dice 1..10 (the specification's experiment seeds; the same dice `make mc` draws for those seeds), tt,
  trim code 16, the RTL through d_cosim.
- States: DEM off (the thermometer), DEM on (the tree), DEM on with ISI scrambling at N_delay 16 and 256
  (the specification's two values). The LFSR seed of die s is `spectra.lfsr_seed(s)`, as in `make spectra`.
- Stimulus: a -1 dBFS sine at bin 23 of 256 (the odd bin nearest 0.091 fs, `spectra.sine_codes`), after
  16 lead clocks of the sine's last codes, so that the record starts settled and its first clock has the
  transient from the sine's last code, as in a periodic signal.
- The record: Ip - In averaged over each clock's own period (the quantity the reference model's output is,
  and the one the inter-symbol interference changes; the value sampled at the clock's end has settled and
  holds almost none of it), 0.1 ns step ("Step").
- Figures: HD2, HD3 (dBc), SFDR, SNDR (dB) from a coherent 256-point FFT without window
  (`spectra.metrics`); median, least and greatest over the dice.
- Independent check: every HD2 and SFDR against a least-squares fit of the sine and its harmonics
  (`inscram.model.fit`, which shares no code with the FFT) within 0.2 dB; a factor of 2 in amplitude,
  10 against 20 log and the wrong bin each miss by more (tests/test_fit.py, tests/test_hd2_study.py).
- The model beside it: for each die, its element currents (the element bench) and its time constants
  fitted to the co-simulation's own steps (`study.fit_time_constants`: in each clock the period average
  less the settled end value against each element's level step, rising and falling apart, over the die's
  four runs; least squares, then each settle fraction inverted to a tau), put into the reference model's
  error model (`ErrorModel.measured`) and run on the same trace.
- Static and dynamic: the model's static path (the same element currents, no transient) gives the static
  HD2; "dynamic HD2" is the second harmonic of the transistors' record less that static record, over the
  fundamental: the ISI part on its own.

**The run**: `make hd2` (6 jobs) with the code of commit 5577750, except that the run measured every die's
element currents afresh (the commit reuses a stored measurement of the same netlist, die and bench) and
wrote its PNG without the HD2 markers; 3315 s wall on this machine's 8 cores; each co-simulation
took 399 to 486 s of ngspice (six at a time, with two more test processes on the cores); each die's
element bench 134 to 165 s. Every check held on every clock of every run (the worst |Ip - In - expected|
of any run, 0.081 LSB); every HD2 and SFDR agreed with its fit. `python3 -m inscram.cosim.study analyse`
at commit 5577750 made the figures, the table and `build/hd2/spectra.png` again from the run's results.

| state | HD2 | HD3 | SFDR | SNDR | model HD2 | static HD2 | dynamic HD2 |
|---|---|---|---|---|---|---|---|
| dem-off | -59.7 (-78.1 .. -50.0) | -53.1 (-60.6 .. -50.2) | 47.0 (46.9 .. 47.2) | 36.5 (36.3 .. 36.7) | -59.6 (-71.7 .. -49.8) | -59.4 (-71.4 .. -50.1) | -73.6 (-88.5 .. -68.7) |
| dem-on | -75.4 (-97.3 .. -64.5) | -52.3 (-54.6 .. -50.3) | 46.8 (45.7 .. 47.8) | 36.4 (35.8 .. 36.6) | -71.8 (-86.2 .. -64.2) | -73.1 (-84.9 .. -64.3) | -80.6 (-96.2 .. -74.1) |
| isi-nd16 | -71.3 (-82.3 .. -62.0) | -52.5 (-54.9 .. -50.0) | 46.9 (46.1 .. 47.8) | 36.4 (35.8 .. 36.6) | -70.5 (-74.2 .. -64.0) | -70.6 (-74.4 .. -64.1) | -77.4 (-87.0 .. -72.9) |
| isi-nd256 | -73.0 (-99.0 .. -62.8) | -52.2 (-54.9 .. -50.3) | 46.9 (45.8 .. 47.9) | 36.4 (35.8 .. 36.6) | -71.3 (-86.0 .. -63.6) | -73.1 (-91.1 .. -64.6) | -77.9 (-82.3 .. -70.7) |

Median (least .. greatest) over the 10 dice, dBc and dB. Per die and state:

| die | state | HD2 | HD3 | SFDR | SNDR | model HD2 | transistors - model | static HD2 | dynamic HD2 |
|---|---|---|---|---|---|---|---|---|---|
| 1 | dem-off | -56.3 | -56.9 | 47.1 | 36.5 | -56.7 | +0.4 | -56.3 | -88.5 |
| 1 | dem-on | -83.8 | -52.3 | 46.7 | 36.4 | -75.0 | -8.8 | -77.4 | -82.0 |
| 1 | isi-nd16 | -73.1 | -52.4 | 46.8 | 36.3 | -68.7 | -4.3 | -73.4 | -77.2 |
| 1 | isi-nd256 | -74.5 | -52.2 | 46.8 | 36.4 | -73.4 | -1.1 | -75.6 | -82.3 |
| 2 | dem-off | -52.5 | -51.8 | 47.1 | 36.5 | -52.3 | -0.2 | -52.8 | -74.4 |
| 2 | dem-on | -74.9 | -54.6 | 47.1 | 36.6 | -70.5 | -4.4 | -70.6 | -78.8 |
| 2 | isi-nd16 | -74.0 | -54.9 | 46.9 | 36.6 | -71.7 | -2.3 | -70.6 | -79.6 |
| 2 | isi-nd256 | -77.5 | -54.9 | 47.0 | 36.6 | -71.3 | -6.1 | -71.5 | -76.5 |
| 3 | dem-off | -58.0 | -56.9 | 47.0 | 36.5 | -58.3 | +0.3 | -58.2 | -86.7 |
| 3 | dem-on | -97.3 | -51.2 | 47.8 | 36.3 | -85.5 | -11.7 | -81.1 | -80.3 |
| 3 | isi-nd16 | -82.3 | -51.3 | 47.8 | 36.3 | -74.2 | -8.0 | -74.4 | -78.8 |
| 3 | isi-nd256 | -99.0 | -51.1 | 47.9 | 36.2 | -79.2 | -19.8 | -78.9 | -79.1 |
| 4 | dem-off | -60.8 | -60.6 | 46.9 | 36.7 | -58.3 | -2.5 | -59.3 | -69.1 |
| 4 | dem-on | -86.7 | -51.4 | 46.8 | 36.5 | -71.9 | -14.8 | -72.5 | -74.1 |
| 4 | isi-nd16 | -74.7 | -51.6 | 46.8 | 36.4 | -72.5 | -2.2 | -68.3 | -72.9 |
| 4 | isi-nd256 | -84.0 | -51.3 | 46.9 | 36.4 | -70.3 | -13.7 | -72.4 | -70.7 |
| 5 | dem-off | -64.5 | -51.1 | 47.0 | 36.3 | -66.1 | +1.6 | -71.4 | -69.7 |
| 5 | dem-on | -67.4 | -50.3 | 46.6 | 35.9 | -67.8 | +0.4 | -66.3 | -80.8 |
| 5 | isi-nd16 | -69.3 | -50.0 | 46.7 | 35.9 | -70.4 | +1.1 | -68.9 | -77.7 |
| 5 | isi-nd256 | -69.1 | -50.3 | 46.6 | 35.9 | -68.9 | -0.2 | -66.2 | -77.1 |
| 6 | dem-off | -63.4 | -56.4 | 47.0 | 36.6 | -62.3 | -1.1 | -62.6 | -82.4 |
| 6 | dem-on | -76.0 | -52.7 | 47.0 | 36.5 | -76.9 | +0.9 | -81.5 | -82.6 |
| 6 | isi-nd16 | -71.2 | -53.2 | 47.0 | 36.4 | -69.3 | -1.9 | -71.8 | -75.1 |
| 6 | isi-nd256 | -71.6 | -52.5 | 47.0 | 36.5 | -72.2 | +0.7 | -79.9 | -75.7 |
| 7 | dem-off | -59.6 | -50.2 | 47.1 | 36.3 | -61.6 | +2.0 | -62.5 | -70.8 |
| 7 | dem-on | -65.6 | -53.8 | 45.7 | 35.8 | -66.0 | +0.3 | -65.5 | -96.2 |
| 7 | isi-nd16 | -63.3 | -53.5 | 46.1 | 35.8 | -64.9 | +1.6 | -65.0 | -76.4 |
| 7 | isi-nd256 | -62.8 | -53.8 | 45.8 | 35.8 | -63.6 | +0.8 | -65.0 | -75.7 |
| 8 | dem-off | -50.0 | -52.8 | 47.0 | 36.4 | -49.8 | -0.2 | -50.1 | -72.8 |
| 8 | dem-on | -64.5 | -51.8 | 47.4 | 36.3 | -64.2 | -0.3 | -64.3 | -78.8 |
| 8 | isi-nd16 | -62.0 | -52.1 | 47.3 | 36.2 | -64.0 | +2.0 | -64.1 | -75.1 |
| 8 | isi-nd256 | -65.1 | -51.8 | 47.3 | 36.3 | -64.6 | -0.5 | -64.6 | -78.8 |
| 9 | dem-off | -78.1 | -52.4 | 47.2 | 36.7 | -71.7 | -6.4 | -68.1 | -68.7 |
| 9 | dem-on | -71.3 | -53.5 | 46.4 | 36.5 | -71.7 | +0.4 | -73.8 | -82.6 |
| 9 | isi-nd16 | -71.0 | -53.3 | 46.5 | 36.6 | -72.8 | +1.9 | -70.5 | -82.7 |
| 9 | isi-nd256 | -70.2 | -53.4 | 46.5 | 36.5 | -71.2 | +1.0 | -73.8 | -79.0 |
| 10 | dem-off | -59.7 | -53.4 | 47.0 | 36.5 | -60.9 | +1.2 | -59.5 | -78.6 |
| 10 | dem-on | -78.1 | -52.4 | 46.7 | 36.4 | -86.2 | +8.1 | -84.9 | -80.3 |
| 10 | isi-nd16 | -71.5 | -52.7 | 47.0 | 36.4 | -70.6 | -0.9 | -72.0 | -87.0 |
| 10 | isi-nd256 | -79.0 | -52.3 | 46.8 | 36.4 | -86.0 | +6.9 | -91.1 | -80.2 |

- **DEM**: the tree lowers the median HD2 from -59.7 to -75.4 dBc. ISI scrambling, at N_delay 16 and 256,
  gives -71.3 and -73.0 dBc: not lower than DEM alone on these dice. The dynamic part alone is -73.6 dBc
  (DEM off), -80.6 (DEM on), -77.4 and -77.9 (scrambling): in the median 14 dB below the static HD2 with
  DEM off, and below it in every state. The array's cells are quad-switched (every element switches
  twice in every clock whatever its data), which leaves less data-dependent switching for scrambling to
  remove, and scrambling's offline and auxiliary handovers are steps of their own; these two were not
  measured apart here.
- **HD3, SFDR, SNDR** are those of a 6-bit quantised sine (HD3 about -52 dBc, SFDR about 47 dB, SNDR about
  36.4 dB in every state): the quantisation, not the elements, sets them at this amplitude and length.
- **The time constants** fitted to the co-simulations' steps lie between 0.35 and 0.69 ns (rising) and
  0.34 and 0.66 ns (falling) over the 10 dice, every element and direction fitted; the specification's
  model takes 0.45 ns. What the first-order model leaves of the period averages has an rms of 0.018 to
  0.034 LSB a die.
- **Transistors against the model**: 28 of the 40 figures agree within 3 dB (the table's "transistors -
  model"). The model with the die's measured currents and fitted time constants takes the record's rms
  difference from the static path (0.23 to 0.26 LSB) down to 0.02 to 0.07 LSB; what it leaves out has an
  HD2 of its own of -69 to -90 dBc, -80 in the median (the second harmonic of the transistors' record
  less the model's). Every one of the 12 figures that differ by more than 3 dB has an HD2 below
  -70 dBc in the transistors or in the model, where the static and dynamic parts are of the same size and
  partly cancel (die 9 with DEM off: static -68.1, dynamic -68.7, together -78.1) and a left-out part of
  -70 to -84 dBc moves the sum by several dB. What the model leaves out: it has one first-order step a
  level change of an element; it has no charge that the swap gates (0 / 1.8 V) and the offline handovers
  put into the outputs, no change of an element's current with the outputs' voltages (its sum of element
  currents is linear; the element bench's closure, up to 0.031 LSB, measures how far the circuit is from
  that), and no step error of the period average (0.007 LSB at 0.1 ns). The left-over grows from 0.019 to
  0.046 LSB rms with DEM off to 0.030 to 0.067 LSB with scrambling, where elements go offline and swap.
  This is what was measured; the share of each cause was not separated.
- **Benchmark** (a figure, not a timed test): one 256-clock co-simulation on one thread with the real
  circuit and mismatch takes 168.9 s of ngspice at 0.2 ns (die 9, alone on the machine; "Figures of the
  co-simulation") and 333.0 s at the study's 0.1 ns with its 16 lead clocks. The whole study took 3315 s
  wall on 6 of the 8 cores (40 co-simulations and 10 element benches, one ngspice thread each, six at a
  time); with the cores shared, each co-simulation took 399 to 486 s against 333 s alone.

**The split with settled element currents.** The tables above were made with the element bench as it
then was: Ip - In at the end of each state's sixth clock. Those readings had not settled and were not the
elements' currents ("The element currents of a die"); the static path, and with it the split into static
and dynamic parts, carried their error. Die 9 again with the element bench's period averages at 16
clocks (`python3 -m inscram.cosim.study run --dice 9 --states dem-off dem-on --points 256 --lead 16 --jobs
2` on the working tree that made the change, its element currents from the bench's store, measured by the
same code in tests/test_cosim_die.py's run; 957 s wall, each co-simulation 953 to 956 s of ngspice with
the machine shared):

| die 9 | HD2 | model HD2 | transistors - model | static HD2 | dynamic HD2 |
|---|---|---|---|---|---|
| dem-off, readings at the end of clock 6 (the table above) | -78.1 | -71.7 | -6.4 | -68.1 | -68.7 |
| dem-off, period averages at clock 16 | -78.1 | -79.2 | +1.1 | -73.2 | -73.7 |
| dem-on, readings at the end of clock 6 (the table above) | -71.3 | -71.7 | +0.4 | -73.8 | -82.6 |
| dem-on, period averages at clock 16 | -71.3 | -71.4 | +0.1 | -73.2 | -84.4 |

The records are the same to the printed digit (the same die, codes and LFSR seed); only the element
currents, and so the model, the static path and the dynamic part, changed. With DEM off the static and
dynamic parts of die 9 are each about 5 dB lower than the table gave (-73.2 and -73.7 dBc, where an
independent reading with operating points and an FFT of its own had found -72.7 and -73.3), they still
partly cancel in the record (-78.1), and the model with the die's settled currents and fitted time
constants now lies within 1.1 dB of the transistors instead of 6.4. The model's static path with the
other readings of the same 16-clock run gives for die 9 with DEM off -68.0 dBc (end of clock 6), -68.3
(end of clock 16) and -72.4 (the operating point's currents times the common gain): the end of the clock
is what moved the static part, the settling less so. The other nine dice have not been run again: their
rows in the tables above, and the medians, are those of the earlier readings, and `make hd2` makes them
all again with the settled bench (about an hour on six of the eight cores).

**Planted element error** (tests/cases/cosim/unary_w_plus20_dac.patch: u8's four unit sources 20 % wider
in a copy of the DAC netlist; `python3 -m inscram.cosim.study run --dice 9 --states dem-off dem-on --dut
<the patched copy>`, 2 jobs, 581 s wall, at the same working tree as the study). On die 9 the element bench
reads u8 24.6 % stronger (1.18 uA) and every other element within 0.03 % of the clean die. The planted
error alone is the planted record less the clean one (the same die, codes and LFSR seed):

| die 9 | HD2 | HD3 | SFDR | SNDR | the error alone: H1, H2, H3, H5 (dBc) |
|---|---|---|---|---|---|
| DEM off, clean | -78.1 | -52.4 | 47.2 | 36.7 | |
| DEM off, planted | -78.2 | -40.6 | 40.6 | 34.2 | -33.0, -112.8, -42.5, -47.2 |
| DEM on, clean | -71.3 | -53.5 | 46.4 | 36.5 | |
| DEM on, planted | -58.5 | -45.4 | 43.0 | 33.0 | -35.1, -60.0, -49.4, -66.9 |

With DEM off the thermometer turns u8 on exactly in the sine's upper half: the error is a square wave in
phase with the sine, with odd harmonics only; HD2 does not move, HD3 rises by 11.8 dB and becomes the
largest spur (SFDR 47.2 -> 40.6 dB). With DEM on the tree moves u8 from clock to clock: the error's 3rd
and 5th harmonics fall by 6.9 and 19.7 dB and its power spreads over the bins as noise (SNDR 36.5 ->
33.0 dB); at 256 points one bin of that noise is the HD2 bin, which rises to -58.5 dBc. The model beside
it, on the same die with the planted currents, gives -58.7 dBc; with the same error on five LFSR seeds it
gives a median HD2 of -58.6 dBc at 256 points and -77.6 dBc at 16384 (a scratch run of the reference model,
`ErrorModel.measured` with u8 at +24.6 %): it falls with the record's length as noise does, while with DEM
off it stays at none. tests/test_hd2_study.py runs the same case at 32 points in CI and holds its shape:
the difference follows u8's selection (within 0.05 LSB rms), with DEM off its 2nd harmonic is below
-80 dBc and its 3rd is its largest spur, with DEM on its 3rd falls by more than 3 dB and its 2nd rises
above -70 dBc.

**In CI** (tests/test_hd2_study.py): the same command on dice 9 and 1, all four states, 32 points after
8 lead clocks (bin 3), and the planted case above at 32 points; the checks of the study's reader (a
missing state, a truncated record, a garbled or non-finite sample, two dice with the same element currents:
a die that did not take), of the fit's comparison and of the time-constant fit (constructed records of
the error model with a different tau for every element and direction give them back).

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
unparsed log line, a missing DONE line, a truncated or missing samples file (each fails the run); the
idiff band at each edge on the ideal and on a die's expected current; the power-up check on each side of
each of its two terms. tests/test_cosim_die.py holds die 9 to make mc; tests/test_hd2_study.py runs the
study's short form and its checks.
