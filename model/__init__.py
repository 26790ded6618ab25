import os

# Pin BLAS to one thread before numpy loads, because the machine's cores are
# shared with the circuit benches and the matrices here are 3 by 3.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
