"""Oscillator envelope measurements"""

import os

# Hold numpy's BLAS to one thread before it loads. Its idle threads otherwise spin on
# every core while parallel benches run their measurements.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
