# ======================================================================
#  __init__.py  nave-sizer package
# ======================================================================

import os

# One BLAS and OpenMP thread a process, set before numpy and scipy load. The kits are sized
# in processes of their own and the products are small, so the libraries' spinning threads
# only take cores from the other kit and from ngspice.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

__version__ = "0.1.0"
