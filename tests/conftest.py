import os

# As in benches/measure.py: small matrices, and BLAS threads would only contend with other runs.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
