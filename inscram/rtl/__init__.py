"""The controller RTL's tools, below the cells and the co-simulation: the Icarus runner and its check
against the model (`icarus`), the probe bits as a model Trace (`probes`), and the trim decoder's table read
from the RTL (`trim_table`), which the DAC top's benches apply to the trim string."""
