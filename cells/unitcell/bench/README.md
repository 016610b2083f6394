# Unit cell test benches

Three ngspice decks measure the weight-1 cell's figures (`cell.ion_error`, `cell.steer_leak`,
`cell.settle`) on subckt `unitcell_tile` (ports `outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp
nswp`), from the schematic netlist or from an extracted netlist with the same subckt name and port
order. The decks are templates (`ion.cir`, `steer.cir`, `settle.cir`). The code beside them
(`__init__.py`, the module `cells.unitcell.bench`) fills their fields (kit library and corner, DUT copy,
bias values, and for the settling deck the gate waveforms and per-edge measurements generated from its
switching sequence), and runs each in its own folder through the project's shared ngspice runner
(`flow.ngspice_run`). The sign-off finds this module through the block's `bench` entry in the
specification.

    python3 -m cells.unitcell.bench --dut cells/unitcell/unitcell.spice --view schematic --corner tt ss ff \
        --out build/bench/schematic --jobs 3

One corner writes `OUT/figures.json`; several write `OUT/<corner>/figures.json`. Each ngspice run has
its own folder `.../<bench>/` holding the deck, the DUT copy, `.spiceinit` (the kit's ngspice
initialisation plus `set num_threads=1`), `ngspice.log`, `meas.txt` and, for the settling bench,
`wave.txt`. HOME is set to the run folder and `OMP_NUM_THREADS=1`.

## Common set-up

- Kit: the combined library's `tt`, `ss` or `ff` section, 27 C. Resistors are not part of these benches.
- Supplies and gates from ideal sources: vdda 1.2 V, vss 0 V; switch gates high 1.2 V, low 0 V;
  swap gates high 1.8 V, low 0 V. Ideal sources live only in the benches.
- Bias: an ideal 1.2 uA bench reference flows into the drain of a replica cascode
  (nfet_01v8_lvt w=2 l=0.5) stacked on a replica source of M1's size (taken from cells.unitcell.sizing
  when the decks are filled, with the generator's diffusion areas and perimeters). The replica source's
  gate is tied to that drain; this node is vbn. The replica source therefore sees the cell's M1 Vds
  (the same vcas and current set the same cascode source voltage). vcas comes from an ideal source.

### Cascode bias: vcas = 0.85 V

vcas must keep M1 (source) and M2 (cascode) saturated at tt, ss and ff with the outputs down to 0.6 V.
The cell's common node `cm` is set by the conducting switch (gate 1.2 V), not by the output, so the
output level barely moves it (0.47 to 0.62 V over corners and output levels). Raising vcas gives M1
more Vds and takes it from M2. A sweep of vcas from 0.6 to 1.0 V (ion bench, outputs at 0.6 V) read
Vds - Vdsat of M1 and M2 from the BSIM4 operating point. M1 reaches saturation at about 0.72 V (ss) and
M2 leaves it at about 1.0 V (ss); the two margins are equal at about 0.87 V at every corner. 0.85 V
sits near that middle. That sweep was taken with the first switch size (W = 1 um). With the switches
and swap devices at W = 0.5 um, an operating point of the same set-up (outputs held at 0.6 V, one-off
deck run in the first issue's session and not kept) gives:

| corner | vbn (V) | cs (V) | cm (V) | M1 Vds-Vdsat (V) | M2 Vds-Vdsat (V) |
|---|---|---|---|---|---|
| tt | 0.576 | 0.277 | 0.484 | 0.143 | 0.140 |
| ss | 0.599 | 0.252 | 0.422 | 0.116 | 0.101 |
| ff | 0.553 | 0.302 | 0.540 | 0.170 | 0.172 |

The replica cascode keeps at least 0.185 V of margin at 0.85 V. The table is of the W2/L4 source; the
same operating point at the gm/ID-sized source, at all five MOS corners, is in docs/unitcell.md, "Sizing
the current source" (step 7): both devices keep more than the sizing's 50 mV margin over V* there. Below about 0.6 V the replica cannot
carry the reference, and vbn runs away (to 3.4 V at vcas 0.45 V in the sweep).

## Benches

**ion** (`cell.ion_error`): phase a, node 1, not swapped (ga1 high, nswp high), so the current leaves
through outp. Both outputs are held by ideal sources, first at 0.6 V, then at 1.2 V. The current into
outp is read as the current of its holding source. Error = (I / 1.2 uA - 1) x 100, signed. The figure
is the one of the two with the larger magnitude; both are in the detail.

**steer** (`cell.steer_leak`): one operating point for each output level (0.6 V and 1.2 V, both outputs
held), each swap state (sw0: swp 0, nswp 1.8 V; sw1: swp 1.8 V, nswp 0), each phase and each target,
with only that one switch gate high: 24 points, 12 states. The destination is node 1 -> outp
unswapped or outn swapped, node 2 the opposite, and offline -> vdda. For each state:
- `destination_ok`: the destination carries the cell current within the specification's limits of
  `cell.ion_error` (read from the specification, block unitcell), at both levels;
- leak: |current| of each output that should carry nothing (the other output; both outputs when
  offline), in percent of the 1.2 uA bench reference.
The figure is the largest leak over states, levels and outputs. A state whose destination check fails
counts 100 %, so a wrong destination fails the figure.

**settle** (`cell.settle`): each output is loaded by an ideal 7.9 kohm resistor to 1.2 V through a 0 V
sense source. The quad-switching pattern runs with a 20 ns clock (phase a in the first 10 ns, phase b
in the second) and ideal 100 ps gate edges. At each half-period boundary one switch gate falls while
the next one rises; both ramps start at the boundary. Sequence (target per half period, 220 ns;
`cells.unitcell.bench`, `SEQUENCE`):

    swap 0: 1 2 1 1 o 2 2 o o 1 o    transitions 1->2 2->1 1->1 1->o o->2 2->2 2->o o->o o->1 1->o
    swap 1: o 2 1 2 2 o 1 1 o o 2    transitions o->2 2->1 1->2 2->2 2->o o->1 1->1 1->o o->o o->2

The swap state changes only at the edge between the two blocks, offline to offline: the ISI scrambling
protocol toggles a cell's swap only while it is offline. The transient uses `tran 10p 220n 0 10p` (fixed
10 ps maximum step) and ngspice's KLU solver (`.option klu`). On the extracted tile (about 3900 resistors)
KLU took 72 s of CPU against 302 s with the default solver on the same deck, alone on the machine; every
settling time came out the same to the printed 1 ps, every final current within 2e-15 A (scratch runs of
the clean-clone CI run's own extracted tt deck, 2026-12-19). For each of the 21 edges and each output, the final value is the current at the
end of that half period. The settling time runs from the start of the edge ramp to the first sample
after the last sample in [edge, end of half] whose current differs from the final value by more than
12 nA (1 % of 1.2 uA). It is 0 if no sample differs. The figure is the largest over edges and both
outputs. A half period that does not settle shows as a time up to 10 ns. At ss a 5 ps maximum step
moved the figure by 2.5 ps (first switch size).

The bias node vbn is left as the replica holds it (no added capacitance), so coupling from the gate
lines into vbn shows in the figure; docs/unitcell.md, "Bias lines", gives the case that made this
matter.

## Output format and failure

Each deck writes `meas.txt`: `BEGIN inscram-bench <bench>`, then one `name = value` line per
measurement (ngspice `print` with `numdgt=12`), then `END inscram-bench <bench>`. `flow.parse_ngspice`
is the one parser. It raises on a missing file, a missing marker, any unrecognised line, an unexpected,
duplicated or missing name, a non-finite value, and on any log line that reports an error, failure,
warning, singular matrix or "timestep too small" (ngspice -b exits 0 after such failures). Any of
these causes, or a non-zero exit, a missing ngspice, or the hang guard expiring (`--timeout`, 1800 s by
default per run), writes that bench's figure as null with the message under `detail.errors`, and the
command exits 1.

## DUT units

The kit sets `.option scale=1.0u`, so W/L/PS/PD are read in microns and AS/AD in square microns.
Magic's ext2spice for sky130A (default extract style, `ext2spice scale off`) writes exactly those
units with no `.option scale`. These were checked on a generated nfet_01v8_lvt w=2 l=4:
`ad=0.58 pd=4.58 w=2 l=4`. The `ngspice(si)` extract style writes SI values (`w=2u`, `ad=0.58p`).
`ext2spice scale on` writes `.option scale=5m` with W/L in lambda but AS/AD/PS/PD in SPICE units.
`flow.ngspice_run.prepare_dut` copies the DUT into each run folder and reads each group in the one
unit that puts all its values in a plausible range. It converts the group to the kit's units and removes a DUT
`.option scale`. If no reading fits, or more than one does, the DUT is refused. Relative include
paths are made absolute. The subckt's port names and order are checked.

## Tests

`tests/test_bench.py` runs the three benches at tt on the schematic netlist and compares each figure
with an independent computation:
- the on current, from a separate operating point deck that reads the voltage across a 1 kohm sense
  resistor in series with each held output;
- the steering, from a separate transient deck that steps through the 12 states with 7.9 kohm loads
  and reads the currents from the load drops;
- a planted 100 Mohm leak from outn to vss. The expected figure is 1.0 % at the 1.2 V level, where the
  0.6 V level gives 0.5 %;
- a planted exchange of outp and outn, which must give 100 %;
- the settling times, recomputed with numpy from the bench's own `wave.txt` (load voltages, linear
  interpolation). Each of the 42 values must agree to within one 10 ps step.
The tests also check that each of these fails the step: a missing ngspice, an ngspice error (with a
non-zero exit and with exit 0), a garbled measurement line, a hang-guard expiry, a missing DUT, wrong
ports and units that cannot be read. The parser cases are in `tests/cases/bench/`. The whole file
takes about 1 minute on 2 cores.

## Results
The sign-off's figures, schematic and extracted, at tt, ss and ff, with the run that made them, are in
docs/unitcell.md, "Sign-off of the weight-1 tile". The slowest settling edges are those where an output
stops carrying current (node 1 -> node 2, node -> offline): the internal node x or y floats and charges
up through the swap device in weak inversion, a tail of roughly n Vt Cx / t (docs/unitcell.md,
"Switch and swap device width").
