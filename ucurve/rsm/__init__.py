"""Response surfaces: the shift grid run through ngspice (grid), the fitting code of equation (1) of the
paper (fit), and the per-cell surfaces built from the grid (surfaces)."""
