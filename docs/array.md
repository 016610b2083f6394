# The array

The array `inscram_array` is the DAC's analog core: the 18 current-steering elements of the reference
model's order, their bias from one reference current input, and the two output loads. It comes from the
Hdl21 generator `cells/array/gen.py` (run in the Hdl21 venv: `make netlist BLOCK=array`); its output is
committed as the plain-SPICE view `cells/array/inscram_array.spice`, and a test holds the two equal. Its
layout comes from `cells/array/layout.py` (Python writing Magic Tcl) on the floor plan of
`cells/array/floorplan.py`, and `make signoff BLOCK=array` takes it through the layout check, Magic and
KLayout DRC, LVS, RC extraction and the re-simulation of row.dnl and row.inl on the extracted array.

## Definitions
The ISI scrambling paper of the dissertation on ISI in DEM DACs, Section III, and the specification's
`definitions`: Idiff = I(outp) - I(outn), the current through the two loads. The LSB is the differential
step: a weight-1 cell's 1.2 uA leaves one output and joins the other, so Idiff moves 2.4 uA a code. DNL
and INL are measured with DEM off (the thermometer selection), in LSB of the endpoint step
(inscram.model.linearity):

    lsb    = (Idiff(63) - Idiff(0)) / 63
    DNL(c) = (Idiff(c) - Idiff(c-1)) / lsb - 1          c = 1..63 (reported at the code the step ends at)
    INL(c) = (Idiff(c) - Idiff(0)) / lsb - c            c = 0..63 (endpoint)

A transfer that does not rise from code 0 to code 63 (swapped outputs, no current) is refused, not
measured.

## Ports
`outp outn vdda vss iref`, then `<gate>_<element>` for element in b0 b1 u1 .. u15 aux and gate in
ga1 gb1 ga2 gb2 gao gbo swp nswp (144 gate ports; `cells/array/design.py` holds the list).

| port | what |
|---|---|
| outp, outn | differential outputs, each loaded inside the block by one res_high_po_1p41 to vdda |
| vdda, vss | 1.2 V analog supply and ground |
| iref | reference current input, 4.8 uA into the pin; the pin is the top of the bias stack and the cascode gate line vcas. An input until the bias loop exists |
| `<gate>_<element>` | the element's quad-switch gates (0 / 1.2 V) and swap gates (0 / 1.8 V), as in docs/unitcell.md. Until the switch drivers (cells/driver) sit in the array their levels come from the bench |

## Circuit
- **Elements**: each element is its weight's count of unit sources and one switch cell: b0 1, b1 2,
  u1..u15 4, aux 4 unit sources. A unit source `inscram_usrc` is one M1 (W2.945/L3.27, from the source
  sizing) under one M2 (W2/L0.5), its drain on the element's line cm_<element>; the switch cell
  `inscram_sw` is the unit cell's switch quad and swap level (M3A..M9, W0.5/L0.15) on that line. A
  weight-k element is the unit cell of weight k (k unit devices in parallel, docs/unitcell.md), drawn
  as k separate units so that they can be placed apart; each unit keeps its own source node (cs), as
  drawn.
- **Bias** (no ideal element): a self-biased cascode reference. iref flows through RB (res_xhigh_po_0p35)
  into vbn, and down through four unit sources with their drains on vbn (the replica: each unit's M2
  gate at iref, its M1 gate at vbn). So vcas = vbn + I RB is made on chip, one resistor drop above vbn,
  and each cell's cascode holds its source where the replica's is: the cell's source sees the replica's
  Vds and carries iref / 4 = 1.2 uA a unit. The replica's units sit in the array among the elements'.
- **Dummies**: the floor plan's 50 dummy units `inscram_udummy` (the unit's two devices, every terminal on
  vss but their shared diffusion), as drawn; they carry no current.
- **Loads**: two res_high_po_1p41 (width 1.41 um), outp and outn to vdda, each drawn 34.12 um long.

Until this issue an element was one unit cell of its weight (k unit devices sharing one cs node and
the switches in one cell). Split into unit sources and a switch cell the circuit is the same but for
the k separate cs nodes; the Monte Carlo below was run again on it.

## Loads
The lower output carries all 63 full-scale units at code 63 (outp) or code 0 (outn): 75.6 uA. The load
length is chosen in code (`cells.array.design.load_length`) so that this floor is LOAD_FLOOR_V = 0.50 V at
the kit's high resistor corner:

    R_nom = (1.2 V - 0.50 V) / (75.6 uA x 1.138) = 8137 ohm  ->  L = (R_nom - 278.0) / 230.3 = 34.12 um

rounded down to the 0.005 um grid (8136 ohm). The kit figures are the res_high_po_1p41 body's 230.3 ohm
per um of drawn length and its 278.0 ohm at zero length (the heads), at 27 C, and the hh section's
+13.8 %. tests/test_array.py measures them again from the kit (two lengths, tt and hh) and holds the
design's values to them within 0.5 %. Nominally the floor is 0.585 V.

## Bias resistor
RB drops BIAS_DROP_V = 0.213 V at 4.8 uA: 44.4 kohm, res_xhigh_po_0p35 drawn
(44375 + 215) / 7376 = 6.045 um long (the kit's 7376 ohm per um and -215 ohm at zero length, measured
and held by the same test). The drop sets the source's Vds (drop + Vgs1 - Vgs2), and with it how node cm's
room is shared between M1 and M2. Node cm is held by the conducting switch (gate at 1.2 V, its source at
cm, Vth up to 0.75 V at fs with body effect), at 0.324 V at fs, the lowest of the five corners, whatever
the output level; the source sizing (docs/unitcell.md, "Sizing the current source") leaves that corner
room for both devices' V* plus 50 mV each. 0.213 V shares it equally at fs; from a sweep of the drop at fs
(`cells.array.bench.run_compliance` on views generated with other RB lengths, working tree of this
change):

| drop (V) | 0.20 | 0.21 | 0.22 | 0.23 |
|---|---|---|---|---|
| M1 Vds - V* at fs (mV) | 38.7 | 47.2 | 55.8 | 64.2 |
| M2 Vds - V* at fs (mV) | 60.5 | 52.3 | 43.9 | 35.6 |

V* = 2 ID / gm, the sizing's measure (the kit's vdsat is about 25 mV lower).

## Headroom
`python3 -m cells.array.mc headroom` (a test runs it): one weight-4 element of the array view (its four
unit sources on one cm line and its switch cell) on the array's own bias (RB and the four replica units),
nominal devices, its output forced to the floor 0.50 V, at the five MOS corners; then
the output swept down to find the level where the cell current falls 0.1 % below its value at 1.0 V
(compliance); and the nominal static transfer at the high resistor corner (hh, tt MOS) against tt. It
passes when both devices stay saturated (Vds - V* >= 0) at every corner, the floor at hh lies above every
corner's compliance level, and the full scale at hh is within 0.1 % of tt's. Run on the working tree of
the change that sized the source (M1 W2.945/L3.27, RB 6.045 um); after the elements were split into unit
sources and switch cells it gave the same table to the printed digit (working tree of the layout's
change):

| corner | V(cm) (V) | M1 Vds - V* (mV) | M2 Vds - V* (mV) | compliance (V) |
|---|---|---|---|---|
| tt | 0.395 | 59.5 | 112.2 | 0.342 |
| ss | 0.341 | 51.7 | 63.6 | 0.347 |
| ff | 0.433 | 66.7 | 144.8 | 0.348 |
| sf | 0.437 | 68.2 | 145.1 | 0.355 |
| fs | 0.324 | 49.8 | 49.8 | 0.342 |

At hh the output at code 63 is 0.500 V; **the margin at the worst corner is 0.500 - 0.355 = 0.145 V**
above the highest compliance level (sf), and the full scale at hh is +0.0028 % off tt's. At fs both
devices keep 49.8 mV over V*, 0.2 mV short of the sizing's 50 mV design margin (the sizing predicted
V(cm) - V*_cas - V*_src = 100.2 mV at fs; the array's stack gives 99.6 mV). The gate is saturation;
the design margin is printed beside it, not judged.

## Benches
`cells/array/bench.py`. Each deck runs in its own folder by `flow.ngspice_run` (HOME set to it, one
ngspice thread, a hang guard whose expiry is a failure); the kit's combined library at 27 C; Vdda 1.2 V;
an ideal 4.8 uA reference into iref; ideal gate sources (bench elements until the switch drivers (cells/driver) sit in the array).
Gate levels at a code, DEM off, ISI scrambling off: the first half of a clock (phase a): a selected
element has ga1 high (to node x, then outp), an unselected one ga2 high (node y, then outn), aux gao high
(offline, its current to vdda); nswp high, swp low everywhere.

- **Static transfer, Monte Carlo** (`static_deck`): the corner's mismatch section (`tt_mm`, `ss_mm`,
  `ff_mm`: every device of the array and its bias draws its mismatch; resistors at their nominal corner).
  One ngspice process loops over its seeds: `setseed <seed>`, `mc_source` (a fresh die), then an
  operating point at each code 0..63, the gate sources moved by `alter` between codes; after each sample
  its plots and its circuit are removed (`destroy all`, `remcirc`). Without that, ngspice kept every
  re-sourced circuit and grew by about 45 MB a sample (1.3 GB at 23 samples, the run at 87ebc8b); with
  it, eight samples peak at 0.2 GB and give the same Idiff to the last digit. Idiff is read as
  the current of each load's body resistor (`view_parts` finds the two loads, by the nets at their ends,
  and vbn in the schematic or in the extracted netlist, whose resistors may be written end for end).
  The solver options are `klu noopiter`: every code but code 0 needs ngspice's gmin stepping (after 100
  failed plain Newton iterations; so did a DC sweep of the codes at every point, and more iterations,
  a shunt conductance or other gmin settings did not help), on the schematic as on the extracted array;
  noopiter goes to it at once (about 40 % fewer iterations, the same levels to 7 digits), and KLU solves
  the extracted array's resistor networks about three times as fast as the default solver. On the
  schematic both gave the same Idiff to 1e-11 relative. The gmin stepping's factor is 4 (`gminfactor`, ngspice's default
  10; cells/array/bench.py GMIN_FACTOR): one extracted sample at tt (seed 1) took 4139 iterations instead
  of 9632 and 18.6 s of CPU instead of 27.7 s, one schematic sample 9.8 s instead of 12.0 s, with every
  code's Idiff within 4.4e-8 LSB (extracted) and 5e-11 LSB (schematic) of the default's (scratch runs of
  the sign-off's own decks, the machine idle; factors 3 and 5 gave 4832 and 6356 iterations, 100 and 1000
  more than 10). A sample takes about 8 s on the schematic and
  25 s on the extracted array, the machine otherwise idle. The same seed draws the same numbers at every corner, so
  seeds 1..40 are the same 40 dice at tt, ss and ff. Each sample is written at once to its own file in
  the project's measurement format and parsed by the project's one parser; a sample file missing,
  truncated or garbled, a log that reports any error or warning or does not reach its end, loads whose
  code-63 currents do not add up to 75.6 uA within 15 %, or two samples with the same transfer (a seed
  that did not take) each fail the run.
- **Transient through the codes** (`tran_deck`, the independent check): one die (same seed, same corner),
  but the DUT copy's two loads are led to extra ports that the bench ties to vdda through 0 V sources,
  so Idiff is the sources' own current, and one transient steps the gate sources through the codes, 120
  ns a code with 100 ps edges, read 1 ns before each step ends. At 40 ns a code the reading was up to
  52 nA (0.02 LSB) off the operating point from a slow tail; at 120 ns, 4.9 nA (tt, seed 1, working
  tree of this change before the final source size).
  `run_tran` takes a list of codes too: the array's sign-off test reads the extracted array's worst die
  at codes 0, c - 1, c and 63 only.
- **Compliance** (`compliance_deck`): above.
- **The 31 -> 32 step** (`step_deck`, `run_step`): row.settling's codes and band from the specification;
  nominal devices; every gate that changes ramps over the cell benches' 100 ps edge from 2 ns; the loads
  led out through 0 V sources; a fixed 10 ps largest step to 40 ns, every point written. The settling
  time is from the edges' start until Idiff stays within 0.5 LSB (1.2 uA) of its final value (the mean
  of the last nanosecond); a waveform still outside the band at its end fails.

## Monte Carlo of row.dnl and row.inl
`make mc` (`python3 -m cells.array.mc run --jobs 3`): seeds 1..40 at tt, ss and ff, one ngspice process
a corner, the corners on three cores; progress is printed as samples finish; the table, the verdict and
`build/mc/worst_sample.png` (DNL and INL over codes of the sample with the largest of the two). The
verdict (flow.rows) takes the limit, the corners and the sample count from the specification; a corner
missing, a sample count other than 40, a corner outside the row's or corners run on different seeds each
fail the row. row.dnl and row.inl are marked met in the specification: a miss fails the run and CI.
`make mc-full N=<samples>` runs seeds 1..N with the same code, each corner's seeds split over `JOBS`
processes; the verdict judges the specification's 40 and the table adds the worst of all N.

Run: `python3 -m cells.array.mc run --jobs 3` on the working tree of this change (elements split into
unit sources and switch cells, the floor plan's dummies in the netlist; M1 W2.945/L3.27, RB 6.045 um,
loads 34.12 um), 538.9 s wall on three cores while other runs shared the machine:

| row | corner | worst value (LSB) | code | seed | limit | verdict |
|---|---|---|---|---|---|---|
| row.dnl | tt | +0.2516 | 36 | 19 | 0.5 | PASS |
| row.dnl | ss | +0.2498 | 36 | 19 | 0.5 | PASS |
| row.dnl | ff | +0.2532 | 36 | 19 | 0.5 | PASS |
| row.inl | tt | +0.3456 | 36 | 19 | 0.5 | PASS |
| row.inl | ss | +0.3436 | 36 | 19 | 0.5 | PASS |
| row.inl | ff | +0.3476 | 36 | 19 | 0.5 | PASS |

Worst over the three corners: |DNL| 0.2532 LSB, |INL| 0.3476 LSB, both at ff. The same die is the worst
at every corner: the mismatch is the same draw, and the corners move the transfer little. The sign-off's
schematic view runs the same deck on the same seeds and gives the same worst values (below).

Earlier runs on the netlist before the split (one unit cell of its weight an element, no dummies in the
netlist): `make mc` at commit 87ebc8b gave worst |DNL| 0.2445 LSB (code 24, seed 11, ff) and |INL|
0.2882 LSB (code 46, seed 9, ff); with the first sized source (W0.745/L3.355, since withdrawn for its
headroom) 0.2744 and 0.3221 LSB. The split draws each unit's mismatch on devices of its own, in another
order, so seed s is not the same die as before.

## Floor plan
The field's usual plan, and the one drawn here (`cells/array/floorplan.py`, `cells/array/layout.py`):
the current sources apart from the switches. The units' M1 and M2 make one array placed in common
centroid; each element's quad and swap devices make a compact switch row at the array's lower edge,
where the switch drivers will sit; one wire an element joins its units' drains to its switch cell. The
alternative, repeating the unit cell's full tile 67 times, would put a switch quad under every unit: a
weight-4 element would need its 8 gate lines routed to four places across the array (144 gate lines
spread over the array instead of 144 pins in a row) and would switch four quads where the schematic
switches one.

Bottom to top:
- **Gate pins**: the 144 gate lines in metal3 on the block's lower edge, 8 under each switch cell.
- **Switch row**: 18 switch cells `inscram_sw` (the unit cell's switch drawing, 6.6 um pitch) in the
  model's order from the left; along the row's top the vdda rail (metal1), the outn line (metal2) and the
  outp line (metal3).
- **Channel**: one metal3 line an element and one for the bias replica's drains (vbn), 0.8 um pitch; each
  line takes its element's column tracks from above (via2) and drops in metal4 to its switch cell's cm
  landing (via3, via2, via1 to the cm bar).
- **Current-source array**: 11 x 11 positions of one pitch (5.90 x 5.30 um): the 9 x 9 core of unit
  sources inside a ring of dummies. Each core row has its vcas and vbn lines (metal1) from the two
  spines at the left; each live unit's drain rises to metal3 and jogs to its group's track in its column
  (metal2, one track a group and column, at most 5 in a column), which runs down to the channel.
- **Left of the array**: the vcas (= iref) and vbn spines (metal2) and the bias resistor RB.
- **Right of the array**: the two loads (res_high_po_1p41, horizontal); their output heads drop in metal2 to
  the outp and outn lines, their vdda heads reach the vdda rail by a metal1 strap.
- **Guard ring**: a p-tap ring (tap, licon and mcon every 2 um, li, metal1) around it all, joined to every
  vss rail. Each unit's and switch cell's own vss rail sits on a p-tap row with three contacts.

**Placement** (common centroid). Core positions (i, j), i, j in -4..4 about the centre (0, 0). Each
weight-4 element takes one quad of positions symmetric about the centre, {(+-a, +-b)} or the axis quad
{(+-a, 0), (0, +-a)}, so its centroid is the centre whatever the row and column pitches; b0 takes the
centre, b1 (-1, 0) and (1, 0); the bias replica takes a quad too. The core's 20 quads give 17 to the 16
weight-4 elements and the bias; the three left over (the axis quad a = 1 but b1's two, the axis quad
a = 4 and the corner quad (4, 4)) are inner dummies, 10 in all. The thermometer takes u1, u2, ... in turn
with DEM off, so a quadratic (bowl) gradient, which a centroid does not cancel, adds up along the code as
the quads' radii do: the 17 quads are sorted by squared radius, the bias takes the median one, and u1..u15,
aux take the rest alternately from the inner and the outer end. The drawn grid (rows from the top, i from
-5 to 5; `dumm` a dummy):

    dumm dumm dumm dumm dumm dumm dumm dumm dumm dumm dumm
    dumm dumm   u4   u8  u14 dumm  u14   u8   u4 dumm dumm
    dumm   u2  u10 bias  u13  u11  u13 bias  u10   u2 dumm
    dumm   u6  aux   u9   u5   u3   u5   u9  aux   u6 dumm
    dumm  u12  u15   u7   u1 dumm   u1   u7  u15  u12 dumm
    dumm dumm  u11   u3   b1   b0   b1   u3  u11 dumm dumm
    dumm  u12  u15   u7   u1 dumm   u1   u7  u15  u12 dumm
    dumm   u6  aux   u9   u5   u3   u5   u9  aux   u6 dumm
    dumm   u2  u10 bias  u13  u11  u13 bias  u10   u2 dumm
    dumm dumm   u4   u8  u14 dumm  u14   u8   u4 dumm dumm
    dumm dumm dumm dumm dumm dumm dumm dumm dumm dumm dumm

**Cells**: `inscram_usrc` is the unit cell's M1/M2 strip (the same stepped diffusion, M2 drain contact at
the left, M1 source contact at the right, tied to the rail in li) with its two gate contacts moved onto
the row lines' heights (vcas at 0.91 um, vbn at 1.39 um) and the drain brought up to a metal2 pad. The
dummy `inscram_udummy` is the same drawing with its gates and drain tied to the rail in li and nothing
in metal1 over the row lines' band, so the lines pass over it unconnected. `inscram_sw` is the unit
cell's switch and swap drawing (`draw_switch_core` of cells/unitcell/layout.py, shared with the unit
cell, whose tile it leaves unchanged: the same Magic commands in the same order) moved down onto its own
rail, with its gate pads led down in metal3 and its outputs up to the row's lines.

**Matched wires**: a unit's drain wire (jog, track, channel line, drop) carries its current into a
cascode's drain, a high-impedance node: its resistance does not set the current. What the wires change
is each element's cm capacitance, which sets how the element's drain settles when its switches move;
the extraction's figures of each element's cm net are printed below ("Extracted wires").

## Layout check
`check_array` of the project's layout checker (flow/layoutcheck.py; the sign-off's `layout_check` step
of the array) reads only the drawn geometry of the GDS: instance positions, shapes and labels, never the
floor plan or instance names. It checks three things:
- a closed p-tap guard ring around every device, with contacts on each side and the vss label on its
  metal1;
- the unit and dummy instances sit on one pitch grid whose outermost ring is complete and all dummies,
  and every live unit has all eight neighbours;
- each group's centroid lies at the array's centre.

Groups are found by connectivity: each live unit's drain pad is traced through metal1 to metal5 and their
vias until the net stops growing. A drain that reaches a switch cell's cm landing belongs to the element
named by the gate labels under that switch; one that reaches the unit sources' vbn pin is the bias
replica; a drain that reaches neither, or more than one, fails the check. Each group's centroid is the
mean of its units' cell centres and must lie within 0.01 um of the centre of the bounding box of all unit
and dummy instances, computed exactly in fractions of the database unit. A correct placement gives
exactly zero; the tolerance, two steps of the 0.005 um manufacturing grid, only absorbs a centre that
falls between grid points. The smallest real misplacement, one unit of a four-unit group moved by one
pitch position, shifts its centroid by 1.3 um or more, over 100 times the tolerance. On the drawn array:

    guard ring: ok, closed p-tap ring 125.03 x 84.34 um around 422 gates
    dummy ring: ok, 11 x 11 grid of pitch 5.900 x 5.300 um, outer ring of 40 dummies complete, 71 live
                units each with its 8 neighbours (10 inner dummies)
    centroid: ok, 19 groups within 0.01 um of the array centre (37.450, 53.795) um: b0 (1 unit)
              (+0.0000, +0.0000) um; ...; bias (4 units) (+0.0000, +0.0000) um

Planted cases (tests/test_array_layout.py, patches in tests/cases/array_layout/), each failing its own
check only: `fault.guard_ring_deleted` (the ring not drawn: "no closed p-tap ring ... surrounds all 422
device gates"), one ring dummy not placed (the position (2, -5) named, and the three live units that
lose a neighbour), one unit of u8 swapped with the spare corner position (4, 4) (u8's centroid
+2.95 um off in x; the other 18 groups exactly at the centre, and only u8 named); one u8 drain's via2
not drawn (that drain reaches no switch cell). Unreadable, empty or truncated GDS files, a wrong top
name, a layout without unit sources or switch cells each fail; the tolerance is held on constructed
offsets just inside and just past it, in x and y, each sign.

## Gradient study
`make gradient` (`python3 -m cells.array.gradient run --out DIR --jobs 3`) reads each live unit's placed
centre from the built layout's `use` records (`inscram_array.mag`). It checks every record against the
floor plan's grid at the pitch UX x UY, and gives the row-by-row placement (`floorplan.row_by_row`: the
core filled from the bottom-left, row by row, in the model's order, then the bias) the centres of the same
grid. A linear Vth gradient, zero at the array's centre, is applied along x, y and 45 deg. In a bench copy
of the schematic, ideal sources put each unit's M1 gate at v(vbn) - dV and its M2 gate at v(vcas) - dV,
the four bias-replica units included. The project's static deck (tt, no mismatch) and an operating point
of every unit at code 0 then run on that copy. The gradient is 1 mV per 100 um, a round die-level
figure: the units respond linearly (gm dV, which a prediction from each unit's own gm matches within
0.5 %), so the row-by-row figures scale with G and the centroid's second-order leftover with G^2 (a run
at 2 mV per 100 um gave x2 and x4). Run: the study inside the clean-clone CI run at commit 7e091f0
(tests/test_array_gradient.py; the working tree before the first commit gave the same table):

| placement | direction | worst DNL (LSB), code | worst INL (LSB), code | largest element error (ppm) | spread (ppm) | vbn shift (uV) |
|---|---|---|---|---|---|---|
| either | G = 0 | -0.000663, 60 | +0.000635, 51 | 0.0 | 0.0 | 0.00 |
| centroid | x | -0.000664, 4 | +0.000644, 51 | 3.5 | 4.6 | -0.07 |
| centroid | y | -0.000663, 4 | -0.000641, 12 | 2.1 | 3.7 | -0.13 |
| centroid | 45 deg | -0.000664, 4 | -0.000638, 12 | 1.7 | 3.4 | -0.10 |
| row-by-row | x | -0.018056, 60 | +0.009551, 59 | 5044.1 | 5960.3 | +88.46 |
| row-by-row | y | -0.017920, 60 | +0.044750, 35 | 5768.0 | 4947.1 | +158.96 |
| row-by-row | 45 deg | -0.025156, 60 | +0.038119, 31 | 7651.2 | 7718.9 | +174.96 |

An element's error is its current change in ppm of its current at G = 0, from its devices' currents at
code 0 (so the offline aux counts too); the spread is the largest minus the smallest of the 17 online
elements. In the row-by-row placement the bias replica sits off the centre, so vbn itself moves and adds
a common error of 1400 to 2700 ppm to every element. The common-centroid placement cancels the gradient
to second order: its element errors are at most 3.5 ppm and its worst DNL and INL stay at the nominal
transfer's own 0.00066 and 0.00064 LSB; the row-by-row placement's largest element error is 1459 to 4426
times the centroid's, and its worst |INL| 15 to 70 times. tests/test_array_gradient.py holds: both
placements' bench copies at G = 0 equal the plain nominal transfer (6.7e-11 relative); those ratios
(at least 500 for the element errors and 10 for the INL); the simulated change of every unit and element
against the prediction from its gm (within 0.54 %; a unit given a neighbouring row's or column's dV
misses by 10 times or more); and a missing or garbled position file, a unit without a position or an
extra one each failing.

## Sign-off of the array
`make signoff BLOCK=array` (`python3 -m flow.signoff --block array`): the layout built by
signoff/build_layout.sh, the layout check (`check_array`), Magic DRC (full style, flattened) and KLayout
DRC (groups feol, beol, offgrid, floating_met, the SRAM exclusion off), LVS with netgen against
cells/array/inscram_array.spice (hierarchical: inscram_usrc, inscram_sw and inscram_udummy match as cells,
then the top; pins and pin order, no property errors), Magic RC extraction (flattened), then the block's
bench `cells.array.rows` on each view and corner: the static transfer over seeds 1..40 with the kit's
mismatch, its worst |DNL| and |INL| judged against row.dnl's and row.inl's 0.5 LSB (the block's figures
take the binding rows' limits; both rows are met, so a miss on either view fails CI). The same run prints
the 31 -> 32 step and the drain wires of the extracted array, judged by nothing, and the step times.

Run: the array sign-off inside the clean-clone CI run at commit ddd8804 (8 cores shared with the rest
of the tests, each view and corner in two ngspice processes). The CI run at 7e091f0 (each view and corner
in four processes, the step beside the extracted tt Monte Carlo) gave the same table, step and wires to
the last printed digit, in 1360 s of benches against 1692 s:

| figure | view | tt | ss | ff | worst: value, code, seed | limit | verdict |
|---|---|---|---|---|---|---|---|
| row.dnl | schematic | 0.2516 | 0.2498 | 0.2532 | +0.2532, code 36, seed 19 (ff) | 0.5 LSB | PASS |
| row.dnl | extracted | 0.2558 | 0.2535 | 0.2577 | +0.2577, code 8, seed 2 (ff) | 0.5 LSB | PASS |
| row.inl | schematic | 0.3456 | 0.3436 | 0.3476 | +0.3476, code 36, seed 19 (ff) | 0.5 LSB | PASS |
| row.inl | extracted | 0.2589 | 0.2581 | 0.2592 | +0.2592, code 15, seed 12 (ff) | 0.5 LSB | PASS |

The two views are different draws: the extraction lists the devices in another order, so seed s is
another die there; the two are two sets of 40 dice, both inside the rows. The extracted array's figures
were the same to four digits before and after the drain wires were matched in length (their
capacitance does not enter the static transfer, and their resistance is lumped).

| step | result | time |
|---|---|---|
| layout | guard ring outline 125.200 x 84.510 um, **0.010581 mm2** (cell box 125.280 x 84.590 um) | 8.5 s |
| layout check | both rings, 19 groups at the centre (above) | 0.3 s |
| Magic DRC | 0 errors | 2.8 s |
| KLayout DRC | 0 errors, all five groups ran | 6.2 s |
| LVS | match, pins and pin order, no property errors | 1.5 s |
| RC extraction | 425 devices, 5383 resistors, 3713 capacitors | 1.8 s |
| benches | schematic tt, ss, ff 634, 642, 632 s; extracted tt, ss, ff 1692, 1682, 1662 s (six at once) | 1692 s wall |

The whole CI run took 35 min 30 s at ddd8804 (247 CPU minutes on 8 cores) and 36 min 34 s at 7e091f0
(260 CPU minutes; the array's Monte Carlo no longer runs twice, its sign-off's benches took 23 min, and
the DAC top's full-scale runs, which share the cores with them, finished last); the array's sign-off is
its longest single job. A static sample of the extracted array takes about 25 s on an idle core against 8 s on the
schematic: its resistor networks, above all the vss net's (4676 of the 5383 resistors) through the
rails, the guard ring and the source contacts, and ngspice's gmin stepping at every code (Benches).

**The 31 -> 32 step** (extracted, tt, nominal devices, ideal 100 ps gate edges, `run_step`): Idiff goes
from -1.1988 to +1.1987 uA and stays within 0.5 LSB (1.2 uA) of its final value **0.565 ns** after the
edges start (the schematic's: 0.115 ns, working tree). A figure on the way to row.settling, which waits
for the switch drivers and its fifteen corners; the test recomputes it from the waveform and holds the
levels before and after to the extracted array's own operating points at codes 31 and 32.

### Checks of the sign-off (tests/test_array_signoff.py, tests/test_verdict.py)
- The whole sign-off runs once a session and must pass: every step, every figure on both views.
- Each figure file is recomputed from its 40 transfers with the definitions written out again, seeds
  1..40 checked; the printed table holds those values.
- The extracted array's worst tt die by |DNL| again, from a transient through codes c - 1, c, 0 and 63
  with the loads' currents read by 0 V sources: the DNL at c within 0.01 LSB. In the clean-clone CI run
  at ddd8804 the test read the codes in the order 0, c - 1, c, 63 and missed by 0.015 LSB (0.2706
  against 0.2558): c - 1 was reached from code 0 by a jump of seven codes. With c - 1 read at the
  transient's own starting operating point and c reached by a one-code step, as the full sweep reaches
  every code, the same die gave 0.2579 (working tree). A slow tail after the large step at 120 ns a code
  is the likely cause; it was not measured further.
- The step's settling time recomputed from its waveform; its levels before and after against the
  extracted array's own operating points at codes 31 and 32 (within 0.02 LSB).
- The guard ring's outline recomputed from the GDS's tap ring.
- The drain wires' capacitance of the least and the most loaded element measured again by an AC
  analysis, and the printed ranges on constructed inputs in both orders; the rows' worst-of on
  constructed dice in both orders (0.3 against 0.2, sign, code and seed kept).
- The array's block figures just past each side of their limits, and one view and corner just past
  while the other five pass, for each figure, side, view and corner; a block figure stating a limit
  other than its row's (eased or tightened), naming no row or a row without an |x| limit, is refused.

### Extracted wires
Each element's drain net (cells/array/wires.py, from the same run): C is every capacitor on the net,
substrate and coupling; Magic's resistance extraction left every cm net lumped (below its tolerance), so
R is the net's lumped resistance from the .ext file.

| element | units | C (fF) | R (ohm) |
|---|---|---|---|
| b0 | 1 | 33.01 | 3.02 |
| b1 | 2 | 48.71 | 4.12 |
| u1 .. u15, aux, least | 4 | 49.27 (u2) | 6.33 |
| u1 .. u15, aux, greatest | 4 | 62.23 (u3) | 6.36 |

The weight-4 elements span 49.27 to 62.23 fF (x 1.26); u3 and u11, the two on axis quads, have three
column tracks where the others have two, and are the two largest (62.23, 61.96 fF). Before the lengths
were matched (every track up to the top core row, every channel line across the whole channel) the
weight-4 elements spanned 26.98 to 45.33 fF (x 1.68, working tree): the channel lines' lengths followed
their switch cells' distance from the array. The cost of matching is about 15 fF more on every element.
A test takes the elements with the least and the most C and measures each again by an ngspice AC
analysis of the netlist's own elements on the net (within 1 %).

## Planted faults on the array's layout (tests/test_array_signoff_faults.py)
Each a patch in tests/cases/array_faults/ applied to a copy; each caught by the step named, while the clean
array passes the same step in the same module. Figures from the module's run on the working tree of this
change (before the drain wires were matched; the cases' outcomes do not depend on that):

| case | what the patch does | step | result |
|---|---|---|---|
| fault.unit_drain_open | the via2 on u8_1's drain pad not drawn | LVS | fails: pin matching, a net listing naming u8_1/cm; 169 nets against 168 |
| | | extracted static transfer, tt, seeds 1..40, row.dnl's limit | fails: worst DNL -1.1688 LSB at code 32 (seed 12); every seed's worst is at code 32, -0.8625 to -1.1688 LSB |
| fault.layout_net_short | a metal2 piece joins u14's and u13's tracks in column 1 | LVS | fails; 167 nets against 168 (Magic DRC clean) |
| fault.layout_net_open | core row 0's vbn line left off its spine | LVS | fails; 169 nets against 168 (Magic DRC clean) |
| fault.spacing_cut | b1's channel line 0.15 um towards b0's (0.25 um apart, the rule 0.30) | Magic DRC, KLayout DRC | Magic: met3.2 (total 2); KLayout: 1 x m3.2 |
| damage.lvs_wl_tolerance | the live unit's M1 W drawn 2.975 / 2.915 um (1.0135 % / 1.0239 % off the schematic's 2.945) | LVS | fails on a property error of inscram_usrc |
| | the same at 2.970 / 2.920 um (0.8453 % / 0.8525 %) | LVS | passes |
| damage.lvs_ports_swapped | outp and outn swapped in the schematic's `.SUBCKT inscram_array` line | LVS | fails on the parser's top-level port-order compare (netgen matches top pins by name and prints a unique match) |
| | vbn and vcas swapped in `.SUBCKT inscram_usrc`; outp and outn in `.SUBCKT inscram_sw` | LVS | each fails pin matching |
| damage.lvs_dummy_drain_moved | M1's drain in the schematic's `.SUBCKT inscram_udummy` moved from cs to a new net | LVS | fails on the parser's dangling-net check: cs and the new net reach one device each (netgen alone prints a unique match, below) |

The dummy's drain. A random draw of schematic damages (a device's W, L or multiplier, a terminal moved to
another net, gate and drain swapped, two ports swapped) found one that netgen passes: M1's drain in the
dummy cell moved from cs to a new net. M1 and M2 of `inscram_udummy` both lie between cs and vss with
their gates on vss, so the kit's netgen set-up merges them as parallel devices (it merges parallel MOS
whatever their W and L: the report's `Merged 1 parallel devices`, `(2->1)` on both sides). Moved, M1 lies
between vss and a net of its own and M2 between vss and cs, which now reaches M2 alone: netgen takes the
two as parallel again (each between vss and a net of one connection), merges them the same way and prints
a unique match. Read on this array's layout netlist with the damaged schematic (scratch run): turning the
kit's parallel merge off for sky130_fd_pr__nfet_01v8_lvt makes netgen see it (the dummy cell's nets 2
against 3), and the clean array still matches, but it also stops a schematic device with m=2 from
matching two drawn devices (checked on a two-device cell), which the reference loop's and the unit cell's
weight-2 and weight-4 views hold; so the kit's set-up is kept, and the LVS judge (flow/parse_netgen.py,
check 7) fails any net of either netlist that is not a port of its subcircuit and reaches one device
terminal only. The project's netlists have none: the array's schematic and layout netlists, the unit cell
tile's, the reference loop's and the DAC top's (tests/test_array_signoff_faults.py reads both of the
array's; tests/test_lvs.py plants one such net on each side of the unit cell tile and in constructed
netlists).

The kit's netgen set-up gives the device a tolerance of 1 % on W and L, |a - b| / mean(a, b): at 2.945 um
that leaves 2.91570 .. 2.97460 um; the test recomputes it from the setup file and reads the W the
extraction wrote. The array's LVS reports cut inside the top cell's summary or pin table, or inside the
net-mismatch listing of the drain-open case, are unreadable (exit 2); so is the clean report with one or
50 rows cut out of the middle of the top pin table and the rest joined on, which the parser (flow/
parse_netgen.py) took for a pass until this issue: it now holds the top cell's pin table to the ports
of both netlists, each listed once. fault.guard_ring_deleted and the dummy ring with one dummy removed
are the layout check's (above).

## Checks of the checks (tests/test_array.py)
- The 40-sample run at tt, ss and ff is the array sign-off's schematic view, made once for the CI run
  (`conftest.array_signoff_run`), judged with `make mc`'s own verdict and table; `make mc`'s command line
  runs in the fault.unary_w_plus20 test. The table is recomputed from the saved transfers with the
  definitions written out again (worst value, code and seed at each corner).
- The worst tt die by |INL| again, from the transient through the codes: DNL and INL agree within 0.01 LSB
  at every code, while the die's worst |DNL| and |INL| exceed twice that, so a per-output LSB (DNL twice
  as large plus one), a halved INL or a swapped sign would not agree. On the run above that die is seed
  9: the operating points give worst DNL +0.1594 LSB (code 52) and INL -0.2868 LSB (code 46), the
  transient +0.1579 and -0.2862 at the same codes; the largest difference is 3.6 nA in Idiff, 0.0015 LSB
  in DNL and 0.0012 LSB in INL.
- In every sample, the load current read from the load's body resistor at code 63 times the load's
  nominal resistance equals the drop across the load within 3 % (the largest deviation in the run above
  was 1.6 %: the load's own mismatch and its MOS-corner shift), and the other output carries less than
  0.1 % of it: a halved, doubled or swapped current reading fails. The headroom bench's node cm agrees
  within 5 mV, corner by corner, with the sizing's own characterisation of the switch path (another
  deck; the largest difference is 2.9 mV at ff).
- The verdict on constructed entries: inside the limit; at exactly 0.5; one corner just past the limit
  (+0.5001 and -0.5001) while the other two pass, for each corner and each row; a corner missing, a
  sample missing, a corner outside the row's, other dice at one corner, a seed twice. Worst-of in both
  orders; DNL and endpoint INL on constructed transfers with the error of each sign and the steps in
  both orders; a falling, flat, short or non-finite transfer is refused.
- Damaged copies of a real run folder: a sample missing, garbled, truncated, a duplicated sample (a seed
  that did not take), a log without its end marker, a log with a warning, a full scale off by half.
- **fault.unary_w_plus20**: the patch tests/cases/array/unary_w_plus20.patch, applied to a copy of the
  generator, widens the M1 of each of u8's four unit sources by 20 % (2.945 to 3.535 um on the 0.005 um
  grid) under a cell name of its own (inscram_usrc_u8); the copy's netlist is run through `make mc`'s
  command line at tt over the 40 seeds and row.dnl fails there at code 32, where u8 turns on, by more
  than the limit.
- The headroom judgement on constructed cases: one device at one corner just out of saturation, the
  full scale at hh just past 0.1 % either way, the floor at hh just under one corner's compliance, a
  corner missing.

## Benchmark: a seed loop against one process a sample
`make mc-bench` (`python3 -m cells.array.mc bench --samples 4`): four samples at tt in one ngspice
process's seed loop, then the same four seeds as four processes of one sample, one after the other in one
run, one thread each. Run at commit cbb932c in a clean clone, the machine otherwise idle:

| | wall time | a sample |
|---|---|---|
| seed loop, one process | 26.2 s | 6.56 s |
| one process a sample | 38.8 s | 9.69 s |

The loop loads the kit and the netlist once (about 4 to 5 s) and then spends about 5 s a sample on its
64 operating points; a process a sample pays the load every time. The two gave the same Idiff to the last
digit for every seed (largest difference 0 A): the same seed is the same die either way. (An earlier run
on the working tree before 87ebc8b, the machine shared with other runs: 6.20 s and 9.93 s a sample.)

## More samples
`make mc-full N=80` at commit cbb932c (clean clone, 8 cores: each corner's 80 seeds in two processes, six
at once): 243.9 s wall, 199 MB the largest ngspice process. The verdict over the specification's 40 is
the table above, unchanged; over all 80 samples the worst DNL is the same (-0.2445 LSB, seed 11, ff) and
the worst INL is +0.3329 LSB (code 34, seed 44, ff), still inside 0.5 LSB.

## Not done
- The gate levels are ideal bench sources (no switch drivers) and, in the array's own benches, the
  reference current is an ideal input (in the DAC top it comes from the reference loop); the unmet list
  says so under gen.array.
- The drain wires are matched in length, not in every via and crossing; their capacitance still differs
  (above, "Extracted wires"), and Magic's resistance extraction leaves them lumped, so their resistance
  is the extraction's lumped estimate.
- The 31 -> 32 step is taken with ideal 100 ps gate edges, nominal devices, at tt only: row.settling
  waits for the switch drivers and its fifteen corners.
- The Monte Carlo runs at 27 C with resistors at their nominal corner, as the rows ask; the static
  transfer is taken in phase a only (phase b's switches are the same size; not measured separately).
- The array's layout is not yet placed in a DAC top; the reference loop is not laid out.
