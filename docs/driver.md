# The switch driver

One driver an element, the same cell for all 18: from the controller's 1.8 V logic lines to the unit
cell's eight gates. Files: `cells/driver/design.py` (ports, logic, timing, targets), `sizing.py` (the
output stages), `gen.py` (Hdl21) and its view `inscram_drv.spice`, `bench.py` (`make driver`). The driver
exists as a schematic block with its own bench; it is not yet in the array, the DAC top or the
co-simulation (see "Not built yet").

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
bench's), the waveforms read by Python.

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

## Planted fault: fault.key_device_missized
tests/cases/driver/quad_pullup_missized.patch sets ga1's pull-up (the width the sizing gives for the quad
gates' rising edge) to the kit's minimum, 0.42 um instead of 6.36 um, in a copy of the view. The bench at tt
on that copy (tests/test_driver.py): drv.edge 1310 ps (limit 200) and drv.crossing 29.18 % (limit 50) fail;
drv.cell_settle 3.885 ns still passes.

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
- No layout: the drivers beside the array's switch row, their DRC, LVS and extraction, the gate wires'
  extracted R and C replacing the 20 fF estimate, row.dnl and row.inl on that block.
- row.settling at fifteen corners extracted and row.supply_current on the DAC top with the drivers; the
  co-simulation and the HD2 study through the drivers; the element currents of a die (their convergence)
  named in the issue that asked for the drivers.
