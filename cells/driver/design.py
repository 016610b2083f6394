"""The switch driver's names, ports, logic and timing, shared by its Hdl21 generator (cells/driver/gen.py,
Hdl21 venv), its sizing (cells/driver/sizing.py) and its bench (cells/driver/bench.py, plain python3).
The derivation is in docs/driver.md.

One driver an element, the same cell for all 18. Inputs, the controller's 1.8 V logic lines of the
element for clock n, each registered at the rising edge of clk that starts clock n (the RTL's to1, to2,
not online, swap; rtl/inscram_ctrl.v):
    d1   the current goes to node x (through the ga1 / gb1 switches)
    d2   the current goes to node y (ga2 / gb2)
    doff the element is offline, its current to vdda (gao / gbo)
    dsw  the swap bit (swp, nswp)
    clk  the DAC clock, 50 MHz
Outputs, the unit cell's gates: ga1 gb1 ga2 gb2 gao gbo at 0 / 1.2 V (vdda), swp nswp at 0 / 1.8 V (vddd).

Retiming: each data line passes a master latch (transparent while the latch clock is high) and a slave
latch (transparent while it is low), the latch clock a delayed copy of clk. The analog clock of data n runs
from the falling edge of clk in clock n to the next falling edge: its first half (clk low) is phase a,
gated by the master's output, which holds data n from that falling edge on; its second half (clk high) is
phase b, gated by the slave's, which holds data n while the master takes data n + 1. Every gate edge is
then an edge of one of the two phase enables, whatever the data: none follows a data line. The half clock
of latency is the price (the RTL's combinational clk gating has none, and the reason it is not used is in
docs/driver.md).

Phase enables with overlap (make before break): from two copies of clk, an early one (e, two inverters)
and a late one (l, two more), ena = NAND(e, l) is high while clk is low, widened at both ends to the late
copy's edge, and enb = OR(e, l) while clk is high, widened the same way. At every edge the phase that
turns on starts with the early copy and the phase that turns off ends with the late one, so the switch
turning on conducts before the one turning off stops, and the cascode's drain (node cm) never floats.
The latch clock comes two inverters after l, so that a latch opens only after the enable it feeds has
closed.
"""
NAME = "inscram_drv"
DATA = ["d1", "d2", "doff", "dsw"]
QUAD = ["ga1", "gb1", "ga2", "gb2", "gao", "gbo"]     # 0 / 1.2 V, from vdda
SWAP = ["swp", "nswp"]                                # 0 / 1.8 V, from vddd
PORTS = DATA + ["clk"] + QUAD + SWAP + ["vdda", "vddd", "vss"]

# Which latch and which enable make each quad gate: (data line, phase).
GATE_OF = {"ga1": ("d1", "a"), "gb1": ("d1", "b"), "ga2": ("d2", "a"), "gb2": ("d2", "b"),
           "gao": ("doff", "a"), "gbo": ("doff", "b")}

VDDA = 1.2            # supplies.vdda_v
VDDD = 1.8            # supplies.vddd_v
PERIOD = 20e-9        # timing.clock_period_ns

# The load of one gate line, besides the unit cell's own gate (which the bench and the sizing hold as the
# cell's devices): the wire from the driver row to the element's switch cell. Until the layout with the
# drivers is extracted, an estimate: up to 100 um of met2 across the array (about 0.15 fF/um with its
# neighbours) plus the via stacks, rounded up.
C_WIRE_EST = 20e-15
# Edge target: each gate edge's 10-90 % time at most 2 % of the half clock (10 ns), at every MOS corner,
# into the cell's gate and C_WIRE_EST. With quad switching the handover is the same at every edge, whatever
# the data, so the edge's length moves no code-dependent charge; it only adds to the settling, whose row
# allows 10 ns, and to the time both switches of a handover conduct. 200 ps keeps that a small fixed part of
# each half clock while the 1.2 V pull-up (pfet_01v8_lvt, 0.35 um at the shortest) stays a few um wide.
T_EDGE_TARGET = 200e-12

# Fixed sizes (um, L = 0.15 um; nfet_01v8 and pfet_01v8 on vddd) of the logic whose timing does not set a
# gate edge: the clock chain, the latches and the NOR of enb. The enables drive three NANDs each and set
# every gate edge's start, so their last stages (ena's NAND, enb's inverter) are ENABLE_SCALE times wider.
# The output stages and the NANDs before them come from cells/driver/sizing.py.
L_LOGIC = 0.15
WN_LOGIC = 0.42
WP_LOGIC = 0.84
ENABLE_SCALE = 4
