"""ngspice characterisations behind the unit cell's sizing (cells/unitcell/sizing.py): `gmid`."""
