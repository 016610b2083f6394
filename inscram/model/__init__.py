"""inscram's reference model: the segmented array, the encoders, the LFSR, ISI scrambling, the four
invariants and the behavioural error model. See docs/model.md.

    from inscram.model import Dac, TreeEncoder
    tr = Dac(encoder=TreeEncoder(), isi_scrambling=True, seed=0xACE1, n_delay=16).run(codes)
    tr.select, tr.swap, tr.online      # cycles x 18 bool, elements in NAMES order
"""
from . import invariants
from .dac import GATES, Dac, ModelError, Trace, check_codes, trim_taps
from .elements import NAMES, WEIGHTS
from .encoders import Encoder, ThermometerEncoder, TreeEncoder
from .errors import ErrorModel
from .invariants import InvariantError
from .lfsr import Lfsr

__all__ = ["Dac", "Encoder", "ErrorModel", "ThermometerEncoder", "TreeEncoder", "Trace", "Lfsr", "ModelError",
           "InvariantError", "invariants", "NAMES", "WEIGHTS", "GATES", "trim_taps", "check_codes"]
