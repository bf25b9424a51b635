Compression fit stopped by a Newton step
========================================

The second compression fit at tt stopped the model bench with "the output did not converge in the compression simulation" (``signoff sim signoff/lna.toml model --corner tt``, extracted core). The optimiser had tried a2 = 83 mA/V\ :sup:`2` and a3 = 169 mA/V\ :sup:`3`, where Newton steps clipped at 0.1 V did not settle a time step within 20 iterations. The residual of a step rises with the new OUT level, so the simulation now keeps a bracket of the residual's signs and bisects any Newton step that leaves it. The same fit then converged from the same start.
