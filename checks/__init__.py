"""Checks of ucurve against paths that do not share the product's code (see checks/indep.py)."""
