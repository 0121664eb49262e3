# Model bench refusing operating points that gmin stepping completed

The first whole `signoff run signoff/kontra_rail.toml` with the switched pass well and the reverse block, on the extracted amplifier with the other blocks as schematics, failed model_agreement, model_undershoot and model_trim, and with them the faults check of the current cap fault, which is caught by model_undershoot.

The model bench refused every block deck whose log held a line with "failed" in it. With the pass well held only by the cross-coupled selector and the weak tie MWT, and with the reverse detector beside it, some operating points now converge only on a second method: ngspice warns that dynamic gmin stepping failed and then completes the point with true gmin stepping. In the logs of the later CI run this happens six times, in the load_step deck at slow, slow_high and slow_passives_low and in the trim_codes deck at tt, and every one of those points completed. The bench read each as a failed run.

`model/measure.py` now has `recovered_fallbacks`, which accepts a failed stepping method only when a later method of the same point completes, and still refuses an error, an abort, a timestep too small and a stepping failure that no later method completes. Seven cases in `tests/cases/model_log_*.txt` test it.

The same circuit makes the drive_dc deck start dynamic gmin stepping at nearly every point of its grid (11,400 of the 14,339 completed steppings of that run over the seven corners), so it takes about 5 minutes a corner. In a shortened scratch copy of the fast corner's deck, raising ngspice's iteration limit for DC points to 300 (itl2) did not remove it: after about 90 s the copy had started dynamic gmin stepping 598 times, against 661 without the change. The deck was left as it is.
