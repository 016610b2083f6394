# inscram

A 6-bit current-steering DAC on SKY130 (sky130A) at 1.2 V with tree-structured DEM, ISI scrambling and a
trimmed bias loop, for studying how DEM encoders and ISI turn 1-bit DAC errors into distortion. What
exists now: the Python reference model of the DAC's digital part with its behavioural error model
(`inscram.model`); the controller RTL (LFSR, encoder, ISI scrambler, trim register), bit for bit with the
model in Icarus; the co-simulation (`inscram.cosim`), where the RTL runs inside ngspice through d_cosim
(or any model encoder through d_source) and drives the DAC's schematic top (the reference loop and the
array) on nominal devices or on one Monte Carlo die, with the HD2 study on it (`make hd2`); and one block, the
current-steering unit cell, from its Hdl21 generator through layout, DRC, LVS, RC extraction and
re-simulation; and the array (18 elements of unit sources in common centroid with a dummy ring, their
switch cells, its bias from one reference current input and its res_high_po loads) from its Hdl21
generator and its Python layout through the layout check, DRC, LVS, RC extraction and the Monte Carlo
of the DNL and INL rows at tt, ss and ff on both views. `make unmet` lists everything else.

## Two commands
On a fresh machine of this project's kind (Debian 13 with Magic, Netgen, KLayout, ngspice, Verilator,
Icarus and the sky130A kit under `$PDK_ROOT`), from the repository root, with `../shared` beside it:

    make         # installs the Python packages and the Hdl21 venv, then signs off the unit cell and prints its table
    make test    # the same set-up, every test, then the one list of unmet items

`bash .ci/run` is what CI runs: it installs the Debian packages the flow calls if they are missing, checks
for the tools, then runs `make test`. HOME must name an existing folder (Magic crashes otherwise).

## Other targets
| target | what it does |
|---|---|
| `make signoff BLOCK=unitcell` | every sign-off step, one summary table, non-zero exit on any miss |
| `make signoff BLOCK=array` | the array's: layout, layout check (rings, every element's centroid), Magic and KLayout DRC, LVS, RC extraction, row.dnl and row.inl over 40 seeds at tt, ss, ff on the schematic and the extracted view side by side, the 31 -> 32 step and the drain wires (printed), the area |
| `make signoff BLOCK=driver` | the switch driver's: layout (one cell of the switch row's pitch), layout check (its outputs under the switch cell's gate pads, inputs on the lower edge, rails across), Magic and KLayout DRC, LVS, RC extraction, and its bench's three figures at the five MOS corners on the schematic and the extracted view side by side (docs/driver.md) |
| `make gradient` | the array's gradient study: a linear Vth gradient on the drawn common-centroid placement and on a row-by-row one; worst DNL and INL and each element's error |
| `make lvs BLOCK=unitcell [SCH=netlist]` | Magic extraction and Netgen LVS of the built layout against the given (default: generated) netlist |
| `make drc BLOCK=unitcell [GDS=file]` | Magic (full style) and KLayout DRC of the built layout or of the given GDS |
| `make netlist BLOCK=unitcell` | the Hdl21 generator's netlist |
| `make spectra` | the reference model's experiment (DEM off / on / on with ISI scrambling, 10 dice): HD2, HD3, SFDR, SNDR table and PNG spectra in `build/spectra` |
| `python3 -m inscram.model --help` | the model's command line: `spectra`, `bench` (cycles a second of `Dac.run`) |
| `make rtl` | the controller RTL: Verilator lint `-Wall`, then Icarus against the model bit for bit (60 runs of 2048 clocks) |
| `make cosim [DIE=9]` | 256 clocks (a -1 dBFS sine) of the RTL through d_cosim driving the DAC's schematic top (nominal devices, or Monte Carlo die 9 of the kit's mismatch, the die `make mc` draws as seed 9), DEM and scrambling on; prints the path taken, the run folder and every check; non-zero exit on any violation |
| `python3 -m inscram.cosim run --help` | the same with other corners, dice, seeds, enables, lengths, or `--source model` |
| `make hd2` | the HD2 study on the transistors: 10 dice x DEM off, DEM on, ISI scrambling at N_delay 16 and 256; a -1 dBFS sine, 256-point coherent FFT of Ip - In per die and state; HD2, HD3, SFDR, SNDR with median and spread, the reference model beside it (the die's element currents and fitted time constants), the static and dynamic parts; progress, `build/hd2/table.txt`, `build/hd2/spectra.png`; stretch figures, gating nothing (docs/cosim.md) |
| `make mc` | the array's Monte Carlo: 40 seeds (the same dice) at tt, ss and ff, one ngspice process a corner; prints progress, the table of row.dnl and row.inl (worst value, code, seed, corner) and the verdict; writes `build/mc/worst_sample.png` |
| `make mc-full N=<samples>` | the same with seeds 1..N, each corner's seeds split over the cores (`JOBS`) |
| `make mc-bench` | seconds a sample: a seed loop in one ngspice process against one process a sample, in one run |
| `python3 -m cells.array.mc headroom` | the cells' saturation margins at the outputs' floor at the five MOS corners, and the full scale at the high resistor corner |
| `make netlist BLOCK=array` | the array generator's netlist |
| `make fs` | the DAC top: full scale after the trim search at the row's nine corners (MOS x resistor), the supply current at fifteen, the trim over 40 Monte Carlo dice, the drift at -40 and 125 C; progress, the tables, the verdict, `build/fs/fs_vs_code.png` |
| `python3 -m cells.dac.fs run --help` | the same with another RTL copy (`--rtl`), DUT, number of dice, or the row's corners only |
| `make loop` | the reference loop's gain, unity gain, phase and gain margin (Middlebrook probe) at the five MOS corners, the op-amp alone at tt, the verdict of the block figure loop.phase_margin |
| `make sizing` | the reference loop's sizing, every step printed: the string's range and step, the op-amp's devices by gm/ID; then the switch driver's output stages from the kit's drive currents and the loads |
| `python3 -m cells.driver.sizing char --run DIR` | measures the driver's drive and load table (`cells/driver/char/drive.csv`) again and writes it |
| `make driver` | the switch driver (schematic) driving one unit cell at the five MOS corners: every gate edge's 10-90 % time, the handovers' crossing, the cell's settling from the clock edge, the delays and the supply currents; the table of the block's figures and the verdict (docs/driver.md) |
| `make netlist BLOCK=refloop`, `make netlist BLOCK=dac`, `make netlist BLOCK=driver` | the reference loop's, the DAC top's and the switch driver's netlists |
| `make unmet` | the one list of unmet items, one id a line |

Run outputs go under `build/` and are never committed.

## Tree (the signal path)
Imports run one way, down these layers (tests/test_imports.py reads every module's imports and fails on
a cycle or an import into a higher layer): `flow` (the specification, one parser per tool, the runners)
-> `inscram.model` (the reference model) -> `inscram.rtl` (the RTL's tools) -> `cells` (the blocks and
their benches) -> `inscram.cosim` (the co-simulation and the HD2 study, which drive the DAC top).
- `inscram/model/`: the reference model, a Python package (`from inscram.model import Dac, TreeEncoder`):
  elements, LFSR, encoders (thermometer, tree, or the researcher's own), ISI scrambler, the four
  invariants, the behavioural error model and the spectra. `docs/model.md` holds every choice.
- `rtl/`: the controller's Verilog (one file a block) and its Icarus testbench (`rtl/tb/`); docs/rtl.md.
- `inscram/rtl/`: the RTL's tools, below the cells: the Icarus runner and its bit-for-bit check against
  the model (`icarus`), the probe bits as a model trace (`probes`), and the trim decoder's table read
  from the RTL (`trim_table`), which the DAC top's benches apply to the trim string.
- `spec/inscram.yaml`: the specification; every verdict reads it, and a test holds it against the brief's
  item list (`../shared/spec/items.yaml`).
- `cells/unitcell/`: the unit cell: `gen.py` (Hdl21 generator), `unitcell.spice`, `unitcell_w2.spice`,
  `unitcell_w4.spice` (its plain-SPICE views at weights 1, 2 and 4),
  `layout.py` (writes the Magic Tcl of the ringed tile), `bench/` (its ngspice benches: the deck
  templates and `cells.unitcell.bench`, which fills and runs them and computes the cell's figures).
- `cells/array/`: the array: `gen.py` (Hdl21 generator), `inscram_array.spice` (its plain-SPICE view),
  `design.py` (its ports and design figures), `floorplan.py` (which unit sits where), `layout.py` (writes
  the Magic Tcl of the unit source, dummy and switch cells and the array), `bench.py` (static transfer
  with the kit's mismatch, the independent transient, the compliance bench, the 31 -> 32 step), `mc.py`
  (`make mc`), `rows.py` (the sign-off's bench of each view and corner), `wires.py` (the drain wires of
  the extraction) and `gradient.py` (`make gradient`); docs/array.md.
- `cells/refloop/`: the trimmed reference loop: `gen.py` (Hdl21: the op-amp, the trim string, the loop),
  `inscram_refloop.spice`, `sizing.py` (the string's range and step, the op-amp by gm/ID), `char/` (the
  gm/ID tables and the full-scale gain table it reads), `bench.py` (the loop-gain probe); docs/refloop.md.
- `cells/driver/`: the switch driver, one cell an element: `design.py` (its ports, logic, timing and
  targets), `sizing.py` (the output stages from the kit's drive currents, `char/drive.csv`), `gen.py`
  (Hdl21), `inscram_drv.spice`, `bench.py` (`make driver`, and the sign-off's bench), `layout.py` (its
  layout, Magic Tcl) and `layoutcheck.py` (the sign-off's layout check of it); docs/driver.md. Not yet in
  the array or the DAC top.
- `cells/dac/`: the DAC's schematic top (`gen.py`, `inscram_dac.spice`: the loop and the array),
  `bench.py` (its state-sequence benches and the independent transient) and `fs.py` (`make fs`).
- `inscram/cosim/`: the co-simulation, `inscram.cosim.run(codes, encoder=..., die=...)` (`runner.py`): the
  Verilator build for d_cosim, the ngspice bench around the DAC top and every check (`harness.py`), the
  element bench of a die, the d_source vectors; the HD2 study (`study.py`); docs/cosim.md.
- `signoff/`: one small script per sign-off step (Magic and KLayout DRC, extraction, LVS, RC extraction).
- `flow/`: Python glue: the project's corner library crossing MOS and resistor corners (`flow/corners.py`), one parser per tool, the layout check, the ngspice runner every block's bench
  uses (`flow.ngspice_run`), the verdict, the unmet list, the sign-off sequence (it finds a block's
  bench through the block's `bench` entry in the specification).
- `tests/`: pytest; `tests/cases/` holds inputs the project wrote (planted-fault patches, report
  snippets), `tests/fixtures/` files taken from elsewhere. An expensive run (the full sign-off, the
  clean co-simulations) is made once a session however many xdist workers use it (`shared_run`).
  `make test` ends its pytest output with the timing table: each test module's tests, wall and CPU time,
  and each shared run's own (tests/conftest.py); docs/ci.md holds the tables of the clean-clone runs.
  tests/test_entry_points.py starts every command this page and the Makefile name in a fresh interpreter
  and a clean folder, and imports every module alone; tests/test_imports.py holds the layers above.
- Long runs guard against a hang on progress, not on their whole time (flow/watch.py): a sign-off bench
  fails when it has printed no progress (a sample or a deck finished) for an hour, the array's seed loop
  when no seed has finished for 30 minutes (the DAC top's for two hours), a sign-off step without a count
  (DRC, LVS, extraction) when it has run for 30 minutes; reaching a guard is a failure. `make signoff` prints each step and bench as it starts and ends, with its time, and relays each
  bench's progress (seeds done of seeds, decks done of decks).
- `docs/model.md`: the reference model, its choices and the experiment's table.
- `docs/rtl.md`, `docs/cosim.md`: the RTL, and the co-simulation: what runs where, the checks and their
  band, the measured figures.
- `docs/unitcell.md`: the cell, its design choices, how each figure's limit is derived, and the sizing of
  its current source.
- `docs/array.md`: the array, its bias and loads, the floor plan and layout, the layout check, the
  gradient study, the Monte Carlo, the sign-off with the schematic and extracted tables, the planted
  faults, the benchmark.
- `docs/refloop.md`: the reference loop and the DAC top: the sizing of the string and the op-amp, the
  stability, the full-scale row's table, the planted fault, the benchmark.
- `docs/driver.md`: the switch driver: its structure and why, the sizing, the figures and their limits,
  the bench's table at the five MOS corners, what is not built yet.

## Packages
Hdl21 and sky130-hdl21 7.0.0 are served and used as named, in their own venv (`build/venv-hdl21`).
