"""Manrail measurement and design scripts."""

import os

# The fits solve small systems, and the benches run side by side, one core each: one
# thread for the numerical libraries, unless the caller has set its own.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
