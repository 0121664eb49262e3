# Model bench refusing operating points that gmin stepping completed

These runs were the first whole `signoff run signoff/kontra_rail.toml` with the switched pass well and the reverse block, on the extracted amplifier with the other blocks as schematics.

The model bench refused its drive_dc deck at several corners, so model_agreement, model_undershoot and model_trim failed, and with them the faults check of the current cap fault, which is caught by model_undershoot. The deck sweeps the forced d2 level and vout over a grid. With the pass well held only by the cross-coupled selector and the weak tie MWT, and with the reverse detector beside it, ngspice needs dynamic gmin stepping at nearly every point of that grid, and at some points dynamic gmin stepping fails and true gmin stepping then completes. The bench refused every log line with "failed" in it, so a point that converged was read as a failed run.

`model/measure.py` now has `recovered_fallbacks`, which accepts a failed stepping method only when a later method of the same point completes, and still refuses an error, an abort, a timestep too small and a stepping failure that no later method completes. Seven cases in `tests/cases/model_log_*.txt` test it. The deck still needs gmin stepping at nearly every point, so drive_dc takes about 5 minutes a corner; raising ngspice's iteration limit for DC points (itl2 300) did not change the count in a shortened scratch sweep.
