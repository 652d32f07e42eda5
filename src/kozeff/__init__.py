import os

# the stage and crosstalk steps fork their workers after numpy has run, and a forked child that inherits a busy
# BLAS thread pool can wait on it forever (the first-corner stage step hung so with six workers), so every BLAS
# runs one thread, as every ngspice run does
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
