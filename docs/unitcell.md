# The unit cell

## Definitions
From "An ISI Scrambling Technique for Dynamic Element Matching Current-Steering DACs" (the second paper
of the dissertation on ISI in DEM DACs), Section III: the LSB is the differential step. Idiff = Ip - In
moves 2.4 uA per code, made of two 1.2 uA halves: the weight-1 cell's 1.2 uA leaves one output and joins
the other. A weight-k cell carries k x 1.2 uA. Full scale is the differential span
Idiff(63) - Idiff(0) = 63 x 2.4 = 151.2 uA; the encoder's cells carry 75.6 uA in all. Static figures
(DNL, INL, full scale) and the 31 to 32 step are taken with DEM off. Every figure of the project uses
these definitions (spec/inscram.yaml, `definitions`).

## Circuit
The current-steering cell of the same paper, Section III, adapted to 1.2 V (cells/unitcell/gen.py, view
cells/unitcell/unitcell.spice). Every device is nfet_01v8_lvt.

| device | role | W/L (um), weight 1 | weight k |
|---|---|---|---|
| M1 | source, gate vbn | 2.945 / 3.27 (sized by code, "Sizing the current source") | W x k |
| M2 | cascode, gate vcas | 2 / 0.5 | W x k |
| M3A, M3B | switches to node x (gates ga1, gb1) | 0.5 / 0.15 | same |
| M4A, M4B | switches to node y (gates ga2, gb2) | 0.5 / 0.15 | same |
| M5A, M5B | switches offline, to vdda (gates gao, gbo) | 0.5 / 0.15 | same |
| M6, M9 | swap level, straight: x to outp, y to outn (gate nswp) | 0.5 / 0.15 | same |
| M7, M8 | swap level, crossed: x to outn, y to outp (gate swp) | 0.5 / 0.15 | same |

- Quad switching: phase a switches conduct in the first half of the 20 ns clock, phase b switches in the
  second half, so at each edge exactly one switch turns on and one turns off, whatever the data.
- Offline: M5A/M5B carry the current to vdda, away from both outputs; the ISI-scrambling swap toggles only
  while the cell is offline (the paper's Section II protocol, in the reference model and the RTL).
- Weight k: k unit source and cascode devices in parallel (m = mult = k), each of the weight-1 size, and
  the weight-1 switches. The paper widens the source and cascode k times for its weights 2, 4 and 8;
  in this kit a device k times as wide does not carry k times the current (+20.8 % per unit at weight 4,
  tt, docs/cosim.md "Weights"), while k unit devices do. One unary source at W +20 % moves that element
  by 0.8 LSB.
- Switch gates swing 0 to 1.2 V (VDDA). With the output at 0.6 V the conducting switch is in triode and
  the cascode M2 is the saturated device above the source.
- Swap devices: the paper keeps M6-M9 in saturation as output cascodes, with gates from an on-chip LDO.
  Here the swap gates swing 0 to 1.8 V from the digital supply, so M6-M9 are switches in triode
  while the output is low, and in saturation only near the top of the output range. What this does to output resistance: the cell's output resistance is that
  of the M1/M2 cascode stack (with the conducting switch in triode, and the swap switch's few kohm in
  series), without the extra cascode gain that saturated swap devices give; the paper reports its second
  version, with one more cascode level, as indistinguishable in measurement (Section III). It saves the
  fourth stacked saturation voltage that 1.2 V cannot spare: the design's measured starting points put
  the output floor with saturated swap devices at about 0.61 V, while the benches here hold the outputs
  at 0.6 V and the cell keeps its current there (cell.ion_error). The paper's trickle currents that keep M6-M10 out of triode are not used.
- Tile: the cell at the centre of a 3x3 grid of the same cell; the 8 dummies have every port at vss but
  vdda, and a p-tap guard ring at vss surrounds the grid, as the array will have them. LVS and
  extraction run on this tile; its schematic holds the dummies.

## Switch and swap device width
When a cell's current leaves an internal node (x or y), that node floats and charges up through the
swap device, whose current falls off in weak inversion as roughly n Vt Cx / t. The output current
therefore reaches the 1 % band (12 nA) after about n Vt Cx / 12 nA, some 3 ns per fF of Cx: this tail,
not a pole, sets `cell.settle`, and it scales with the capacitance of x and y rather than with any
device's drive. The switches and swap devices are therefore made narrow. Schematic runs of the settling
bench (`python3 -m flow.bench --view schematic --corner tt ss ff`, today `python3 -m cells.unitcell.bench`
with the same options; run folders build/b2 and build/w05 of the first issue's session; not committed)
gave:

| switch / swap W (um) | settle tt | settle ss | settle ff |
|---|---|---|---|
| 1 / 1 | 2.88 ns | 4.72 ns | 1.03 ns |
| 1 / 0.5 | 3.17 ns | 4.08 ns | 1.16 ns |
| 0.5 / 0.5 | 2.22 ns | 3.21 ns | 0.81 ns |

W = 0.5 um for both (the kit's minimum is 0.42 um) leaves margin at ss; the on current and steering
did not move (ion error within 0.05 %, leak 0.0006 %).

## Bias lines
The bench's vbn is a high-impedance node: the ideal 1.2 uA into the replica holds it through about
1/gm = 54 kohm (the sized source's gm/ID of 15.5 /V at 1.2 uA), with only the
live cell's gate on it. A first layout ran vbn beside the switch-gate
lines (0.99 fF from gbo in the RC extraction); each 1.2 V gate edge then kicked vbn by about 13 mV
and the extracted settling figure was 8.6 ns at every corner while the schematic met 5 ns. In the
array every cell's coupling adds on the shared vbn bus, so the layout keeps vbn and vcas away from
the switch and swap gate nets, and the settling bench keeps the undecoupled replica so that such
coupling shows in the figure.

## Sizing the current source
M1's unit size comes from code: cells/unitcell/sizing.py computes it from M1's matching need and its
headroom, the generator's defaults (`UnitCellParams.w_src`, `l_src`) and the layout script take it from
there, and tests/test_sizing.py holds each step. `python3 -m cells.unitcell.sizing` prints the whole
calculation. Every figure in this section comes from the working tree on top of commit e5a5b55 that
became commit 87ebc8b; the commands are given with each figure (HOME set to an existing folder for
ngspice).

**Why the first sized source, W0.745/L3.355, was withdrawn.** It judged the headroom at tt, ss and ff
only, but the cell has to stay saturated at all five MOS corners (the settling and supply rows are
judged at tt, ss, ff, sf and fs), and at fs the switch holds node cm lowest of all. It gave the source's
V* the whole of V(cm) - V*_cas, with no margin for either device (V* equal to its budget at ss). It was
sized to exactly the matching need although its own 4000-seed check measured the first-order formula
2.3 % low. And its floor used the benches' 7.9 kohm load (0.603 V at full scale, nominal) instead of the
array's load, whose length is set for a full-scale floor of 0.50 V at the high resistor corner. With the
tables below (`sizing.check_size(0.745, 3.355, ...)`), its V* and the cascode's together exceed V(cm) by
27 mV at ss and 30 mV at fs: the cascode or the source leaves saturation there and the cell current
moves with the output.

**1. Matching need: the unit sigma.** A virtual die gives each of its 67 unit source devices (b0 1, b1 2,
u1..u15 4 each, aux 4) a relative current error sigma_u x z, z ~ N(0, 1); a weight-k element's error is
the sum of its k unit draws. Its transfer is `dem_off_transfer` of inscram.model.linearity (DEM off, aux
offline), its DNL and endpoint INL are that module's `dnl` and `inl`. The binding rows ask |DNL| <= 0.5
LSB and |INL| <= 0.5 LSB on all 40 samples, so with p(sigma_u) the share of dice that pass both, the
chance that the 40 samples pass is p^40. Every element current is linear in sigma_u, so DNL and INL at
each code are s a / (d + s b) with d the ideal LSB and a, b fixed by the die's draws: monotone in s, and
each die has a critical sigma s* (closed form) below which it passes and above which it fails. A test
checks s* on 32 dice against linearity's own functions at s*(1 -+ 1e-6). 1,000,000 dice, seed 20260611
(`python3 -m cells.unitcell.sizing`, about 5 s):

| sigma_u | 2.5 % | 3.0 % | 3.5 % | 4.0 % |
|---|---|---|---|---|
| yield over 40 samples | 0.9999 | 0.9919 | 0.9145 | 0.6519 |

INL is the row that fails first. The measured starting points of the design give 0.994, 0.91 and 0.66 at
3.0, 3.5 and 4 %.

The yield target. The project's aim is a 1 % chance that its fixed set of 40 samples holds a die that
fails DNL or INL from source mismatch (0.99); the sizing asks **YIELD_TARGET = 0.999**, so that the aim
still holds with what the calculation leaves out: the first-order formula's error (step 6: measured 1.4 %
above the prediction at this size, 2.3 % at the withdrawn one, the tops of their 95 % intervals 3.6 % and
4.6 %), and the mismatch the dice do not draw: the cascode's (it reaches the current only through M1's
output conductance), the switches' (in series above the saturated cascode) and the bias replica's (one
for every cell of the array: a common error in full scale, which the trim takes, not in DNL or INL).
At the 0.999 need a sigma 4.6 % higher still yields 0.9968; the 0.99 need (3.032 %) would fall to 0.980
with the same error (a test holds both). With 1,000,000 dice the target lets 25 dice fail, so the
need is an order statistic of 25, not of a handful. The same seeds draw the same mismatch at every
corner, so the corners do not multiply the chance; gradients are for the array's layout and its own
Monte Carlo. The largest sigma_u with a yield of 0.999 is **sigma_u = 2.739 %**.

**2. A_VT, read from the kit.** The kit's nfet_01v8_lvt subcircuit (continuous/models_fet.spice of the
combined library) adds to delvto the term
`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)`;
the parameter is 5.456e-03 in continuous/models_global.spice, where `.option scale=1.0u` puts w and l in
um; the tt_mm section sets MC_MM_SWITCH = 1 and mismatch_factor = 1. sizing.py reads all four from
$PDK_ROOT at run time and fails when any is missing or changed in form (a kit path `nokit` fails):
**A_VT = 5.456 mV um**, sigma(Vth) = A_VT / sqrt(W L m) of m parallel unit devices, a Vth term only.
So sigma(I)/I = (gm/ID) x A_VT / sqrt(W L) for one unit device.

**3. Headroom at the five MOS corners, with a margin for each device.** At code 63 the lower output
carries 63 x 1.2 uA = 75.6 uA through its load. The load is the array's (cells.array.design):
res_high_po of width 1.41 um, drawn 34.12 um long, nominally 278.0 + 230.3 x 34.12 = 8136 ohm, its
length chosen so that the full-scale floor at the high resistor corner is 0.50 V. At its high corner the
load is larger by the kit's hh section over tt for res_high_po_1p41 (x1.1377) times that MOS corner's
own ratio for the same resistor (x0.9923 at ss, x1.0078 at ff, x1 at tt, sf and fs). From that floor the
current passes the swap device (W0.5/L0.15, gate at 1.8 V) and the conducting switch (W0.5/L0.15, gate
at 1.2 V) to node cm; the heaviest element puts 4 x 1.2 uA through them. What is left at cm holds the
cascode M2 (W2/L0.5) and the source M1, each with Vds >= V* + HEADROOM_MARGIN, V* = 2/(gm/ID):

    V*_src <= V(cm) - V*_cas - 2 x HEADROOM_MARGIN,   HEADROOM_MARGIN = 0.05 V for each of M1 and M2.

The margin is room for what the operating point of nominal devices does not show: the devices' own
mismatch (M2's Vth sigma is 5.5 mV, its 3-sigma 16 mV, and it moves cs, taking from one device what it
gives the other), the drops and couplings of the extracted wiring, and the bias's own spread (in the
array the cascode gate is set by a replica and a resistor drop, and any error there moves cs the same
way). The array's headroom bench (`python3 -m cells.array.mc headroom`, docs/array.md "Headroom") measures Vds - V* of M1 and M2 at the outputs' floor at the five MOS corners in the array's own bias: it gates saturation (Vds - V* >= 0) and prints this design margin beside it.
V* itself is a conservative saturation need: at the sized source the kit's own vdsat (BSIM4) is 24 to
25 mV below it (step 6). The cascode's V* is taken diode-connected at 1.2 uA with its source at 0.20 V,
the source's drain level. ngspice operating points, 27 C (`python3 -m cells.unitcell.char.gmid headroom
--run /tmp/sizingC/char_head`, table cells/unitcell/headroom_stack.csv):

| corner | load factor | floor (V) | V(cm) at 4.8 uA (V) | cascode V* (V) | source V* budget (V) | lowest gm/ID (1/V) |
|---|---|---|---|---|---|---|
| tt | 1.1377 | 0.5002 | 0.3953 | 0.0944 | 0.2009 | 9.95 |
| ss | 1.1289 | 0.5056 | 0.3418 | 0.0950 | 0.1468 | 13.62 |
| ff | 1.1466 | 0.4948 | 0.4301 | 0.0939 | 0.2363 | 8.47 |
| sf | 1.1377 | 0.5002 | 0.4367 | 0.0943 | 0.2424 | 8.25 |
| fs | 1.1377 | 0.5002 | 0.3242 | 0.0945 | 0.1297 | 15.42 |

fs sets the headroom: the switch, whose gate is at the 1.2 V rail and whose source sits at cm with its
body effect, has its highest threshold there and holds cm lowest; ss is next.

**4. gm/ID table.** One ngspice DC sweep a corner (tt, ss, ff, sf, fs, 27 C, Vds 0.20 V, the source's Vds
at the worst corner: its budget plus its margin) of Vgs from 0.30 to 0.90 V in 20 mV steps over W = 0.5,
1, 2 and 4 um and L = 1, 2, 3, 4, 5 and 6 um, saving each device's id and gm (`python3 -m
cells.unitcell.char.gmid table --run /tmp/sizingC/char_table`, cells/unitcell/gmid_nfet_01v8_lvt.csv).
sizing.py interpolates log(ID/W) against gm/ID along each curve and linearly in log W and log L between
the neighbouring curves; it refuses a point outside the table. A test re-runs the sweep at 12 points of
each corner and holds the table to 1e-5.

**5. Size.** For a length L, each corner's lowest gm/ID gives, through the table's ID/W, the least W that
carries 1.2 uA inside that corner's headroom (found on the same interpolation that checks it, so that a
wider W keeps the headroom); the largest over the corners is w_min(L). At w_min(L) the worst corner's
sigma falls as L grows; bisection gives L = 3.2674 um (W = 2.9382 um). Rounding rule: L up to the
0.005 um grid, then W = w_min(L) up to the grid (a longer device, or a wider one at the same current,
has no higher current sigma and a lower V*); the rounded size is checked at every corner and L would
step up a grid step until both needs hold (here the first try holds). **W = 2.945 um, L = 3.27 um**, 9.63
um2 of gate (one unit device; a weight-k element has k of them):

| corner | gm/ID (1/V) | V* (V) | budget (V) | sigma(I)/I predicted | need |
|---|---|---|---|---|---|
| tt | 15.450 | 0.1295 | 0.2009 | 2.716 % | 2.739 % |
| ss | 15.334 | 0.1304 | 0.1468 | 2.696 % | 2.739 % |
| ff | 15.561 | 0.1285 | 0.2363 | 2.736 % | 2.739 % |
| sf | 15.469 | 0.1293 | 0.2424 | 2.720 % | 2.739 % |
| fs | 15.429 | 0.1296 | 0.1297 | 2.713 % | 2.739 % |

fs sets the headroom (its width need at L = 3.27 um is 2.941 um, ss's 2.129 um, the others' 1.08 um or
less) and ff the matching (the same Vth draw moves the current most where gm/ID is highest). One grid step
shorter (L = 3.265) misses the sigma need at ff; one grid step narrower (W = 2.940) or longer (L =
3.275) misses the headroom at fs; each is a test. For comparison, on the same tables the former W2/L4
source meets the sigma need (2.41 % at ff) but leaves V(cm) - V*_cas - V*_src = 67 mV at fs, short of
the two margins' 100 mV.

**6. Check against ngspice.** `python3 -m cells.unitcell.char.gmid mc --run /tmp/sizingC/mc4000 --seeds
4000` (one process): a 1 mV sweep of the sized device at Vds 0.20 V finds the Vgs of 1.2 uA and the gm/ID
there, 15.502 / 15.390 / 15.610 / 15.520 / 15.479 1/V at tt / ss / ff / sf / fs against the table's
15.450 / 15.334 / 15.561 / 15.469 / 15.429 (V* at fs 0.1292 V, inside its 0.1297 V; the kit's vdsat
0.1041 to 0.1058 V). Then the tt_mm section with `setseed s; mc_source; op` for s = 1..4000 at the tt
Vgs: mean 1.2008 uA, **measured sigma(I)/I 2.754 %** (95 % interval 2.694 to 2.815 %) against **2.716 %
predicted** at tt (2.726 % with the simulated gm/ID). If ff is off by the same ratio (1.014), its sigma is
about 2.774 % and the 40-sample yield about 0.9985; at the top of the interval (1.036) about 0.9974:
inside the 0.99 aim either way. A test repeats the run with 200 seeds and holds the measured sigma within
15 % of the prediction.

**7. What the new size changed.** The layout draws M1 from sizing.py. M1's diffusion is 2.945 um wide,
0.945 um more than M2's: the shared cs diffusion steps at x = 1.50 um (M1's diffusion runs 0.25 um past
its gate into cs, poly.7) and M2's gate end stays 0.10 um from the step (poly.4); M1's gate runs from
x = 1.75 to 5.02 um. Everything above the strip (the vss band, the switch quad, the swap strip, the vdda
rail) moves up by the 0.945 um, so the cell pitch is 6.600 x 9.655 um (it was 6.600 x 8.710) and the
ringed tile 22.6 x 31.765 um = 718 um2 (it was 654 um2). The bias replica of the cell benches and of
the co-simulation deck takes M1's size from sizing.py too. The RC extraction check passes at this size
as it stands.

The benches' fixed cascode bias, vcas = 0.85 V (cells/unitcell/bench/README.md, "Cascode bias"), still
leaves both devices more than the margin at this size. A one-off operating point of the on-current bench
(outputs held at 0.6 V, phase a, node 1; run folder /tmp/sizingC/opbench, not kept in the repository):

| corner | vbn (V) | cs (V) | cm (V) | M1 Vds - V* (mV) | M1 Vds - vdsat (mV) | M2 Vds - V* (mV) | M2 Vds - vdsat (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.535 | 0.277 | 0.484 | 148 | 172 | 114 | 140 |
| ss | 0.556 | 0.252 | 0.422 | 122 | 146 | 75 | 101 |
| ff | 0.513 | 0.301 | 0.540 | 174 | 198 | 145 | 172 |
| sf | 0.506 | 0.310 | 0.551 | 182 | 206 | 147 | 173 |
| fs | 0.563 | 0.243 | 0.400 | 114 | 138 | 63 | 89 |

The sign-off figures of this size are in "Sign-off of the weight-1 tile". Not sized by code: the
cascode, the switches and the swap devices (their sizes are the generator's parameters), and the op-amp,
which is not built.

## Limits of the cell's figures (spec/inscram.yaml, `blocks.unitcell`)
1. `cell.ion_error`, |I_on / 1.2 uA - 1| <= 3 %. The full-scale row (1.5 % of 151.2 uA after the trim
   search) is met by trimming, so a cell's systematic ratio error only has to fit in the trim range
   together with the spread the trim exists to remove. The project's trim plan (the measured starting
   points of the design, "Reference loop and trim") is a 5-bit range of x0.80 to x1.26 of full scale.
   The res_xhigh_po sheet moves -15 % / +15 % at the kit's ll / hh sections, so the loop's 0.6 V / R moves
   full scale by x1.176 / x0.870 and the trim must scale by 1/1.176 = 0.850 to 1/0.870 = 1.150. What is
   left: 0.850 / 0.80 = +6.3 % on one side and 1.26 / 1.150 = +9.6 % on the other, so +-6.3 % of range
   remains. Half of it is given to the cell's ratio error, rounded down to 3 %; the other half holds the
   reference mirror, the op-amp offset and the spread of the random samples.
2. `cell.steer_leak` <= 1 % of the cell current on an output that should carry none (the issue's limit;
   no tighter one is derived here), and the right output must carry the current: a wrong destination
   counts as 100 %. Lower limit 0: a negative share means a sign error in the measurement.
3. `cell.settle` <= 5 ns to 1 % of the cell current. The settling row asks the 31 to 32 step, DEM off,
   to settle within 0.5 LSB = 1.2 uA in 10 ns. That step turns the weight-1 and weight-2 cells off and one
   weight-4 cell on: 2 x (1 + 2 + 4) x 1.2 = 16.8 uA of differential current moves, and the band is
   1.2 / 16.8 = 7.1 % of it. Cells settled to 1 % of their own current leave an error of at most
   0.07 LSB, so nearly the whole band is left to the array's output pole. The 10 ns are shared: half for
   the cell and its switch driver, half for the output pole and routing of the array; the cell's own
   1 % settling after its gate edge therefore gets 5 ns. Lower limit 0 as above.

Each figure is taken at tt, ss and ff (resistors nominal, 27 C) on the schematic and on the extracted
tile; the bench set-up is in cells/unitcell/bench/README.md.

## Sign-off of the weight-1 tile
The figures below are of the sized source (M1 W2.945/L3.27, "Sizing the current source"):
`python3 -m flow.signoff --block unitcell --run /tmp/sizingC/so_final --jobs 3 --sch cells/unitcell/unitcell.spice`
(HOME set to an existing folder) on the working tree on top of commit e5a5b55 that became commit 87ebc8b;
outputs are not committed. The same sign-off runs inside CI's `make test` (clean CI at 87ebc8b passed). Figures in %, % and ns; limits as above; every entry passed.

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| cell.ion_error (%) | schematic | -0.011 | -0.041 | +0.020 |
| cell.ion_error (%) | extracted | -0.125 | -0.147 | -0.108 |
| cell.steer_leak (%) | schematic | 0.0006 | 0.0006 | 0.0006 |
| cell.steer_leak (%) | extracted | 0.0006 | 0.0006 | 0.0006 |
| cell.settle (ns) | schematic | 2.215 | 3.205 | 0.805 |
| cell.settle (ns) | extracted | 2.055 | 2.955 | 0.955 |

Since 4828f11 the settling bench runs ngspice's KLU solver (about four times faster on the extracted tile);
the clean-clone CI run of 4828f11 gave every figure of this table again, to the printed digit.

The W2/L4 source's sign-off (`make signoff BLOCK=unitcell` at commit 712363b, run folder build/unitcell of
the first issue's session) differed only in cell.ion_error (schematic -0.018 / -0.048 / +0.007 %,
extracted -0.092 / -0.117 / -0.077 %) and in the extracted settling at ff (0.935 ns).

- Layout check: a closed p-tap guard ring (22.43 x 31.60 um) around all 108 gates; the live cell at the
  centre of a 3x3 grid of the same cell (pitch 6.600 x 9.655 um). Tile 22.6 x 31.765 um = 718 um2.
- Magic DRC, drc(full), flattened: 0. KLayout DRC with the kit's sky130A_mr.drc: 0, with the groups
  feol, beol, offgrid and floating_met on and sram_exclude off, each proven from the run's log. Seal is
  left out (a finished die's seal ring); the deck holds no density rules, which belong to a finished
  tile with its boundary and fill.
- Netgen LVS of the tile against the Hdl21 netlist: circuits match uniquely, no property errors, pins
  matched, pin order of the top subcircuit equal to the schematic's.
- RC extraction: flattened tile, 108 devices, 3912 R, 363 C; every node keeps at least its .ext
  capacitance.

What is not measured here: the benches at the sf and fs corners (the source's headroom is sized for
them, "Sizing the current source"), temperature other than 27 C, mismatch (Monte Carlo), and
weights 2 and 4 in layout; the switch drivers are ideal bench sources with 100 ps edges.
