"""Co-simulation of the DAC: the controller RTL (or any model encoder) driving the DAC's schematic top in
ngspice, on nominal devices or on one Monte Carlo die. `run` is the entry point; see `inscram.cosim.runner.run`
and docs/cosim.md; the HD2 study is `inscram.cosim.study` (make hd2)."""
from .harness import BAND_LSB, CHECKS, LSB, PERIOD, SAMPLE_BEFORE, CosimCheckError, CosimError, CosimResult
from .runner import run

__all__ = ["run", "CosimResult", "CosimError", "CosimCheckError", "CHECKS", "PERIOD", "LSB", "BAND_LSB",
           "SAMPLE_BEFORE"]
