Replica's turn-on moved M1's bias in code 01
============================================

The system bench's code-01 window showed M1's current moving while the replica was read: -1.31, -0.95, -1.03 and -1.74 % per us at tt, ss_hot, ss_cold and ff_cold (CI run of commit 9b64c9e, extracted core, mirror and filter), against the check's ceiling of 3 % per us. Code 11 showed the opposite move, +0.53 to +0.91 % per us.

A deck of the same sequence without the tone, on the drawn cells at tt, showed the cause. With the bus off, REP floated down to VSS, so the replica M1R and its cascode M2R sat in deep triode with their channels fully formed. When the tester's hold brought REP to 0.88 V, both went into saturation and gave up part of their channel charge: VBG, M1R's gate, rose 0.30 mV and VB2, M2R's gate, 0.74 mV. M1's gate followed VBG through Rgb and Cdc and VB2 recovered through its filter, so M1's current rose 0.14 % and then fell back through the whole read-out window. Neither the decoder's edges nor the buffer's switches moved the bias (PB moved by 0.06 mV at the code edge).

The test bus now holds REP up from VDD through a minimum NMOS whose gate is EN_REP_B, so that the replica conducts in every code and only its drain moves when the bus selects it. The replica's current then flows from VDD while the bus is off, about 85 uA at tt, and none in power-down, where VBG is clamped. On the deck without the tone the code-01 drift fell from -1.33 to -0.22 % per us. On the system bench at tt with every cell drawn and the test bus's buffer in place (``signoff sim signoff/lna.toml system --corner tt`` on the commit that adds the hold), code 01 reads +0.153 % per us and code 11 +0.090 % per us. The CI run of commit 982475f (every cell extracted) reads the following.

.. list-table::
   :header-rows: 1

   * - corner
     - code 01 before, % per us
     - code 01 with the hold, % per us
     - code 11 with the hold, % per us
   * - tt
     - -1.31
     - +0.15
     - +0.09
   * - ss_hot
     - -0.95
     - +0.42
     - -0.28
   * - ss_cold
     - -1.03
     - +0.67
     - -0.23
   * - ff_cold
     - -1.74
     - -0.35
     - -0.10

