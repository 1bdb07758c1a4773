# ----------------------------------------------------------------------------
# __init__.py  postcorner package
# ----------------------------------------------------------------------------

import os

# BLAS and OpenMP read their thread counts once, when numpy is first imported,
# so they are set here before any module imports it. A threaded eigendecomposition
# of the 44 x 44 covariance of stage 1 costs 18 to 22 ms a generation against
# 0.7 ms on one thread, and ngspice inherits OMP_NUM_THREADS.
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS",
                    "BLIS_NUM_THREADS", "NUMEXPR_NUM_THREADS")

for _name in THREAD_VARIABLES:
    os.environ[_name] = "1"
