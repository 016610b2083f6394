"""The switch driver: one cell an element, from the controller's 1.8 V logic lines to the unit cell's eight gates."""
