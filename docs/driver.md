# The switch driver

One driver an element, the same cell for all 18: from the controller's 1.8 V logic lines to the unit
cell's eight gates. Files: `cells/driver/design.py` (ports, logic, timing, targets), `sizing.py` (the
output stages), `gen.py` (Hdl21) and its view `inscram_drv.spice`, `bench.py` (`make driver`), `layout.py`
(its layout) and `layoutcheck.py` (its layout check). The driver is a signed-off block of its own (`make
signoff BLOCK=driver`: layout, DRC, LVS, extraction and its bench on both views); it is not yet placed
under the array, nor in the DAC top or the co-simulation (see "Not built yet").

## Ports
| port | level | what |
|---|---|---|
| d1, d2, doff, dsw | 0 / 1.8 V | the element's state for clock n, registered at the rising edge of clk that starts clock n: current to node x, to node y, offline (to vdda), swap. In the RTL (rtl/inscram_ctrl.v) these are `to1`, `to2`, `~online` and `swap` |
| clk | 0 / 1.8 V | the DAC clock, 50 MHz |
| ga1 gb1 ga2 gb2 gao gbo | 0 / 1.2 V | the quad switches' gates (from vdda) |
| swp, nswp | 0 / 1.8 V | the swap devices' gates (from vddd) |
| vdda, vddd, vss | | 1.2 V, 1.8 V, ground |

## Structure, and why
**What the RTL's gating would do in silicon.** The RTL forms each quad gate as `to & clk` or `to & ~clk`
(ga1 = to1 & clk, gb1 = to1 & ~clk, ...), with `to` registered at the rising edge of clk. At that edge
`to` changes a clock-to-output delay after clk has risen. For that delay a phase-a gate of the old data is
high: when an element moves from node x to node y, ga1 pulses for the flip-flop's delay (about 100 to 300
ps in 1.8 V logic) and ga2 rises that much late. Which gate pulses, and whether one does at all, depends
on the data, so the charge the handover moves depends on the code: a code-dependent error of exactly the
kind quad switching is there to remove, and it would reach the output as ISI (HD2). The gating is
harmless in the RTL's simulation only because there the flip-flop has no delay.

**What the driver does instead.** Each data line passes a master latch (transparent while the latch
clock is high) and a slave latch (transparent while it is low); the latch clock is a delayed copy of clk.
The analog clock of data n runs from the falling edge of clk in clock n to the next falling edge:
- phase a (its first half, clk low): gate = master's output AND ena. The master holds data n from the
  falling edge on (it took it while clk was high, when the controller's lines had long settled);
- phase b (its second half, clk high): gate = slave's output AND enb. The slave took data n from the
  master while clk was low and holds it while the master takes data n + 1.
Every gate edge is then an edge of one of the two enables, whatever the data; no gate edge follows a data
line. The price is half a clock of latency, the same for every element and every code.

**Make before break.** From two copies of clk, an early one `e` (two inverters) and a late one `l` (two
more), ena = NAND(e, l) is high while clk is low and enb = OR(e, l) while clk is high, each widened at
both of its ends to the late copy's edge. At every clock edge the phase that turns on starts with the
early copy and the phase that turns off ends with the late one, so the switch that turns on conducts
before the one that turns off stops, and the cascode's drain (node cm) never floats. The latch clock comes
two inverters after `l`, so a latch opens only after the enable it feeds has closed (no race between a
latch's output and its enable).

**Levels.** The NANDs run on vddd (1.8 V). The quad gates' last stage runs on vdda: a pfet_01v8_lvt
pull-up (at 0.35 um, the kit's shortest for it; the standard pfet barely conducts at |Vgs| = 1.2 V) and an
nfet_01v8 pull-down whose gate swings to 1.8 V; a 1.8 V input turns the pull-up off hard (Vgs = +0.6 V).
The swap gates' stage runs on vddd, from the slave's two outputs, so the swap lines change at the start of
an analog clock; the ISI scrambling protocol toggles swap only while the element is offline.

Devices: 126 (clock chain 6 inverters, the two enables, 8 latches of 8 devices, 6 NANDs and output stages,
2 swap inverters); nfet_01v8 and pfet_01v8 (L = 0.15 um) on vddd, pfet_01v8_lvt on vdda. No ideal element.

## Sizing (`make sizing`, cells/driver/sizing.py)
A stage's edge takes about 0.8 V C / I from 10 to 90 % of its swing V when its device carries its
saturation current I into the load C. The table `cells/driver/char/drive.csv` (written by
`python3 -m cells.driver.sizing char --run DIR`; a test measures its tt row again) holds, at the five MOS
corners, each output device's saturation current per um at mid-swing, the gate charge of the cell's switch
and swap device as an effective capacitance, and an output stage's drain and gate capacitance per um.
The sizing takes the slowest corner's current and the largest corner's load. The load of a line is the
cell's gate plus the wire estimate C_WIRE_EST (20 fF: up to 100 um of met2 across the array at about
0.15 fF/um with its neighbours, and the vias), until the layout with the drivers is extracted. Its output
(the working tree that became the commit adding the driver):

```
edge target 200 ps (10-90 %), over 1 + 1 for the input edge and the current's fall: 100.0 ps for 0.8 V C / I
slowest corner's current per um: ip_lvt_1v2 37.7 uA/um (sf), in_1v8_low 347.6 uA/um (ss), ip_1v8 122.3 uA/um (sf), in_1v8 370.2 uA/um (ss)
largest corner's load: c_sw 0.418 fF (ff), c_swap 0.475 fF (ff), c_drain 0.639 fF/um (ss), c_gate 3.112 fF/um (fs)
quad line: the switch's 0.418 fF + the wire's 20 fF; swap line: two swap devices' 0.950 fF + the wire's 20 fF
quad stage (vdda): load 20.42 fF + own drain 4.50 fF; ... Wp = 6.352 um at 37.7 uA/um, Wn = 0.688 um at 347.6 uA/um
swap stage (vddd): load 20.95 fF + own drain 2.33 fF; ... Wp = 2.741 um at 122.3 uA/um, Wn = 0.905 um at 370.2 uA/um
quad stage input: 21.94 fF (its two devices' gates, 6.36 + 0.69 um)
NAND before it (vddd): load 21.94 fF + own drain 3.13 fF; ... Wp = 2.952 um, Wn = 1.950 um (2 in series)
sizes on the 0.01 um grid, at least 0.42 um: wp_quad 6.36, wn_quad 0.69, wp_swap 2.75, wn_swap 0.91, wp_nand 2.96, wn_nand 1.96
```

The margin for the input edge and the current's fall below saturation was first 0.5 (a budget of 133 ps
for 0.8 V C / I): the bench then measured a 206 ps fall of gb2 at ss (the NAND's slow rise into the wide
pull-down's gate), past the 200 ps target. With 1.0 every edge is at most 142 ps. The clock chain, the
latches and enb's NOR are at the logic's fixed sizes (0.42 / 0.84 um); ena's NAND and enb's inverter are
four times that: each drives three NANDs and starts every gate edge.

## Figures and limits (the specification's block `driver`)
- **drv.edge <= 200 ps**: each gate edge's 10-90 % time, at most 2 % of the half clock. With quad
  switching the handover is the same at every edge whatever the data, so the edge's length moves no
  code-dependent charge; it adds to the settling (row.settling allows 10 ns) and to the time both switches
  of a handover conduct. 200 ps keeps that a small fixed part of each half clock while the 1.2 V pull-up
  stays a few um wide.
- **drv.crossing >= 50 %**: the voltage at which the rising and the falling gate of a handover cross,
  in % of the 1.2 V swing, the lowest over every clock edge: above half the swing, the switch turning on is
  past its midpoint before the one turning off is below it (make before break).
- **drv.cell_settle <= 5 ns**: from the clock edge, until each output current of the driven cell stays
  within 1 % of the cell current of its value at the next clock edge; cell.settle's limit, now with the
  driver's delay and edges in it instead of the ideal 100 ps edges.

## The bench (`make driver`, cells/driver/bench.py)
One driver drives one weight-1 unit cell (schematic), each gate line also loaded by C_WIRE_EST (a bench
capacitor), the cell biased and loaded as in the unit cell's settling bench (7.9 kohm to 1.2 V). clk and
the data lines are ideal 1.8 V sources with 100 ps edges; the data change at the rising edge itself (no
clock-to-output delay: the worst case for the latches). 22 clocks: 2 lead clocks, then every transition of
the target (x, y, offline) at both swap states, the swap toggling only from offline to offline; 40
handovers and 84 edges judged. One ngspice run a corner, fixed 10 ps step (the unit cell's settling
bench's), the waveforms read by Python. The deck runs ngspice's KLU solver: on the extracted driver at tt
227 s of CPU instead of 390 s, and the figures the same to the last printed digit on that view and on the
schematic at tt and ss (scratch runs of the working tree that made the driver's layout).

`make driver` on the working tree that became the commit adding the driver (5 jobs, beside a clean-clone
CI run), 115 s wall, 219 s of CPU:

| figure | tt | ss | ff | sf | fs | worst | limit |
|---|---|---|---|---|---|---|---|
| drv.edge (ps) | 121.9 | 142.2 | 111.3 | 130.2 | 131.6 | 142.2 (ss, gb2 falling) | <= 200 |
| drv.crossing (%) | 95.36 | 95.56 | 95.39 | 91.68 | 97.19 | 91.68 (sf) | >= 50 |
| drv.cell_settle (ns) | 2.815 | 3.855 | 1.325 | 1.235 | 3.915 | 3.915 (fs) | <= 5 |

Printed beside them (same run):
- delays from the clock edge at tt, 50 % to 50 %: phase-a gates rise 386.9..387.6 ps and fall
  599.4..599.6 ps after their edges, phase-b gates rise 444.1..444.7 ps and fall 634.4..636.3 ps: the
  spread over the data is at most 2.4 ps at any corner (fs), at tt the rising gate's midpoint leads the falling one's
  by 248 ps at the falling clock edge and 155 ps at the rising one (the enables' overlap and the stages'
  delays);
- the dip of the cascode's drain (cm) during a handover: -3.1 mV (ff) to -9.9 mV (fs);
- the driver's supply currents at 50 MS/s over the clocks after the lead: vdda 3.33 to 3.46 uA, vddd 15.1
  to 15.9 uA. For 18 drivers that is about 62 uA more on the 1.2 V supply; with the DAC top's largest
  107.10 uA (make fs) about 169 uA against row.supply_current's 260 uA. This is an estimate from one driver's
  bench, not the row's measurement, which needs the drivers in the DAC top (below).

## Layout (`cells/driver/layout.py`, `make signoff BLOCK=driver`)
One cell, 6.600 x 45.345 um: exactly the array's switch-row pitch wide (cells.array.layout.SWX), so that
18 copies abut side by side under the switch row, each under its element's switch cell. Drawn in Magic
layers by the Python generator (no standard cell or kit macro layout), with the schematic's W and L.

Floor plan, bottom to top: the vss rail; the clock row (the six clock inverters, three mirrored pairs);
the enable row (ena's NAND with two fingers a device, enb's NOR and its inverter with two fingers); the four
latch rows (d1, d2, doff, dsw: a master and a slave latch in two strips each); two NAND rows (the six
output NANDs, unfolded: n 1.96 in series, p 2.96; the second row also holds the two swap inverters on
vddd); the output stage, three pairs of vdda inverters side by side, the pull-downs (nfet_01v8 W 0.69) over
the vss rail and the pull-ups (pfet_01v8_lvt W 6.36, L 0.35, one finger each) above them in their own
nwell on vdda, 4.46 um from the nearest vddd nwell; the vdda rail on top, 0.16 um below the edge. Rows
share their rails; the five vss rails and the four vddd rails are joined by metal2 straps at the right
side; each vddd rail has an n-tap row, each vss rail a p-tap row, the vdda nwell an n-tap row and column.
Wiring: li inside a row, metal1 along it, metal2 for short hops, metal3 for jogs and pins, and ten metal4
tracks for the lines that cross rows (lc, lcb, e, l, ena, enb, the latches' outputs, the NAND outputs, the
swap lines). Pins: the eight outputs are metal3 lines on the top edge, each 0.34 um wide and centred under
the switch cell's pad of that gate (cells.array.layout.switch_pads: ga1 2.170, gb1 2.810, ga2 3.450, gb2
4.190, gao 4.830, gbo 5.470, swp 0.890, nswp 0.250 um); the inputs on the lower edge (d2, doff, dsw, clk
on metal2, d1 on metal3); vss, vddd and vdda on metal1 rails across the whole width. The cell has no
guard ring of its own (`guard_ring: false` in the specification): the row of drivers is meant to sit
inside one ring around it and the array, which is not built yet.

**Layout check** (`cells/driver/layoutcheck.py`, the block's `layout_check`): from the GDS alone, the cell
is exactly the pitch wide from the origin; each output is labelled once on metal3 whose shape reaches the
top edge, 0.34 um wide there and centred on its switch pad within 0.005 um; each input labelled once on
metal2 or metal3 reaching the lower edge; each supply labelled on a metal1 rail across the whole width.

**Sign-off** (`python3 -m flow.signoff --block driver --run DIR --jobs 5` on the working tree that made
this change, beside a clean-clone CI run and other runs; the machine's load average 20 to 35):
layout 35.5 s; layout check pass; Magic DRC (full style) 0 errors; KLayout DRC 0 errors (feol, beol,
offgrid, floating_met, sram_included); LVS match with pins, pin order and sizes, no property errors (126
devices on both sides: netgen adds the fingers of ena's NAND and enb's inverter); RC extraction; the
bench on both views:

| figure | view | tt | ss | ff | sf | fs | worst | limit |
|---|---|---|---|---|---|---|---|---|
| drv.edge (ps) | schematic | 121.9 | 142.2 | 111.3 | 130.2 | 131.6 | 142.2 (ss) | <= 200 |
| drv.edge (ps) | extracted | 187.9 | **208.1** | 174.9 | 199.7 | 183.3 | **208.1 (ss, swp rising): miss** | <= 200 |
| drv.crossing (%) | schematic | 95.36 | 95.56 | 95.39 | 91.68 | 97.19 | 91.68 (sf) | >= 50 |
| drv.crossing (%) | extracted | 96.42 | 97.23 | 95.62 | 92.70 | 98.36 | 92.70 (sf) | >= 50 |
| drv.cell_settle (ns) | schematic | 2.815 | 3.855 | 1.325 | 1.235 | 3.915 | 3.915 (fs) | <= 5 |
| drv.cell_settle (ns) | extracted | 3.035 | 4.095 | 1.545 | 1.825 | 4.125 | 4.125 (fs) | <= 5 |

The table is the sign-off's run in tests/test_driver_signoff.py's shared run on the same working tree
(1144 s wall, about 4230 s of CPU with the machine shared; the five extracted benches 760 to 820 s wall
each, the schematic ones about 250 s). A first run of the command above gave the same figures at tt, ff,
sf and fs on both views; its extracted ss bench was stopped by the bench's hang guard, then on the whole
run's time (1800 s) with the machine's load at 30: the guard is now on the growth of ngspice's log (its
`Reference value` lines), so that a slow run that moves on is not taken for a hung one.

**A listed miss: drv.edge on the extracted view at ss, 208.1 ps against 200 ps.** The worst edge on the
extracted view is the swap line swp's rise at every corner but fs, where the schematic's worst is a quad
line's fall.

The extracted driver is slower: every gate edge by 35 to 50 % (at tt the quad lines' falls from 120 to
168 ps, the swap lines' rises from 120 to 188 ps), and its 1.8 V supply draws 22.4 to 23.2 uA instead of
15.1 to 15.9 uA. The extraction's output wires are small (2.8 to 3.2 fF and 750 to 800 ohm a quad line,
5.0 to 5.3 fF and about 520 ohm a swap line, from the extracted netlist); what the schematic lacks is the
diffusions' junction capacitance (the extracted devices carry their drawn source and drain areas and
perimeters, the schematic's none) and the internal wires (the clock and enable lines cross every row on
metal4): about 80 fF more switched at 1.8 V at 50 MS/s, from the supply current. The sizing took its
loads from the schematic's devices; it does not yet take the extracted ones. The miss stays on the list
(the specification's status of signoff.resim; tests/test_driver_signoff.py holds it as a listed miss that
fails the run the day it is met) until the sizing takes the extracted loads: the output stages' and the
NANDs' own diffusions and the cell's wires, in a second pass from the extraction, and the layout follows
the new widths. The design is not changed here.

## Planted fault: fault.key_device_missized
tests/cases/driver/quad_pullup_missized.patch sets ga1's pull-up (the width the sizing gives for the quad
gates' rising edge) to the kit's minimum, 0.42 um instead of 6.36 um, in a copy of the view. The bench at tt
on that copy (tests/test_driver.py): drv.edge 1310 ps (limit 200) and drv.crossing 29.18 % (limit 50) fail;
drv.cell_settle 3.885 ns still passes.

## Planted damage on the layout (tests/test_driver_signoff.py)
Each a patch of tests/cases/driver_faults/ applied to a copy, each caught by the sign-off's own step
functions (the messages from the run of that module on the working tree that made this change):

| case | what it plants | step | what the step says |
|---|---|---|---|
| fault.layout_net_open | ga1's via2 to its metal3 pin not drawn | LVS | fails: top cell failed pin matching (ga1 against no pin), netgen's `disconnected node: ga1` and `Netlists match uniquely with port errors.` |
| fault.layout_net_short | a metal2 piece joining d2's and doff's input lines | LVS | fails: one net fewer, failed pin matching, doff missing from the layout's ports |
| fault.spacing_cut | doff's metal2 line one grid step towards dsw's (0.135 um, met2 needs 0.14) | Magic DRC, KLayout DRC | met2.2; m2.2 (LVS still passes) |
| damage.lvs_wl_tolerance | ga1's pull-up (W 6.36 um) drawn 6.425 / 6.295 um (1.0168 % / 1.0273 %) | LVS | fails on a property error |
| | the same at 6.420 / 6.300 um (0.9390 % / 0.9479 %) | LVS | passes |
| damage.lvs_ports_swapped | ga1 and gb1 swapped in `.SUBCKT inscram_drv` (a copy of the view) | LVS | fails on the top-level port order alone (netgen matches pins by name) |
| layout check | gb2's output one grid step (and two) off its pad; the cell one step wider | layout check | exit 1, naming gb2 alone; the pitch |
| layout check | a missing, truncated or overwritten GDS; a cell name it lacks | layout check | exit 2 |

netgen's two lines for a pin that reaches no device were unknown to flow/parse_netgen.py when the case
was first run: the report was refused as unreadable (a failure, but not a verdict). The parser now reads
both, and each fails the verdict (tests/test_lvs.py writes each into the clean tile's report). The layout
check first took an output up to one grid step off its pad; it now wants each exact on the grid.

## Checks of the checks (tests/test_driver.py)
- The generator's output equals the committed view; the view's ports and order, 126 kit MOS devices and
  nothing else, each output stage at the sizing's widths on its supply.
- The sizing follows the slowest corner's current and the largest corner's load wherever they sit; it
  prints every step; the table's reader fails on a missing file, a changed header, a garbled, negative,
  doubled or unknown entry and a missing corner; the table's tt row measured again by ngspice.
- The bench's reading on constructed waveforms: a known 10-90 % time, a known crossing (66.7 % and, with
  one fall 200 ps early, 33.3 %), a known settling time; the slowest edge and the lowest crossing found in
  either position; a gate that never switches fails.
- The verdict: each corner just past each limit on each side while the others pass, just at each limit,
  the worst in both orders, a missing, garbled or extra corner.
- The bench at the five corners (shared run) passes, and the delays do not follow the data (spread under
  10 ps); its tt figures against an independent reading: a deck of its own at half the step, ngspice's own
  `meas` (trig/targ at the worst edge, `when` the two gates of the lowest handover are equal, the last
  sample outside the band at the worst half): within 3 %, 1 % of the swing and 30 ps.
- The planted fault above, and the limits against the specification (corners, temperature, the cell's
  settle limit, the clock and supplies).

## Not built yet
- The RTL still emits the clk-gated gate lines; the driver needs its to1, to2, not online and swap lines
  as outputs (today the probes carry sel, swap and online), and the half clock of latency in the
  co-simulation's checks and sampling.
- The sizing from the extracted loads, and with it drv.edge on the extracted view at ss (208.1 ps, a
  listed miss, above).
- The row of 18 drivers under the array's switch row in one block with the array, its guard ring around
  both, its sign-off, the gate wires' extracted R and C replacing the 20 fF estimate, row.dnl and row.inl
  on that block.
- row.settling at fifteen corners extracted and row.supply_current on the DAC top with the drivers; the
  co-simulation and the HD2 study through the drivers.
