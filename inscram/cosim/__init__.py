"""Co-simulation of the DAC: the controller RTL (or any model encoder) driving the transistor cells in
ngspice. `run` is the entry point; see `inscram.cosim.run` and docs/cosim.md."""
from .harness import (BAND_LSB, CHECKS, LSB, PERIOD, SAMPLE_BEFORE, CosimCheckError, CosimError, CosimResult,
                  run)

__all__ = ["run", "CosimResult", "CosimError", "CosimCheckError", "CHECKS", "PERIOD", "LSB", "BAND_LSB",
           "SAMPLE_BEFORE"]
