"""Smallest-area sizing of analog blocks on IHP SG13G2."""

import os

# Fix the BLAS threads and kernels before numpy and scipy load. The subproblems of SLSQP go
# through BLAS, and another thread count or kernel moves their last bits, which after a few
# polish rounds gives another sizing than the committed one.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"
os.environ["OPENBLAS_CORETYPE"] = "Haswell"
