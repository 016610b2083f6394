"""inscram: a 6-bit current-steering DAC with tree-structured DEM and ISI scrambling (SKY130, 1.2 V).

`inscram.model` is the Python reference model every other part is held against.
"""
