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
| M1 | source, gate vbn | 2 / 4 | W x k |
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
bench (`python3 -m flow.bench --view schematic --corner tt ss ff`, run folders build/b2 and build/w05 of
the first issue's session; not committed) gave:

| switch / swap W (um) | settle tt | settle ss | settle ff |
|---|---|---|---|
| 1 / 1 | 2.88 ns | 4.72 ns | 1.03 ns |
| 1 / 0.5 | 3.17 ns | 4.08 ns | 1.16 ns |
| 0.5 / 0.5 | 2.22 ns | 3.21 ns | 0.81 ns |

W = 0.5 um for both (the kit's minimum is 0.42 um) leaves margin at ss; the on current and steering
did not move (ion error within 0.05 %, leak 0.0006 %).

## Bias lines
The bench's vbn is a high-impedance node: the ideal 1.2 uA into the replica holds it through about
1/gm = 40 kohm, with only the live cell's gate on it. A first layout ran vbn beside the switch-gate
lines (0.99 fF from gbo in the RC extraction); each 1.2 V gate edge then kicked vbn by about 13 mV
and the extracted settling figure was 8.6 ns at every corner while the schematic met 5 ns. In the
array every cell's coupling adds on the shared vbn bus, so the layout keeps vbn and vcas away from
the switch and swap gate nets, and the settling bench keeps the undecoupled replica so that such
coupling shows in the figure.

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
`make signoff BLOCK=unitcell` at commit 712363b (run folder build/unitcell of the first issue's session;
outputs are not committed). Figures in %, % and ns; limits as above; every entry passed.

| figure | view | tt | ss | ff |
|---|---|---|---|---|
| cell.ion_error (%) | schematic | -0.018 | -0.048 | +0.007 |
| cell.ion_error (%) | extracted | -0.092 | -0.117 | -0.077 |
| cell.steer_leak (%) | schematic | 0.0006 | 0.0006 | 0.0006 |
| cell.steer_leak (%) | extracted | 0.0006 | 0.0006 | 0.0006 |
| cell.settle (ns) | schematic | 2.215 | 3.205 | 0.805 |
| cell.settle (ns) | extracted | 2.055 | 2.955 | 0.935 |

- Layout check: a closed p-tap guard ring (22.43 x 28.76 um) around all 108 gates; the live cell at the
  centre of a 3x3 grid of the same cell (pitch 6.600 x 8.710 um). Tile 22.6 x 28.93 um = 654 um2.
- Magic DRC, drc(full), flattened: 0. KLayout DRC with the kit's sky130A_mr.drc: 0, with the groups
  feol, beol, offgrid and floating_met on and sram_exclude off, each proven from the run's log. Seal is
  left out (a finished die's seal ring); the deck holds no density rules, which belong to a finished
  tile with its boundary and fill.
- Netgen LVS of the tile against the Hdl21 netlist: circuits match uniquely, no property errors, pins
  matched, pin order of the top subcircuit equal to the schematic's.
- RC extraction: flattened tile, 108 devices, 3800 R, 365 C; every node keeps at least its .ext
  capacitance.

What is not measured here: sf and fs corners, temperature other than 27 C, mismatch (Monte Carlo), and
weights 2 and 4 in layout; the switch drivers are ideal bench sources with 100 ps edges.
