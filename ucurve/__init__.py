"""ucurve: delay and leakage of sky130_fd_sc_hd cells under device shifts."""
__version__ = "0.1.0"
