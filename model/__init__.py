"""Class E model of Louvra: ideal design, loads, waveform solver, chart, supply and burst spectra."""

import os

# The solver's matrices are small, and BLAS threads only fight the ngspice runs beside it.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
