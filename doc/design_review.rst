Design review
=============

The architecture was reviewed before design work began, and a second reading of the architecture and the specification found four more cases. The architecture's sections on layout, the logic flow, the model and the planted faults had a review of their own when they were written, and the first cut of the whole circuit was reviewed again before the core was drawn. Each finding below was worked through on the architecture's own numbers or on the named run. The table keeps the failing case, how serious it is, what was changed, and the test or run that now covers it. No limit of the specification was eased to answer any of them.

Findings on the architecture
----------------------------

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
     - The p1db row at ss_hot, and the hot, low-resistor, 1.62 V crossing (ff_hot_low_vdd) of the crossings record on the page Crossings.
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
     - The atest row at every corner and the atest_mismatch row. The mismatch record (``make mismatch``) runs the testbus bench with 300 fixed-seed samples at tt and ss_cold and the ac bench with 20 samples at tt, with lna_core, bias_mirror and rail_filter extracted. The page Mismatch gives its statistics. The worst of 300 samples lies about 3 sigma from the mean, so it is no measure of the architecture's budget for the worst of 20.
   * - R6
     - A DC-coupled stability port at OUT draws about 3.6 mA through 50 ohm and drives M1 and M2 into triode, so mu reads high.
     - moderate
     - Port 2 is AC-coupled through 10 nF beside the mixer load, and the stability bench compares M1's current with the plain operating point.
     - The stability, low_gain_stability and stability_bias rows. The bench withholds both mu figures when the currents differ by more than 1 %.
   * - R7
     - In moderate inversion M1's gain expands, so a cubic fitted to the low levels never compresses.
     - moderate
     - The model bounds OUT between M2's triode edge and VDDF and fits that limit with the cubic term.
     - The model_gain and model_p1db rows at every corner. The page Model records lists the model's P1dB beside the transistors' at every corner.
   * - R8
     - An instance temperature on the NF source resistor can add the nominal temperature, so a true 6.3 dB reads about 6.0 dB.
     - moderate
     - The noise benches measure a plain 50 ohm pad in the same run through the same formula, and print no noise figure when it misses 3.01 dB.
     - The nf and low_gain_nf rows, and the noise_pad row of the project's own configuration.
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
     - The common harness puts the calculated gate resistance in series with RFIN in every bench. Gates are contacted at both ends of every finger. The figure is computed from the drawn gate (finding R21).
     - The gain, s11 and nf rows, all simulated with the gate resistance in place.
   * - C2
     - The rows that must hold on the extracted core sit in a configuration that judges schematics, so layout capacitance at RFIN and OUT could lower the gain below its limit unseen.
     - serious
     - A configuration of kind analog that lists lna_core, bias_mirror and rail_filter, with the extracted-core rows at unchanged limits. The ATEST rows stay with the schematic.
     - The configurations signoff/lna_core.toml, bias_mirror.toml and rail_filter.toml, each with DRC, LVS, extraction and one row on its cell. signoff/lna.toml simulates the three extracted cells in every bench.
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

Findings on the architecture's layout, logic and model
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The testbus and stability benches summed M1's finger currents by device name, which the extracted netlist renumbers, so atest, atest_mismatch and stability would fail on the drawn core. Dividing the Rload drop by a nominal Rload reads +16 % at ff_cold for a true -1.2 %.
     - serious
     - The testbus bench wires the leaf cells at its own top level and reads M1's current as the current into lna_core's VDDF pin with ``.probe``. The stability bench compares the Rload drops of its two copies, in which Rload cancels. On the schematic at tt (``signoff sim signoff/lna.toml testbus --corner tt`` and the same for stability, each beside a copy of the old deck) the new testbus figure read -0.74488 % against -0.74485 % by device names, at 0.85116 mA in both, and mu_min read 1.3285 both ways.
     - The atest, atest_mismatch, stability and stability_bias rows, all on the extracted core.
   * - R11
     - Cdc's bottom plates and the gate wiring raise the input capacitance once the core is extracted, so 20.5 nH resonates below the band. The extracted core read 256 fF at RFIN against 193 fF on the schematic, and S11 of -4.9 dB at tt.
     - serious
     - The harness's gate inductor is found by a sweep on the extracted core, and was re-centred when the core was redrawn with one Cdc unit. The failure note on the extracted input match gives both sweeps.
     - The s11 and nf rows on the extracted core at every corner.
   * - R12
     - The model's gain error is a fitting residual, so a circuit slip moves the core and the fitted model together.
     - serious
     - The model bench prints the fitted model's own figures, held to the specification's limits, and the model fault is a slip in bias_ref's drawing, which every bench simulates from its extraction.
     - The rows model_gain_least, model_s11, model_nf and model_p1db, and the planted fault that lengthens the beta multiplier's resistor tenfold in bias_ref, which fails model_gain_least while model_gain stays within 0.01 dB.
   * - R13
     - The flow's decoder netlist has no junction areas or wire loads.
     - moderate
     - Kit cells from their own layout, or junction areas from the generator, and wire capacitance from the flow's SPEF.
     - Every kit cell of the routed decoder is listed with ``parasitics = "c"`` and extracted from the kit's layout, and flow/netlist.py adds each routed net's SPEF capacitance and stops the build on an unlisted kit cell. The testbus, power and system benches at tt and the system bench at ss_cold were run with it (``signoff sim``), with every row met.
   * - R14
     - A committed decoder netlist can go stale after an RTL change.
     - moderate
     - The benches read the built netlist, or a [[rebuilt]] entry holds the committed copy.
     - cells/coexist_lna.spice includes build/flow/test_decoder.spice, which ``make flow`` rebuilds whenever the RTL, the flow files or signoff/lna.toml change. No copy is committed.
   * - R15
     - A source resistor bypassed at RF gives a negative input resistance of about -33 ohm.
     - moderate
     - The fallback for the replica spread is a larger replica or a longer M1, and neither is needed.
     - The atest_mismatch row, and the mismatch record on the page Mismatch, whose worst sample lies inside the 15 % limit without either fallback.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C5
     - An ASCII raw file cut inside its last number read a shorter number without an error.
     - moderate
     - The reader fails on a value line without its line end, which ngspice always writes.
     - test_ascii_file_cut_inside_its_last_number_fails
   * - C6
     - A wrong point count in a plot before the last one, in a binary file with several plots, resynchronised on a later header line.
     - moderate
     - Every plot must start with its Title line.
     - test_wrong_point_count_before_another_plot_fails, with one point too few and one too many
   * - C7
     - A file with several plots cut at a plot boundary read cleanly, so the last plot could be another analysis.
     - moderate
     - The caller names the analysis that the last plot must hold (for example AC Analysis), and the reader fails on any other.
     - test_file_cut_at_a_plot_boundary_fails_for_the_analysis_expected
   * - C8
     - The orientation check passed a passive reciprocal two-port in one port order, because forward gain had only to exceed reverse gain.
     - moderate
     - Forward gain must exceed reverse gain by 10 dB inside 2.4 to 2.4835 GHz. The stability sweep runs at 100 points a decade so that the band holds points.
     - test_passive_reciprocal_two_port_fails_in_both_orders and test_margin_is_in_decibels
   * - C9
     - P1dB was referred to the gain at the lowest level, which is already compressed, so it read about 0.25 dB high near -28 dBm.
     - moderate
     - The small-signal gain is extrapolated to zero input from the two lowest levels, which is exact for a cubic.
     - test_known_cubic_compression against the exact point of y = a1 x - a3 x^3, and test_compression_near_the_limit_is_not_read_high
   * - C10
     - The whole-circuit bench measured code 00 1.0 us after the supply ramp, while the core was still settling.
     - moderate
     - Code 00 is measured from 2.2 us after the ramp, past the 2 us start-up limit.
     - The function and function_tt rows.
   * - C11
     - The compression transient runs 20 periods, far shorter than the bias networks' time constants, so it could read P1dB high.
     - moderate
     - One level held for 1.5 us, at five levels at ss_hot, outside CI. The settled OUT level falls over the first 0.3 us, so the CI figure reads high by the amount that the page Compression settling gives, far inside the margin to the limit. The CI bench is kept, because eight settled levels would take several minutes of CPU.
     - The settling record (``make settling``).
   * - C12
     - The rail filter's comment blamed capm.6 for the 30 um plates, which is not a rule of the kit's deck.
     - minor
     - The comment names Magic's generator, which draws no larger side.
     - none needed
   * - C13
     - Power-up draws an in-rush, with M1's current near 2.5 times its settled value at ff_cold, and no figure recorded it.
     - minor
     - The startup bench prints the peak and settled supply current and the core's peak ratio at every corner.
     - The startup bench's printed figures.
   * - C14
     - Finger currents were summed line by line, and the post scripts edited sys.path.
     - minor
     - The device-name sums went with R10, and the post scripts run as modules of the project.
     - The benches' own runs.

Findings on the drawn design and the power-down
-----------------------------------------------

The drawn design was read again at its waveforms, operating points, drawn cells and extracted netlists, and the sections on power-down, the gain step and the whole macro were reviewed by calculation before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - While VB2 was still low, MCR was off, so the replica's PMOS current drove REPLICA_GATE, VBG and M1's gate toward VDD. At ss_cold M1 carried 3 times its settled current on the way up and needed 1.71 us after a 0.2 us ramp.
     - serious
     - A start-up stage in bias_mirror bypasses the replica's cascode and charges VB2 from VDD while VB2 is low, and is cut once VB2 is up. Cdc is one MIM unit, so Rgb times Cdc is 60 ns or less at ss_cold. The startup bench also runs a 0.2 us ramp and prints the worst peak of M1's current against its settled value.
     - The startup, startup_zero, startup_fast and startup_peak rows, and the wake and wake_peak rows, at every corner. The note on the start-up time at ss_cold gives its three parts.
   * - R17
     - While VDD was low both PMOS switches of the test bus were on, and a tester holding 0.9 V drove 20 to 36 uA into the chip.
     - moderate
     - DET's switch is an NMOS alone. The datasheet states that ATEST is held at 0 V while VDD is down, and the whole-circuit bench's tester does so.
     - The system bench's ramp check (system_checks), which fails on more than 1 uA from the grounded ATEST pin during the ramp.
   * - R18
     - The 0.89 V left on ATEST after code 01 landed on the detector's hold capacitor and moved the code-10 reading by 30 % of a 3.35 mV shift at ss_cold.
     - serious
     - ATEST is clamped to VSS in codes 00 and 11 and in power-down. The tester's line is modelled as 2 pF, code 10 is entered from the clamped code 11, and the datasheet gives the wait and how it grows with the line's capacitance.
     - The system bench's code-10 checks (system_checks): ATEST follows DET, DET's drift at the window's end, and ATEST clamped in codes 00 and 11.
   * - R19
     - At ss_cold, 2.2 us after the ramp, VB2 still rose 18 mV/us and M1's current was 1.4 % high.
     - moderate
     - The start-up repair of R16. Every window of the whole-circuit bench checks the drift of M1's current at its end.
     - The system bench's drift checks (system_checks).
   * - R20
     - lna_core's whole VSS current left through a 0.41 um met1 p-tap ring, reached by 5 vias at each end of the source strap, at the kit's via limit at the hot corner.
     - serious
     - A VSS bus of its own beside the transistor rows, tied to the source strap along its length, with the pin at the cell's edge. Straps and vias carry 2 times the hot-corner current by the kit's figures.
     - lna_core's analog configuration (DRC, LVS and the gain row on the extracted cell).
   * - R21
     - One contact on each gate head gave M1 a gate resistance of about 8 ohm against the harness's 3.0 ohm.
     - moderate
     - The gate heads carry enough contacts for a computed figure under 5 ohm, and the harness uses that figure. The note on M1's gate resistance gives the computation.
     - The nf and s11 rows on the extracted core.
   * - R22
     - Cdc's bottom plates lay on RFIN over untapped substrate, up to 65 um from the nearest tap.
     - moderate
     - Cdc is one unit whose bottom plate faces a tapped substrate.
     - The s11 and nf rows on the extracted core.
   * - R23
     - The drawn cells had labels but no pin shapes, and bias_mirror's pins sat 7 to 23 um inside under a met3 sheet.
     - moderate
     - Every port of every drawn cell is a pin shape with its label on a routing layer at the cell's edge.
     - Each drawn cell's LVS in its analog configuration, and the macro's LVS and LEF in signoff/coexist_lna.toml, whose straps reach every pin from outside its cell.
   * - R24
     - The rail filter spends 0.082 mm2 on single-layer MIM.
     - moderate
     - 16 units of cap_mim_m3_2 over cap_mim_m3_1 with nfet_01v8 gate capacitance beneath them hold the same RC in about a sixth of the single-layer array's area (note on the stacked rail filter). The areas are in the datasheet's table Drawn cells.
     - The rejection row at every corner and rail_filter.toml's row, and the macro's area from the lvs check of signoff/coexist_lna.toml.
   * - R25
     - The model fails outside its fitted points (large signals, supply coupling above 200 MHz, RFIN's DC block, the whole supply current), and a user has no pin order, parameter file or valid default set.
     - moderate
     - Not built yet. The model's wider range, its parameter files and its wrapper are on the pending list.
     - Not covered yet.
   * - R26
     - The switched cascode gates of a gain step would follow DRAIN1 behind their switches and lose most of the step.
     - serious
     - Each switched gate line of the cascode has its own MIM capacitor to VSS behind its switch, and the ac, noise and stability benches also run in low gain.
     - The low_gain_step_least, low_gain_step_most, low_gain_nf and low_gain_stability rows at every corner.
   * - R27
     - At ss_cold the gate's tail alone needed about 0.78 us, and holding REPLICA_GATE alone would stop MBOOST and bring the sequence near 1.9 us.
     - serious
     - The repair of R16 keeps VB2 charging from VDD while the replica is bypassed, and Rgb times Cdc is 60 ns or less at ss_cold, within a budget of 1.2 us.
     - The wake, startup and startup_fast rows at ss_cold, and the note on the start-up time at ss_cold.
   * - R28
     - A low-gain P1dB of -12 dBm needs about 4.5 mA of fundamental, beyond what M1 and its cascode carry at ss_hot.
     - serious
     - The low-gain target is -16 dBm, from eight levels up to -8 dBm.
     - The low_gain_p1db row at every corner.
   * - R29
     - The low-gain NF of a current-steering step is 8.0 to 8.6 dB at ss_hot, over an 8 dB target.
     - moderate
     - The low-gain target is 9 dB.
     - The low_gain_nf row at every corner.
   * - R30
     - Once bias_ref, detector and test_bus are drawn, their SPICE is no longer simulated, so faults patched into it change nothing.
     - moderate
     - Every planted fault of bias_ref is a patch to its layout script (the kick device's drain via left out, the pull-up gates drawn to VSS, RS generated ten times too long) with a build step that redraws the cell.
     - The faults check of signoff/lna.toml, in which each of them fails its row at every corner.
   * - R31
     - The whole-circuit bench already took about 105 s of CPU at one corner, and power-down and wake-up would add 3 to 4 us at the tone's step.
     - moderate
     - Power-down and wake-up with a tone run in a deck of their own (modes), and each transient states its time-point count.
     - The benches' CPU times in the datasheet's section Sign-off.

Findings on power-down and the repaired start-up
------------------------------------------------

The design with power-down was read again at its supply dips, EN glitches and wake-up at ss_cold, sf and ff, at a 100 pF tester line, at the planted power-down fault, and at the drawn core and mirror with the kit's stress parameters. The repairs were then reviewed by calculation before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - With EN high, a dip of VDD to 0.9 V for 2 us at sf, 85 C, 1.62 V left VB2 above the start-up sense's threshold but below what MCR needs, so the boost never fired and M1 peaked at 1.57 times its settled current.
     - serious
     - The sense compares VB2 with a tracking reference, a diode-connected copy of MCR over a device at MDR's saturation voltage, so it fires whenever MCR starves, whatever VB2's level.
     - The startup bench's three dips in the startup_peak row at every corner, the configuration signoff/startup_sf.toml at sf, 85 C, 1.62 V, and the dip sweep of the page Crossings at sf and fs, hot and cold.
   * - R33
     - The wake-up time was read from M1's current while the gain at ss_cold was still 0.68 dB low.
     - serious
     - Wake-up ends when M1's current is within 5 % and the gain within 0.2 dB of their settled values, whichever is later.
     - The wake row, from the wake bench, and the wake_current row, from the powerdown bench.
   * - R34
     - The detector's read-out held on a 2 pF tester line only, and a 100 pF line moved DET by about 100 mV against a 3.35 mV shift.
     - serious
     - DET is buffered onto ATEST in code 10 by a PMOS follower, and the datasheet gives the tester's procedure and the largest line.
     - The tester_gain_error row on a 150 pF line at every corner, from the tester bench.
   * - R35
     - The design leaks 1.5 to 7.6 nA in power-down, so a fault that adds 0.38 to 1.19 uA failed the 1 uA limit at ff_cold alone.
     - moderate
     - The design's own budget of 0.1 uA is a row at every corner beside the limit.
     - The powerdown_budget row, which the planted pull-up fault fails.
   * - R36
     - The replica diode was drawn as a lone finger while M1's fingers sit in a long row, and the kit's stress model, which no netlist switched on, set M1's current near 1.29 mA instead of 0.85 mA at tt.
     - serious
     - MDR, MCR and MDC are drawn with shared-diffusion dummies like M1's and M2's rows, and the layout script writes the drawn sa and sb of the ratio devices into a netlist of their own.
     - The stress row at every corner, from the stress bench.
   * - R37
     - rail_filter has labels but no pin shapes.
     - moderate
     - VDD, VDDF and VSS are pin shapes at least 2 um long at the stacked filter's edge.
     - rail_filter.toml's LVS and the macro's LVS and LEF.
   * - R38
     - M2's gates were contacted at one end, about 32 ohm in series with VB2's RF ground.
     - moderate
     - Every M2 finger is contacted at both ends.
     - The nf row on the extracted core, and the note on lna_core's cascode row.
   * - R39
     - OUT's strap ran 0.5 um from DRAIN1's along the cascode row, coupling 19.2 fF across the cascode.
     - moderate
     - OUT's strap no longer runs beside DRAIN1's. Most of the coupling is between the fingers' own source and drain strips, which any finger row has, so the extracted figure fell only to 18.3 fF (the note on lna_core's cascode row).
     - The gain and stability rows on the extracted core.
   * - R40
     - The harness held M1's gate resistance at its typical figure at every corner.
     - moderate
     - The harness computes it from the drawn gate at each corner's poly sheet and contact resistances.
     - The nf row at ss_hot and ss_cold, and the note on M1's gate resistance.
   * - R41
     - A failed measure printed a passing figure in the power and powerdown benches.
     - serious
     - Every measure starts at a value that fails its row, and each worst-of accumulator at its passing end.
     - Each row's own bench.
   * - R42
     - Figures disagreed between documents, and many sizes had no reason beside the device.
     - moderate
     - Each figure is stated once, in the page that its run writes, and every size of the cells touched by the gain step has its reason beside it.
     - The documents. Every device of bias_ref, the detector and the test bus has its size's reason beside it.
   * - R43
     - A brown-out sense on VB2 against REPLICA_GATE plus a gate-source voltage stays high in normal operation, and one on REPLICA_DRAIN is crossed by a LOW_GAIN edge's droop of VB2.
     - serious
     - The tracking reference of R32.
     - SENSE's level in the startup bench at every corner, VB2's droop in the gain-settling bench, and the stress and atest rows.
   * - R44
     - The supply dips could not fail in CI, because the brown-out failed only at sf, 85 C, 1.62 V, which no CI corner is.
     - serious
     - A configuration of the project's own runs the startup bench at that corner in CI, and a 1.2 V dip tests the sense itself.
     - signoff/startup_sf.toml.
   * - R45
     - A gain-ready wake-up between 1 and 2 us could not be seen in the modes bench's 1 us window.
     - serious
     - The wake bench reads the gain in windows to 2.2 us after EN's edge and the settled gain in the same run, and prints a failing time for a gain not ready by its last window.
     - The wake row.
   * - R46
     - Discharging the tester line before code 10 cannot hold the detector reading, since DET recharges the line through about 11 kohm.
     - serious
     - DET is buffered onto ATEST in code 10, so the line is driven by the follower and not by DET's hold.
     - The tester_gain_error row at every corner.
   * - R47
     - A follower on ATEST sized for the line would sink more than the replica's current in code 01.
     - serious
     - The follower's drain is cut by an NMOS that conducts in code 10 only, its well is tied to its source, its pull-up is a mirror of its own that is off outside code 10, and the detector's law is taken through it.
     - The atest and atest_mismatch rows in code 01 with the buffer present, test_bus.toml's atest row, and the detector and tester rows.
   * - R48
     - The datasheet gave the buffer's code-10 current without conditions; at fast process, 1.98 V and 85 C it is higher.
     - minor
     - The datasheet and the buffer note limit that figure to the four corners.
     - No row binds this current.

Mismatch
--------

Finding R5 asks for one 20-sample run of the testbus bench at ss_cold on the schematic, outside CI. It was run as ``signoff sim signoff/lna.toml testbus --corner ss_cold --samples 20`` on the cells of the commit that carries this section, with the sign-off command's fixed seeds. On the schematic, the replica's error against M1's current per finger ran from -7.75 % to +9.86 % over the 20 samples, with a sigma of 4.9 %. The worst sample (number 13) is +9.86 %, inside the architecture's budget of 10 % for the worst of 20 samples at -40 C and the specification's 15 % limit, with 0.14 % of margin against the budget. The nominal error at ss_cold was -0.65 %. The CI run holds the same 20-sample check at tt only, as the atest_mismatch row.

The mismatch record (``make mismatch``) runs the testbus bench with 300 fixed-seed samples at tt and ss_cold and the ac bench with 20 samples at tt, with the drawn cells extracted. Its statistics and worst samples are on the page Mismatch. The worst of 300 samples lies about 3 sigma from the mean, so it is no measure of the architecture's budget for the worst of 20.
