# Controller bench: the loop model spun every BLAS thread

A timing of 300 `Plant.step` calls on the model's design-point corner took 6.2 CPU-seconds, or 20 ms a reference period, and a cold start of about 600 periods would have cost most of the 30 CPU-seconds allowed for one call. The plant's filter update multiplies 2x2 and 4x4 matrices, and numpy's BLAS started a thread pool for each, which spun on the shared cores. With OMP_NUM_THREADS, OPENBLAS_NUM_THREADS and MKL_NUM_THREADS set to 1 the same 300 periods took 0.62 CPU-seconds. `benches/logic.py` sets them, and `maklink.cosim` passes them to every simulator process it starts.
