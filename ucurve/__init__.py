"""ucurve: delay and leakage of sky130_fd_sc_hd cells under device shifts."""
import os as _os

# One BLAS thread: the fits are small, and a threaded BLAS sums in an order that depends on the
# thread count, which moves the joint parts fits (ucurve.rsm.fit.fit_parts_joint) in their last digits.
# With one thread a fit gives the same numbers on any machine and in any worker process.  Set
# before numpy is first imported; a caller that imported numpy earlier keeps its own setting.
for _k in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_k, "1")

__version__ = "0.1.0"
