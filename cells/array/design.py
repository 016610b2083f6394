"""The array's design figures and port list, shared by its Hdl21 generator (cells/array/gen.py, Hdl21 venv)
and its benches (cells/array/bench.py, plain python3). Every figure here is derived in docs/array.md.
"""
import math

from inscram.model.dac import GATES
from inscram.model.elements import NAMES, WEIGHTS

NAME = "inscram_array"
ELEMENTS = list(NAMES)
ELEMENT_WEIGHTS = [int(w) for w in WEIGHTS]
GATE_PORTS = [f"{g}_{e}" for e in ELEMENTS for g in GATES]
ARRAY_PORTS = ["outp", "outn", "vdda", "vss", "iref"] + GATE_PORTS
USRC_NAME = "inscram_usrc"     # one unit source: M1 and M2 (cells/array/gen.py)
USRC_PORTS = ["cm", "vbn", "vcas", "vss"]
DUMMY_NAME = "inscram_udummy"  # one dummy unit: M1 and M2 of the unit's sizes, every terminal on vss but the
DUMMY_PORTS = ["vss"]          # shared diffusion between the two gates (cs), as drawn
SW_NAME = "inscram_sw"         # one element's switch quad and swap level
SW_PORTS = ["outp", "outn", "vdda", "vss", "cm"] + list(GATES)

UNIT_CURRENT = 1.2e-6          # A, a weight-1 cell (the specification's LSB half)
FULL_SCALE_PER_OUTPUT = 63 * UNIT_CURRENT   # 75.6 uA: every full-scale unit on one output
BIAS_UNITS = 4                 # unit devices in each replica of the bias stack
IREF_NOMINAL = BIAS_UNITS * UNIT_CURRENT   # 4.8 uA into iref
VDDA = 1.2

# Loads: res_high_po of the kit's 1.41 um width. The resistance per um, the intercept and the high-corner
# rise are the kit's, measured by ngspice at two lengths (tests/test_array.py measures them again and holds
# these values to them; docs/array.md, "Loads").
LOAD_W = 1.41
LOAD_OHM_PER_UM = 230.3        # res_high_po_1p41 at 27 C, nominal, per um of drawn length (0.6 V across)
LOAD_OHM_AT_ZERO = 278.0       # its intercept at zero length (the heads)
LOAD_HIGH_CORNER = 0.138       # the kit's hh section: +13.8 % on res_high_po
LOAD_FLOOR_V = 0.50            # lowest output level allowed at full scale, high resistor corner

# Bias resistor RB: res_xhigh_po of the kit's 0.35 um width, dropping BIAS_DROP_V at IREF_NOMINAL (its two
# figures measured and held the same way; docs/array.md, "Bias resistor").
BIAS_R_W = 0.35
BIAS_OHM_PER_UM = 7376.0       # res_xhigh_po_0p35 at 27 C, nominal, per um of drawn length (0.25 V across)
BIAS_OHM_AT_ZERO = -215.0      # its intercept at zero length (the end terms)
BIAS_DROP_V = 0.213            # vcas - vbn: sets the source's Vds (BIAS_DROP_V + Vgs1 - Vgs2); balances the
                               # saturation margins of M1 and M2 at fs, the corner of least headroom


def bias_length(drop_v: float = BIAS_DROP_V) -> float:
    """Drawn length (um, 0.005 um grid, nearest) of RB for drop_v at IREF_NOMINAL."""
    r = drop_v / IREF_NOMINAL
    return round(round((r - BIAS_OHM_AT_ZERO) / BIAS_OHM_PER_UM / 0.005) * 0.005, 3)


def load_length(floor_v: float = LOAD_FLOOR_V) -> float:
    """Drawn length (um, 0.005 um grid, rounded down) of each load so that at full scale and the high
    resistor corner the output stays at or above floor_v."""
    r_max = (VDDA - floor_v) / (FULL_SCALE_PER_OUTPUT * (1 + LOAD_HIGH_CORNER))
    return round(math.floor((r_max - LOAD_OHM_AT_ZERO) / LOAD_OHM_PER_UM / 0.005) * 0.005, 3)
