import os

# The tests solve many small dense systems, which BLAS threads slow down several times on a many-core host
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
