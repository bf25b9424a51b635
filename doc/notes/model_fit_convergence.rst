Compression fit stopped by a Newton step
========================================

The second compression fit at tt stopped the model bench with "the output did not converge in the compression simulation" (``signoff sim signoff/lna.toml model --corner tt``, extracted core). The optimiser had tried a2 = 83 mA/V\ :sup:`2` and a3 = 169 mA/V\ :sup:`3`, where Newton steps clipped at 0.1 V did not settle a time step within 20 iterations. The residual of a step rises with the new OUT level, so the simulation now keeps a bracket of the residual's signs and bisects any Newton step that leaves it. The same fit then converged from the same start.

With the gain-step core extracted, the same message stopped the model bench at ss_hot (``signoff sim signoff/lna.toml model --corner ss_hot``). Newton steps that stayed inside the bracket cycled near M2's knee for all 100 iterations of a time step. After 40 Newton iterations every step is now a bisection of the bracket, which halves it each time and settles within 60 more. The bench then completed at every corner, with gain errors of -0.0067, -0.0057, -0.0058 and -0.0076 dB at tt, ss_hot, ss_cold and ff_cold.
