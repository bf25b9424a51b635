Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the specification found four more cases. Each finding below was worked through on the plan's own numbers. The table keeps the failing case, how serious it is, what was changed, and the test or run that now covers it. No limit of the specification was eased to answer any of them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The rail filter gave 20 dB at 100 MHz at tt and 17.4 dB at ff_cold, and four other supply paths at -30 dB each add in phase to about -12.9 dB against the 15 dB limit.
     - serious
     - The rail filter is sized for 21 dB or more at 100 MHz at ff_cold. Every other path (VBG, VB2, PB, substrate) is held 36 dB or more below the ripple, and their phasor sum 30 dB or more.
     - The rejection row at every corner. The supply bench prints the rail path at 100 MHz beside the total.
   * - R2
     - With OUT at 1 V at tt and a constant-gm current of up to 1.7 times typical, OUT falls near 0.66 V at ss_hot and a -28 dBm swing drives M2 into triode.
     - serious
     - Rload is 200 to 330 ohm, the IR drop of the load and the filter is 0.45 V or less at tt, and OUT sits near 1.35 V. Headroom is budgeted at ss_hot and at the hot, low-resistor, 1.62 V crossing.
     - The p1db row at ss_hot. The crossing run outside CI is not run yet and is listed as pending.
   * - R3
     - A start-up figure timed into 5 % of its own final value passed a reference that never starts and a start-up leg that never turns off.
     - serious
     - The startup bench compares the end of each phase with the settled current of a normal power-up and prints a time past the limit when the current misses its band or the leg still conducts.
     - The startup and startup_zero rows, and the planted fault that opens the start-up leg, which must fail startup_zero.
   * - R4
     - An inversion coefficient of 3 to 10 at 0.15 um gives 25 to 76 fF at the input, so Lg near 58 nH, S11 near -6 dB and NF over 6 dB.
     - serious
     - M1's width follows from the input capacitance, its length from the replica spread, and its inversion coefficient is a result. The reasons sit beside M1 in lna_core.
     - The s11 and nf rows.
   * - R5
     - A two-finger replica of a 0.15 um M1 spreads 5.0 % to 6.4 % in current, so the worst of 20 samples at -40 C is near 13.5 %.
     - serious
     - M1 is 0.3 um long with identical repeated fingers for M1 and M1R. The budget is 3 % systematic and 10 % for the worst of 20 samples at -40 C.
     - The atest row at every corner and the atest_mismatch row. A 20-sample testbus run at ss_cold on the schematic, recorded under Mismatch below.
   * - R6
     - A DC-coupled stability port at OUT draws about 3.6 mA through 50 ohm and drives M1 and M2 into triode, so mu reads high.
     - moderate
     - Port 2 is AC-coupled through 10 nF beside the mixer load, and the stability bench compares M1's current with the plain operating point.
     - The stability row. The bench withholds mu_min when the currents differ by more than 1 %.
   * - R7
     - In moderate inversion M1's gain expands, so a cubic fitted to the low levels never compresses.
     - moderate
     - The model bounds OUT between M2's triode edge and VDDF and fits that limit with the cubic term.
     - The model_gain row. The model is not built yet and is listed as pending.
   * - R8
     - An instance temperature on the NF source resistor can add the nominal temperature, so a true 6.3 dB reads about 6.0 dB.
     - moderate
     - The noise bench measures a plain 50 ohm pad in the same run through the same formula.
     - The nf row, and the pad row of the project's own configuration.
   * - R9
     - A detector law taken in gate volts misses the coupling divider, so the gain estimate reads 2.3 dB low.
     - moderate
     - The coupling factor is 0.9 or more by design and is measured by an AC run in the detector bench.
     - The detector_gain stretch row.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - M1's distributed gate resistance was in no simulation, because the kit's cards have no gate resistance and the extraction is capacitance only. A large gate resistance lowers gain and raises NF while every row passes.
     - serious
     - The common harness puts the calculated gate resistance in series with RFIN in every bench. Gates are contacted at both ends of every finger, which gives 3.0 ohm for 20 fingers of 4.5 um by 0.3 um. The layout must keep that rule.
     - The gain, s11 and nf rows, all simulated with the gate resistance in place.
   * - C2
     - The rows that must hold on the extracted core sit in a configuration that judges schematics, so layout capacitance at RFIN and OUT could lower the gain below its limit unseen.
     - serious
     - A configuration of kind analog that lists lna_core, bias_mirror and rail_filter, with the extracted-core rows at unchanged limits. The ATEST rows stay with the schematic.
     - Not built yet, because no layout exists. Listed as pending.
   * - C3
     - A pad check that divides total output noise by the source's share reads 3.01 dB only when the source is left at the corner temperature.
     - moderate
     - The noise factor is referred to 4kT0Rs with T0 = 290 K, and both pad resistors are held at 290 K. The pad then reads 3.01 dB only when the source is at 290 K.
     - The pad row of the project's own configuration at every corner.
   * - C4
     - With EN_DET and EN_DET_B swapped, ATEST floats in code 10 and no binding row notices.
     - serious
     - The system bench checks that ATEST follows DET in code 10, takes the replica's current in code 01 and is isolated in codes 00 and 11, and it prints no gain_db when a check fails.
     - The function and function_tt rows, and the system_checks row of the project's own configuration.

Mismatch
--------

Finding R5 asks for one 20-sample run of the testbus bench at ss_cold on the schematic, outside CI. It was run as ``signoff sim signoff/lna.toml testbus --corner ss_cold --samples 20`` on the cells of the commit that carries this section, with the sign-off command's fixed seeds. On the schematic, the replica's error against M1's current per finger ran from -7.75 % to +9.86 % over the 20 samples, with a sigma of 4.9 %. The worst sample (number 13) is +9.86 %, inside the plan's budget of 10 % for the worst of 20 samples at -40 C and the specification's 15 % limit, with 0.14 % of margin against the budget. The nominal error at ss_cold was -0.65 %. The CI run holds the same 20-sample check at tt only, as the atest_mismatch row.
