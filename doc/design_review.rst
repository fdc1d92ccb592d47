Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification and the plan and
working concrete cases through them by hand. Each finding below is a case that was shown to fail,
with its fix as built and the run that now covers it. A second reading of the plan added the second
table, a review of the first complete channel, run with the project's own benches, the third, and
a review of its inputs off nominal the fourth, the excitation from 4 to 150 kHz the fifth, the
drawing of the signal path the sixth, and a review of the frequency error, the held references and
the LED driver the seventh.
Figures name the bench, corner and view that produced them. They are from the schematic unless they
say extracted; before the sixth table only the comparator and the DAC unit array were drawn, and
since then the TIA, the mixer pair and the follower pair are too.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - TIA loop at the fast corner with Cf near 1 pF: Rf 91 kOhm, GBW near 14 MHz and the second
       pole at twice GBW leave 42 to 44 degrees of phase margin, below the 45 degree row.
     - serious
     - First built with Cf 1.5 pF, which met the rows at the three corners (53.6 degrees at
       fast) but not at slow and hot (third table, case 1). The TIA now has a faster amplifier
       and Cf 1.18 pF (cap_cmim 28u by 28u): 65.7 degrees at typical, 71.4 at slow and 59.1 at
       fast, and no less than 59.0 at any crossing of the ranges.
     - tia bench, rows tia_stability and tia_bandwidth at every corner; the planted fault
       tia_cf_tenth
   * - 2
     - The half-LSB unit's 0.25 uA flows into VMID through its 100 kOhm; with a 1 uA divider VMID
       rises 75 to 82 mV and the DAC and mixer lose their headroom at 1.08 V.
     - moderate
     - First built as two 45 kOhm strips (22.5 kOhm Thevenin). Supply ripple later moved the
       divider to 433 and 367 kOhm (200 kOhm Thevenin), whose uneven split cancels the half
       unit's 50 mV lift at 1.2 V (third table, case 8).
     - channel bench records vmid_offset_mv
   * - 3
     - A set bit driving a PMOS switch gate high turns its units off, so the search ends at
       code 15 with nothing cancelled.
     - serious
     - Each bit drives its output switch through a kit inverter, so a set bit pulls the switch
       gate low.
     - channel bench records final_code and idac_ua (code 10 and 5.04 uA at typical); the
       search bench records both for every mismatch sample
   * - 4
     - Noise at 85 C with the DAC at full code, 0.5 um2 units and R_m of 100 kOhm: about
       1.7 pA/rtHz against 1.5.
     - serious
     - Units of 6.4 um2 (W 0.4u and two 8u halves in series), a 1:1 reference mirror, R_m
       50 kOhm with C_m 40 pF, VREF decoupled by 50 pF. See the note on noise at 100 kHz for
       the first cut's 1.53.
     - noise bench, row input_noise, with each block's share printed by its post script
   * - 5
     - Drift between the two half-readings does not cancel; a 40 us gate line is still moving
       when the windows open.
     - moderate
     - Gate-line tau of 14 us typical and 15.5 us at the wcs resistor and capacitor corner; the
       demodulation clocks start ten cycles before the first reading. A reading is now eight
       segments, first N I I N I N N I and since the seventh table N N I I I I N N with four of them
       turned, which cancels a straight drift on each output outright.
     - channel bench records level_drift_i_mv and level_drift_q_mv; rows phase_typical and
       phase_corners
   * - 6
     - A fault caught by a long bench reruns it at every corner and breaks the 30 minute aim.
     - moderate
     - The planted circuit fault is caught by tia_stability on the tia bench, which takes
       seconds a corner.
     - CI time of each landing
   * - 7
     - A clock period typed as 6.667 us against a 150 kHz source is 50 ppm off and moves the
       phase by 0.51 degree between the readings.
     - moderate
     - One parameter, fexc, sets both clocks, the photodiode source and the windows, which the
       bench writes in whole cycles.
     - phase extraction test with a 50 ppm offset and its known error of 0.54 degree

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built, or why none
     - Test or run that covers it
   * - 1
     - The hold mixers pass baseband noise with a gain of one, and the half-reading difference only
       removes what is static. Noise from a few hundred hertz to tens of kilohertz, mostly the DAC
       current's, stays in every reading; a figure at 100 kHz does not show it.
     - serious for the precision figure
     - Held: the first cut's spectrum gave 1.2 degrees at 100 nA peak. The bias line lost its
       1 MOhm filter resistor, the bias fingers grew to 4u by 8u and the reference mirror is 1:1,
       which gave 0.36 degree. The reading then changed to eight alternating segments of four
       cycles, which moves its sensitivity from 5 kHz to 19 kHz, and the TIA's 1/f noise halved:
       0.196 degree at typical, 85 C. The DAC array kept its sizes (see the note on
       low-frequency noise).
     - noise bench prints precision_estimate_deg from its spectrum (100 Hz to 1 MHz, weighted by
       the reading's own clock and window pattern); the specification's row model_precision is
       judged on the model with noise drawn from each corner's spectrum: 0.177 degree at
       typical, 0.155 at slow and 0.2045 at fast from CI's 24 readings in the clean-clone CI run
       of commit 29ec877; ``make precision``, 96 readings a corner outside CI, gives 0.154, 0.137
       and 0.176 (see the note on low-frequency noise); CI's figure at fast stays on the pending
       list

Findings of the review of the first channel
-------------------------------------------

Each case was seen on the first complete channel with the project's own benches, one bench at one
corner at a time, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - TIA at slow process, 1.08 V and 85 C: 0.72 MHz against the 1 MHz row. The mirror's Vsg of
       0.735 V left the input pair 0.1 V of Vds, and Cf of 1.5 pF capped the bandwidth near
       0.9 MHz with wcs passives.
     - serious
     - Wider mirror (W/L 16), pair W 64u L 1u at 15 uA a side, second stage 60 uA, Cf 1.18 pF.
       1.44 MHz at slow and 85 C, and 1.44 MHz or more with 59 degrees or more at every crossing
       (note on the TIA at slow and hot).
     - tia bench; own row tia_bandwidth_slow_hot, at least 1.0 MHz at slow and 85 C
   * - 2
     - The DAC units, its reference diode and the benches' IBIAS mirrors were 16 um long, outside
       the lv models' range of 0.13 to 10 um, so the DAC's noise, matching and LSB were
       extrapolated.
     - moderate
     - Every such device is two 8 um devices in series. The noise bench gave 1.258 against 1.263
       pA/rtHz before, and the search bench code 10 with 5.04 uA at typical.
     - noise, search and channel benches; no device outside the range in design/ or benches/
   * - 3
     - During the search the single 8 us R_c C_c left about 5 mV of the 150 kHz signal on the
       comparator input, a fifth of the 25 mV half-LSB step, met at alternating phases by strobes
       7.5 cycles apart.
     - moderate
     - Two sections of 1 MOhm and 4.5 pF. The ripple at a judging strobe is 1.80 mV at typical,
       1.44 at slow and 2.27 at fast (note on search ripple).
     - search bench prints cmp_ripple_mv; own row search_ripple, at most 2.5 mV at every corner
   * - 4
     - Phase error of 0.13 to 0.17 degree at 1.08 V (typical at 27 C, slow and fast at 85 C)
       against 0.01 at 1.2 V, with the mean output level moving between half-readings.
     - moderate
     - The followers compressed above mid-supply at 1.08 V (gain 0.82 at 0.60 V) because their
       mirror took 0.55 V of Vsg. The mirror is W 64u L 4u. The channel bench then gives 0.0026
       degree at typical and 1.08 V, 0.017 at slow and 85 C, and 0.0006 at fast and 1.08 V
       (note on the followers at low supply).
     - channel bench with --at vdd=1.08 and --at temp=85, outside CI; the crossings table
   * - 5
     - ngspice wrote two rows with one time to eleven digits near a strobe edge, and the
       extraction stopped with "time does not increase", so no phase was printed.
     - moderate
     - The bench writes sixteen digits, and the extraction takes a repeated time, which adds
       nothing to a mean, and refuses time that goes backwards.
     - tests/cases/data_time_repeated.txt must give the hand-worked figures;
       data_time_backwards.txt must fail
   * - 6
     - The tia bench printed output_offset_mv in volts.
     - minor
     - The bench prints millivolts.
     - tia bench log
   * - 7
     - CI did not print signoff/pending.
     - minor
     - make test prints the whole list before the sign-off runs.
     - every CI log
   * - 8
     - 1 mV of supply ripple at 150 kHz, 45 degrees from the excitation, moved the typical
       error from 0.012 to 0.19 degree. VREF carried half of the ripple, and the photodiode's
       10 pF turned it into input current.
     - serious
     - VMID behind a 200 kOhm divider with 30 pF to VSS, and VREF's 50 pF to VSS: 0.029 of the
       ripple at the TIA output, from 0.75 (.ac with the mixers held on; note on supply ripple).
       The channel bench then gives -0.0020 degree with 1 mV against 0.0030 without.
     - own row phase_supply_ripple, within 0.1 degree at typical with 1 mV
   * - 9
     - Both readings shared one search, one DC level and one amplitude, where the probe's
       reference reading comes from another light path.
     - moderate
     - The channel bench can give each reading its own search (paths = 1), here 2.5 uA and
       250 nA peak for the reference, 5 uA and 400 nA for the sensing path. The channel bench
       gives -0.0007 degree.
     - own row phase_own_paths, within 0.5 degree at typical
   * - 10
     - The corners ran without mismatch, and 0.3% of gain mismatch between the I and Q paths
       would move the 30 degree reading by about 0.08 degree.
     - moderate
     - Held: ten fixed-seed samples of the whole channel at typical, with the comparator and
       the DAC array extracted, give -0.024 to +0.023 degree, and -0.045 to +0.043 at mean
       plus and minus three sigma (the clean-clone CI run of commit 53359b2).
     - own row phase_mismatch, 10 fixed-seed samples at typical, mean plus and minus three
       sigma within 0.5 degree
   * - 11
     - channel.sp and search.sp repeated about 30 lines of search stimulus.
     - minor
     - benches/search_logic.inc holds the co-simulated logic, its bridges and the strobe-edge
       comb, which both decks include.
     - channel and search benches

Findings on the inputs off nominal
----------------------------------

A review of the met channel ran its benches with the inputs that the LED driver and the
microcontroller really give: a skewed CLKQ, applied phases other than 30 degrees, IBIAS off its
nominal and with ripple. Figures after the fix are from the runs named; CI's figures are in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - CLKQ 10 ns late, inversions included, at an applied 90 degrees, typical: 90.543 degrees
       read against 90.027 with exact quadrature. The quarter period came from the bench's
       sources, and the datasheet gave no tolerance.
     - serious
     - The logic's clock sequencer (rtl/quadrature.sv) makes CLKI and CLKQ from one master clock
       at four times the excitation, CLKQ the flip-flop copy of CLKI one tick later, and sequences
       a reading from a start input. The channel bench co-simulates it with the search. The stock
       flow routes CLKQ 11 ps ahead of CLKI at slow and 5 ps at fast. The channel moves 0.053
       degree a nanosecond at 90 degrees, so the datasheet allows 1.9 ns (channel bench, typical,
       CLKQ late by 1, 2 and 4 ns, commit 28beb4c).
     - logic bench (every tick of the sequencer, logic_bench) and its planted fault
       quadrature_short_segments; flow bench prints clk_skew_slow_ps and clk_skew_fast_ps
   * - 2
     - Every row read 30 degrees, where the two readings' errors nearly cancel; no transistor
       run showed another phase.
     - moderate
     - Each channel run carries sensing readings at 30, 60 and 90 degrees after the reference
       reading. Errors at typical, slow and fast: 0.022, 0.024 and 0.031 degree at 60, 0.038,
       0.024 and 0.031 at 90; under mismatch -0.062 to +0.118 at 90 (clean-clone CI run of
       commit fdb64e6).
     - own rows phase60_corners and phase90_corners, within 0.5 degree at every corner;
       phase_mismatch_90 on the ten samples of phase_mismatch
   * - 3
     - IBIAS 10% low at slow with 7.5 uA of photodiode DC: residual 0.96 to 1.09 uA over five
       samples a temperature, past the specification's 1.0 uA. The slow LSB was 0.479 uA at
       nominal bias.
     - serious
     - The DAC's reference sink pulled 3.6% short at slow because its drain sat 0.14 V below the
       bias diode's. It is now two devices in series at W 25u, which takes a third off that pull
       and puts the slow LSB at 0.50 uA (0.52 at typical, 0.54 at fast). Mean plus three sigma
       is 0.78 uA (note on the DAC's full scale with IBIAS low, commit 0591cac).
     - own row residual_ibias_low, 10 fixed-seed samples at each temperature, slow, IBIAS 9 uA,
       7.5 uA; residual_dc stays on its 20 samples
   * - 4
     - 10 nA peak of IBIAS ripple at 150 kHz, 45 degrees from the excitation, moved the phase by
       about 0.075 degree at 100 nA peak. The reference sink's copy of it reached the units through
       one 14 us pole.
     - moderate
     - The gate line is two RC sections with the same 200 kOhm and 120 pF in all, which divides the
       ripple by 40 instead of 13 at 150 kHz. At typical with 100 nA peak the error is -0.0076
       degree with the ripple at 45 degrees and 0.035 at 135, against 0.0026 without (note on IBIAS
       ripple, commit 0591cac), and -0.017 at 45 degrees with the clock sequencer (CI run of
       commit fdb64e6). An RC on the sink's own gate was dropped, since its resistor's noise
       doubled the precision estimate.
     - own row phase_ibias_ripple, within 0.05 degree at typical
   * - 5
     - benches/channel.py compared the extracted phase with 30 degrees whatever the phase
       parameter said, and ran the 150 kHz model beside a run whose fexc was changed.
     - moderate
     - The deck states each sensing reading's applied phase in its segment file, and the
       extraction takes it from there. The model runs only when no parameter of the deck or of
       the bench files that it includes is set by the row, fexc and qskew among them.
     - tests/test_phase.py (further readings, phases stated out of order, none stated); channel
       runs with --at qskew print no model figures
   * - 6
     - The channel deck ran at reltol 1e-5, with about 63,000 time points a run, and the extra
       readings would have added 60%.
     - minor
     - reltol 1e-4 at every corner moved no phase by more than 0.0018 degree and no residual at
       all, with 37% fewer time points (note on the channel deck's reltol). The bench prints its
       time points a cycle: 362 at typical with the logic co-simulated (commit 612b4b3).
     - make reltol-check runs the three corners at 1e-5, outside CI; CI took 32 minutes on
       8 cores (clean clone of commit fdb64e6)
   * - 7
     - The model's header said that the RC sections advance exactly, but the comparator's two
       sections took Euler steps.
     - minor
     - The two sections advance by their exact matrix exponential for the input held over a
       step, from their eigenvalues (-3 +- sqrt 5)/2 RC.
     - tests/test_model.py known answers; model_agreement at every corner
   * - 8
     - Every deck repeated the bench's five lines of bias mirror.
     - minor
     - benches/bias_mirror.inc holds it, with the current, the ripple and its phase as
       parameters.
     - every bench

Findings on the excitation from 4 to 150 kHz
--------------------------------------------

A review of the channel for excitation frequencies down to 4 kHz, with a frequency error between
the LED driver and the master clock, read the circuit and ran the channel deck at 40 kHz
(commit db6ad44, only fexc changed): 29.994 degrees read against 30, with 104,677 time points
against about 63,000 at 150 kHz. Figures after the fix are from the runs named; CI's figures are in
the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - The comparator filter's poles near 35 kHz leave nearly all of a 4 kHz signal's 40 mV at a
       strobe, against a 25 mV half-LSB step.
     - serious
     - The LED driver holds its light at the mean while the logic's RESTART is high, which covers
       the search, so the comparator judges DC alone at every frequency. A switched filter would
       need about 0.1 mm2 of MIM and 800 us trials, and strobes in step with the excitation leave
       an offset of up to the signal's peak (note on the search below 20 kHz). The benches model
       the hold from the co-simulated RESTART.
     - own rows search_ripple_4k at every corner and residual_4k (slow, -20 and 85 C, 10 samples
       each); search_ripple keeps the light modulated (held = 0) at 150 kHz
   * - 2
     - VMID's and VREF's poles near 30 kHz pass 4 kHz supply ripple to the TIA's reference and so
       to its output: 3.2 nA of equivalent input current for 1 mV at typical, about 0.3 degree by a
       small-angle estimate.
     - serious
     - VREF is sampled: while HOLD is high the TIA's non-inverting input keeps VREF's level on 25 pF
       (VREFH). Lower poles would need nanofarads or milliseconds of settling at power-up. With the
       held sink of case 3 the hold bench leaves 0.27 nA at typical, and the channel at 4 kHz reads
       0.0160 degree with the ripple against -0.0051 without (CI run of commit de0f42f).
     - own rows phase_supply_ripple_4k (tt), supply_ripple_held (tt), vrefh_droop and
       vrefh_hold_step (every corner)
   * - 3
     - 10 nA of IBIAS ripple at 4 kHz reaches the DAC through the gate line almost unfiltered:
       0.968 degree at 100 nA peak at typical (channel bench, scratch configuration, commit
       0644fd2 with VREF sampled).
     - serious
     - Holding the gate line itself failed, because the units' thin-oxide gates leak 0.5 to 3.6 nA
       (note on holding the DAC gate line). The reference sink is now a thick-oxide NMOS, whose
       model draws no gate current, with its gate sampled while HOLD is high and tracking an hv
       diode fed from a copy of IBIAS while HOLD is low (note on holding the DAC reference sink):
       -0.0002 degree with the ripple (CI run of commit de0f42f), -0.0028 without (same bench,
       scratch configuration, commit 8fdea24). The copy
       chain widens residual_dc to -0.65 to +0.81 uA at slow, where 5 uA now lies near a code
       threshold; it stays met, and larger copy devices were not tried.
     - own row phase_ibias_ripple_4k (tt); residual_dc, residual_ibias_low and residual_4k
   * - 4
     - The LED driver's own oscillator differs from the master clock. The datasheet asked for one
       frequency source, since 1% of error turns the light 130 degrees between the two readings.
     - serious
     - The logic's RESTART output restarts the driver's modulation at phase zero two cycles before
       every reading, the calibration of the reference interface, so the turn is the same in every
       reading and drops out: -0.416 and -0.240 degree at 150 kHz with 1% fast and slow, +0.256 and
       -0.388 at 4 kHz (CI run of commit de0f42f), against -130.4 with 1% fast and no restarts
       (channel bench, scratch configuration, tt, commit de0f42f). What is left most likely comes from the
       reading's windows, which are whole cycles of the clocks, not of the light.
     - own rows phase_ferr_plus, phase_ferr_minus, phase_ferr_plus_4k and phase_ferr_minus_4k (tt);
       the logic bench checks RESTART tick by tick
   * - 5
     - The transient's 50 ns maximum step is an absolute time, so a 4 kHz run would take 37 times
       the time points of a 150 kHz one.
     - moderate
     - The channel and search decks take their steps from the period (T/133 and T/1333). The
       channel prints 446 time points a cycle at 4 kHz and 363 at 150 kHz at typical (CI run of
       commit de0f42f).
     - points_per_cycle in every channel run
   * - 6
     - The model had no frequency, and its TIA took RK4 steps of 5 ns, which a 4 kHz step of
       T/1333 would make unstable.
     - moderate
     - The model bench takes fexc, ferr and restarts, and the TIA advances exactly for a target
       that moves linearly over a step. The noise record scales with the period.
     - own rows model_agreement_4k (every corner) and model_precision_4k (stretch);
       tests/test_model.py at 4 kHz and with a frequency error with and without restarts
   * - 7
     - Found while building: with RESTART in the lead-in's first cycle the light was held during
       the last quarter cycle of each reading's last Q window, which read up to -0.48 degree at
       4 kHz and 60 degrees.
     - serious
     - RESTART is high in the lead-in's second cycle and the pre-roll's eighth, two cycles before
       each reading (note on the restart that cut the last Q window short).
     - own rows phase_4k_corners, phase60_4k_corners and phase90_4k_corners at every corner

Findings on the drawn signal path
--------------------------------

Drawing the TIA, the I and Q mixers as one matched pair and the two followers as one mirrored pair
met the cases below. Each drawn block has its own configuration with one row on its extracted
layout, and signoff/miclockin.toml simulates all five drawn blocks from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - Magic writes every finger as a device. With the signal path drawn a channel run at typical
       with one sensing reading took 413 s of CPU against 275 s with those blocks as schematics
       (scratch configurations, commit 7003f0d), so CI would have run far past 45 minutes.
     - serious
     - The channel's and search's commands merge parallel fingers (same gate, bulk, length and
       finger width between the same nets) into one device of ng fingers before they simulate,
       keeping every extracted capacitance and each junction area on its net. The same run then
       read a phase error of 0.0042 degree against 0.0026 with every finger apart, in 142 s against
       339 s (note on parallel fingers merged).
     - tests/test_fingers.py; every channel and search run of signoff/miclockin.toml
   * - 2
     - The TIA's tail and second-stage sink first drawn in 16 um fingers, to keep the extracted
       netlist small: the channel's power at typical went from 199.9 to 243.2 uW, because the kit's
       models give a 16 um finger about a third more current than four 4 um fingers at the bias
       diode's gate voltage.
     - serious
     - Every NMOS current source on the IBIAS line keeps the diode's 4 um finger; only the input
       pair and the mirror with its second stage, which match nothing else, have 8 um fingers
       (note on finger width and mirror ratios).
     - power (tt), tia_bandwidth, tia_stability and tia_bandwidth_extracted at every corner
   * - 3
     - The followers redrawn with 24 and 32 um fingers, beyond the 10 um that the kit's models are
       specified for; the 32 um tail carried 32.7 uA instead of 20.
     - moderate
     - 8 um fingers in the pairs and mirrors, the tail in the diode's 4 um fingers (note on the
       followers' finger widths).
     - buffer_stability and buffer_stability_extracted at every corner
   * - 4
     - Rf split into eight legs, and numbered in the extraction: the decks' probe of Rf's current
       by device name read zero with no error, so residual_dc printed 0 uA at every sample.
     - serious
     - The channel and search decks read Rf's current as the voltage across it over a replica of
       its eight legs at the same corner and temperature (note on the residual read as zero).
     - residual_dc, residual_dc_extracted, residual_ibias_low and residual_4k
   * - 5
     - The mixers' C_m split into four units of 81.5 um for common centroid: each is 6642 um2 of
       MIM, above the 5625 um2 that rule MIM.g allows for one device.
     - moderate
     - Six units of 66.5 um for each C_m, the twelve in a checkerboard (note on the mixer's MIM
       units).
     - DRC of signoff/mixer.toml; mixer_settling
   * - 6
     - The checkerboard puts every I unit beside Q units: the first mixer layout had 63 fF between
       OUTI and OUTQ, and read -0.0038 degree against +0.0032 with the schematic mixers (channel,
       tt, one reading).
     - minor
     - The far Metal4 tracks moved out, 41 fF left, -0.0005 degree (note on the coupling between
       OUTI and OUTQ).
     - phase_typical_extracted in signoff/mixer.toml
   * - 7
     - The planted TIA and mixer faults edited the schematics only, which no longer reach a channel
       simulated from the layouts.
     - moderate
     - Each fault patch now edits the schematic and the layout script alike, Cf drawn at a tenth
       and R_m drawn in rhigh, and the fault rebuilds the block's GDS. The tia bench then reads a
       phase margin of 11.7 degrees at fast and the mixer bench a time constant of 6.9 us
       (scratch configuration, commit 7f64280).
     - signoff/miclockin.toml's faults
   * - 8
     - The whole channel with MIM in units is estimated at about 0.30 mm2 side by side, against the
       plan's 0.25 mm2; most of it is the undrawn bias block's MIM (datasheet, Layout and area).
     - moderate
     - None yet. The bias block is drawn next, where its gate-line and reference capacitors can sit
       over the transistor blocks; the estimate stands on the pending list.
     - pending row channel_area
   * - 9
     - With the signal path drawn, CI read 0.109 degree for 1 mV of supply ripple at 4 kHz, past
       its 0.1 degree row (commit 8901318). At reltol 1e-5 the same case read 0.0148, and 3e-6
       agreed within 0.0001; at 150 kHz 1e-4 moved the drawn channel's readings by up to 0.012
       degree.
     - serious
     - The channel deck runs at reltol 1e-5 again at every frequency; the merged fingers pay for
       the extra time points (note on the channel deck's reltol). CI read 0.0148 degree for the
       4 kHz ripple case and took 39 minutes (commit 9ab7406).
     - phase_supply_ripple_4k and every channel row

Phase with the signal path extracted
------------------------------------

A drawn mismatch between the I and Q paths would show first in the mismatch samples and in the
90-degree readings. The table compares the channel with every block as a schematic (`signoff sim`
of the channel bench with ``--schematic``, a scratch configuration, commit 9ab7406) with the
channel simulated from the five drawn layouts (clean-clone CI run of commit 9ab7406). Both ran at
150 kHz with reltol 1e-5, the mismatch samples with the 30 and 90-degree readings and seeds 1 to
10.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Schematic
     - Extracted signal path
   * - phase_mismatch, 30 degrees, mean plus and minus 3 sigma
     - -0.017 to +0.040 deg (mean 0.012, sigma 0.010)
     - -0.063 to +0.066 deg (mean 0.002, sigma 0.022)
   * - phase_mismatch_90, 90 degrees
     - -0.027 to +0.104 deg (mean 0.038, sigma 0.022)
     - -0.151 to +0.137 deg (mean -0.007, sigma 0.048)
   * - 30 degrees, nominal die, tt, slow, fast
     - 0.0034, 0.0020, -0.0004 deg
     - 0.0021, -0.0031, 0.0024 deg
   * - 90 degrees, nominal die, tt, slow, fast
     - 0.0163, 0.0125, 0.0206 deg
     - -0.0034, -0.0157, 0.0034 deg

On the nominal die the extraction moves the 30-degree reading by 0.005 degree or less and the
90-degree reading by 0.017 to 0.028 degree, always the same way. Under mismatch the extracted
channel spreads about 2.2 times as wide at both phases; with ten samples on each side an F test of
the variances puts that ratio at about 1% chance, so it is most likely real. It stays within a
third of the 0.5 degree limit. The two views draw their mismatch on different devices (the
extraction's merged fingers, its MIM units and the drawn comparator and DAC array against the
schematics'), so the samples are not paired die by die, and we have not traced the difference to a
block yet.

Findings on the frequency error, the held references and the LED driver
-----------------------------------------------------------------------

A review of the channel with its signal path drawn (commit f0b277d) ran the project's benches on a
scratch configuration with only the parameters named changed, typical and 150 kHz unless said. The
fix for the first three cases is one change of the reading, compared in the next table. Figures
after the fix are from the runs named; CI's figures are in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run that covers it
   * - 1
     - A frequency error e turns the light by e times 90 degrees between an I window and its Q
       window, a CLKQ lag of e T/4. The restart makes it the same in both readings, but the
       quadrature error grows with the applied phase: 1% fast at 150 kHz read -0.407, -0.774 and
       -0.732 degree at 30, 60 and 90 degrees, 1% slow at 4 kHz -0.351, -0.765 and -0.833. Every
       error row read 30 degrees only.
     - serious
     - Half of each reading's segments turn both clocks a quarter period, so that I and Q are each
       read through both paths and Q's windows come after I's in half the segments and before them
       in the other half (note on I and Q read through both paths). The reading is N N I I I I N N,
       turned in the first, fourth, fifth and last segments. The error rows read all three phases,
       and the model sweeps 0 to 90 degrees with 1% fast and slow at every corner.
     - own rows phase_ferr_plus, phase_ferr_minus and their 4 kHz twins at 30, 60 and 90
       degrees (tt), model_ferr_sweep and model_ferr_sweep_4k (every corner)
   * - 2
     - A drawn mismatch between the I and Q paths acts the same way: phase_mismatch_90 spread
       -0.151 to +0.137 degree with the extracted signal path against -0.063 to +0.066 at 30.
     - moderate
     - The same exchange of the paths.
     - own rows phase_mismatch and phase_mismatch_90
   * - 3
     - CLKQ late against CLKI at the pins: 2 ns moved the 90-degree reading by 0.105 degree.
     - moderate
     - The same exchange; the datasheet gives the skew tolerated.
     - channel bench with qskew, scratch configuration (next table)
   * - 4
     - HOLD stayed high from the first pre-roll until reset, so the held levels drifted for as
       long as the microcontroller waited between readings: VREFH moved +15 mV in 40 ms at fast.
     - moderate
     - HOLD is high through each pre-roll or lead-in, the reading and one cycle after it, and low
       while the clocks idle and in each restart cycle, so each reading holds levels sampled two
       cycles before it, always on a cycle boundary, and keeps them through its last Q window. The
       longest hold is 35 cycles, 8.75 ms at 4 kHz: VREFH moves -1.1, -0.45 and +3.5 mV in it at
       tt, slow and fast (CI run of commit ec0427c). A channel run that waits 8 idle cycles at
       4 kHz between its readings read 0.0046 degree (same run). Rising only at the end of the
       restart cycle, HOLD first let the sink's sampling
       step reach the reference reading through the gate line (note on when the references are
       sampled).
     - vrefh_droop over 35 cycles at 4 kHz (every corner, 6.5 mV, the earlier row's 0.75 mV a
       millisecond); own row phase_wait_4k (tt); the logic bench checks HOLD tick by tick
   * - 5
     - The light restarted exactly on a master-clock tick in the bench. A driver that takes
       RESTART on its own clock restarts up to one of its periods late, and a latency that changes
       between the readings turns the phase by 0.054 degree a nanosecond at 150 kHz.
     - moderate
     - The bench's LED driver (benches/led_driver.inc) starts its modulation a set latency after
       RESTART falls, with its own value on the sensing path. 100 ns on every reading read 0.0007
       degree against 0.0015 without (CI run of commit ec0427c); 2 ns more on the sensing path
       moved the reading by 0.108 degree, 0.054 degree a nanosecond (scratch configuration, commit
       806756f). The datasheet states the variation tolerated.
     - own row phase_restart_latency (tt)
   * - 6
     - search_ripple_4k multiplied the light's AC part by (1 - RESTART), so it read 0.000007 mV and
       could not fail.
     - minor
     - The LED driver leaves a set fraction of its modulation while held. With 5% the search at
       4 kHz reads 1.91, 2.05 and 1.76 mV at tt, slow and fast (CI run of commit ec0427c), and
       3.82 mV with 10% at tt (scratch configuration, commit 806756f); the datasheet states the
       residual tolerated.
     - own row search_ripple_4k (every corner, 5% left)
   * - 7
     - 1% of third harmonic in the light, lagging as a delay would, read -0.126, +0.220 and -0.006
       degree at 30, 60 and 90 degrees. Square-wave demodulation reads odd harmonics, and nothing
       stated what the LED driver may give.
     - moderate
     - A harmonic parameter in the bench's LED driver. At 0.5% and 1% the 60-degree reading moved
       by +0.110 and +0.221 degree at 150 kHz, and by -0.427 and -0.855 at 4 kHz, where the mixers
       track and hold, so a hold carries each harmonic at full weight (scratch configuration,
       commit 806756f). The datasheet states the harmonic tolerated at each end.
     - channel bench with harmonic, outside CI
   * - 8
     - The held sink's copy chain widened residual_dc to -0.66..+0.83 uA, and the noise bench,
       with HOLD low, counts that chain in model_precision's spectrum.
     - moderate
     - Open: the bias block is sized again and drawn next. The exchange of case 1 costs a little
       precision too (note on I and Q read through both paths).
     - residual_dc; pending row model_precision
   * - 9
     - Follower phase margin quoted without its load, the buffer bench's 10 pF on each output.
       The output node holds the dominant pole, so lighter loads leave less.
     - minor
     - Figures name it; the ports table warns of lighter loads.
     - buffer_stability

The reading with and without the exchange, at typical and 150 kHz unless said, on the channel bench
with the signal path extracted. Without: commit f0b277d through a scratch configuration with only
the named parameters changed, the mismatch and the case without an error from the clean-clone CI run
of commit 9ab7406. With: the clean-clone CI run of commit ec0427c, the skew through a scratch
configuration of commit 806756f, whose clocks are the same.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Case
     - N I I N I N N I (before)
     - N N I I I I N N, four turned
   * - 1% fast, 150 kHz, errors at 30, 60 and 90 degrees
     - -0.407, -0.774, -0.732
     - +0.010, +0.004, -0.011
   * - 1% slow, 150 kHz
     - -0.251, -0.052, +0.406
     - -0.010, -0.016, -0.006
   * - 1% fast, 4 kHz
     - +0.241, +0.031, -0.418
     - +0.007, +0.007, -0.005
   * - 1% slow, 4 kHz
     - -0.351, -0.765, -0.833
     - -0.012, -0.024, -0.031
   * - phase_mismatch_90, 10 samples, mean plus and minus 3 sigma
     - -0.151 to +0.137 (mean -0.007, sigma 0.048)
     - -0.023 to -0.003 (mean -0.013, sigma 0.003)
   * - phase_mismatch, 30 degrees, the same samples
     - -0.063 to +0.066 (mean 0.002, sigma 0.022)
     - -0.007 to +0.011 (mean 0.002, sigma 0.003)
   * - CLKQ 2 ns late, errors at 30, 60 and 90 degrees
     - +0.018, +0.067, +0.102
     - +0.004, -0.004, -0.011
   * - no error, errors at 30, 60 and 90 degrees
     - +0.002, -0.001, -0.003
     - +0.002, -0.006, -0.012

Planted circuit fault
---------------------

The planted fault draws the TIA's Cf at about a tenth of its value (0.12 pF for 1.18 pF), a slip of
one typed dimension, in the schematic and in the layout script alike, since the channel is
simulated from the drawn TIA. On the schematic TIA the tia bench gave a phase margin of 14.3
degrees at typical, 16.2 at slow and 12.6 at fast; on the drawn TIA it gives 11.7 degrees at fast
(scratch configuration, commit 7f64280), and tia_stability catches it. Cc at a tenth was tried first, on the first
TIA, and is not a useful fault there: the loop still kept 56 degrees at typical and 59 at fast,
because the feedback zero of Rf and Cf sets the crossover and the second stage's pole lies far
above it.

Planted layout fault
--------------------

The layout fault lands the drain via of one bit-2 unit of the DAC array on the bit-3 line, one
line pitch to the right, as a slip in placing that one via would. Bit 2 then has 7 units and bit 3
has 17, and the LVS of signoff/dac.toml catches it ("port N2 lacks 1 sg13_lv_pmos source/drain").
