.. ============================================================================
.. design_review.rst    findings of the plan reviews and their tests
.. ============================================================================

Design review
=============

1 Method
--------

The plan was reviewed from the specification and the plan alone, before any
design work. Each finding below was worked as a concrete case through the plan
and then fixed in the plan and the limits. A second reading of the plan and
the specification added the cases C1 to C3, which were checked against the
first-cut circuits. The first transistor-level cut was reviewed in the same
way at its landing, and its findings R13 to R22, with R23 to R26 from the
review of the plan's changes, close the table.

2 Findings
----------

The findings, their failing cases, fixes and the tests that cover them are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A flipped reference sign makes two decision streams equal, the
       minimum-norm fit splits the weight between them and every weight
       stays positive.
     - serious
     - The calibration engine refuses a rank-deficient matrix, identical
       streams, a negative weight and a weight ratio outside 0.45 to 0.65.
     - tests/test_calib.py flips each of the eleven stages in turn at
       G = 1.80, 1.85 and 1.90 and expects a refusal. The last ratio
       a12/a11 has a lower limit of 0.30 of its own, because the last
       decision has no reference step after it and its true weight gives
       0.449 to 0.456.
   * - R2
     - A full-scale tone at 0.225 f_s leaks into a stop band that starts at
       the band edge, and the weights fit the signal (47.5 dB in band).
     - serious
     - The record is windowed and the stop band starts a guard above f_N/2,
       with 100 dB of rejection.
     - tests/test_calib.py calibrates a tone within 10 % of the band edge,
       off the FFT grid, and model_sndr does the same at every corner.
   * - R3
     - With VREF = 0.55 V, a 15 mV stage offset and a 27 mV comparator
       error, the first residue reaches 0.529 V.
     - serious
     - FS is 0.5 V throughout, VREF = 0.515 V and the output offset budget
       is 7.5 mV.
     - The row residue_range at every corner, and the project row
       stage_offset, which holds the input-referred offset of both arrays
       over 30 fixed-seed samples to the tighter budget of C1.
   * - R4
     - Kind models alone runs no DRC, LVS or extraction of the drawn MDAC.
     - serious
     - The drawn core gets its layout key and its own configuration of kind
       analog.
     - signoff/mdac.toml in CI.
   * - R5
     - At Ron·C = 150 ns the stored residue is 0.9 % off at cold and the
       in-loop switches cost up to 28 degrees.
     - serious
     - 30 ns for every switch between a sampling array and the OTA output or
       in the loop, 150 ns for input tracking.
     - mdac_settle reads the partner array after its top plate opens,
       ota_loop runs both configurations with the real switches, and the
       project rows loop_switch_rc and track_switch_rc run sw_ron at every
       corner.
   * - R6
     - An OTA that alone gives 81 degrees needs about 19 uW.
     - serious
     - The 30 ns switch rule keeps the loss to 3 to 6 degrees and the OTA
       budget is 12 uW.
     - ota_loop at every corner and adc_power at typical.
   * - R7
     - In d_cosim the logic draws no current, so 2 to 3 uW were missing.
     - minor
     - adc_power runs the synthesised logic on the kit's cells at transistor
       level, and the weight clocks are gated.
     - adc_power.
   * - R8
     - The model's noise had no source.
     - minor
     - The model's benches run .noise and kT/C at their own corner.
     - model_sndr at every corner.
   * - R9
     - Control signals timed by CLK changed inside the 5 ns non-overlap gap at
       the fast corner.
     - minor
     - The logic is clocked by PH1 and PH2 from the clock generator, and each
       array has a decision latch that closes at the end of its phi1.
     - adc_convert prints ctrl_margin_ns, held by the project row ctrl_margin
       at 5 ns or more.
   * - R10
     - An over-range input left the OTA saturated into the next transfer.
     - minor
     - The OTA is reset from phi2 of cycle 12 to the end of phi1 of cycle 0,
       and B samples the reset output in phi2 of cycle 12, so it starts
       every conversion empty. The arrays' top plates are shielded from
       each other in the layout (design notes, section 5.10).
     - The over-range pair in adc_convert, whose second word is judged
       against the line, on the extracted core.
   * - R11
     - The longest run was planned twice per corner.
     - minor
     - adc_convert prints the model agreement itself, and the
       whole-converter benches set their minutes.
     - The CI time recorded in the README.
   * - R12
     - The noise budget had 6 % margin at nominal MIM values.
     - minor
     - The budget is restated at cap bcs with switch, second-stage and CMFB
       terms, 1.2 pF per array side and Cc of at least 1.2 pF.
     - The noise row at every corner at 85 C.
   * - C1
     - With G = 1.85, a +0.5 V input and 4 mV of OTA offset, x0 = 1.008 and
       x1 = 1.004 of full scale. At 6 mV the residues diverge and inputs above
       0.496 V clip. No row saw it, because adc_convert has no mismatch and
       its inputs stopped at 0.48 V.
     - serious
     - The input-referred stage offset (OTA offset and charge injection) is
       budgeted at 3 mV, which keeps x1 inside full scale at +0.5 V.
       mdac_gain also prints the transfer offset (x0 against the sampled
       input), which adds to the first residue in the same way.
     - The project row stage_offset (every one of 30 fixed-seed samples),
       and adc_convert converts +0.5 V and -0.5 V inside residue_peak and
       the word error.
   * - C2
     - A tracking switch of 150 ns at mid-supply and 30 ns at full scale
       gives a -55 dBc third harmonic for a 9 kHz full-scale sine.
     - minor
     - The tracking switches are sized for 30 ns at the worst input level.
     - The project row track_switch_rc runs sw_ron over the input range at
       every corner.
   * - C3
     - A tone near the band edge puts its second and third harmonics out of
       band and in the stop band, so in-band distortion is not measured.
     - minor
     - model_sndr also calibrates and measures with a full-scale tone below
       a third of the band edge and prints the lower SNDR as sndr_db.
     - model_sndr prints the lower SNDR of the two tones as sndr_db.
   * - R13
     - The static noise decks gave VCMFB and the summing nodes no DC path,
       so at 85 C leakage railed the OTA and the figure was switch kT/C
       alone. Biased at its working point the first cut gave 246 to 274 uV.
     - serious
     - Noiseless 100 Mohm DC paths on the summing nodes and VCMFB, and no
       figure from a point more than 30 mV from VCM. Miller capacitors of
       2.8 pF with the tail scaled (design notes, section 2.4).
     - The noise row at every corner at 85 C, and tests/test_noise.py, in
       which outputs at 0 V give no figure.
   * - R14
     - An inverted converter passed the function rows with 0.30 LSB.
     - serious
     - The line's slope must lie within 5 % of one and both reference steps
       must be positive.
     - tests/test_convert.py with a flipped reference and an inverted
       converter, both refused.
   * - R15
     - The offset search could not fail for a swapped or stuck comparator.
     - serious
     - The search runs over +/-60 mV and gives no figure unless the low end
       decides low and the high end high.
     - tests/test_comp_offset.py runs the deck with the inputs swapped and
       expects no figure.
   * - R16
     - CI took 83 minutes on 8 cores.
     - serious
     - mdac_gain on the MDAC alone, fewer conversions per corner, no
       buffers between the logic's bridges and the clock generator.
     - CPU-minutes and wall time of each CI run in the README.
   * - R17
     - The power row had no figure.
     - serious
     - adc_power as two runs side by side, the analog converter and the
       synthesised logic alone.
     - The power row in CI.
   * - R18
     - adc_convert stopped with a timestep too small at the fast corner.
     - serious
     - The stop did not recur once each part starts from its own power-up.
       A later stop at cold, at a clock edge, did not recur once B no longer
       floated through the OTA reset. Neither cause was traced.
     - The function row at the fast corner.
   * - R19
     - The logic bench could not see a qualifier that moves in a gap or a
       decision taken on the wrong edge, and CI never ran the gate-level
       bench.
     - minor
     - Checks inside each gap, Q changing just after PH1 falls, and the
       gate-level bench in make test.
     - tests/test_logic_mutants.py applies both mutants
       (tests/faults/phi2_modes_on_ph2_fall.patch and
       tests/faults/decision_on_ph1_fall.patch) and expects failures.
   * - R20
     - A design note named reset switches that the circuit does not have.
     - minor
     - The note was corrected, and start-up has its own figure.
     - The startup row reads adc_convert.settle_us.
   * - R21
     - The measurement tests did not pin their sampling instants.
     - minor
     - The synthetic residues of tests/test_convert.py slew through the
       first part of each amplify phase, and each decision appears just
       after PH1 falls, as the converter's register gives it.
     - tests/test_convert.py reads the residues 30 ns into the amplify phase
       and the decisions half a period early, and neither passes. The gain
       bench's tests were not changed.
   * - R22
     - Benches stood a 20 fF capacitor in for the comparator and left out
       the hold phase.
     - minor
     - The comparator, in reset, loads the OTA in ota_loop, which also runs
       the hold configuration, and mdac_settle has the comparator deciding
       in every phi1.
     - ota_loop and mdac_settle at every corner, and the crossings.
   * - R23
     - The whole-converter CPU budget could not hold.
     - serious
     - The full input set at typical only, three DC inputs and the
       over-range pair at the other corners, and start-up from the same
       runs.
     - CPU-minutes of each bench in the README.
   * - R24
     - The power bench's budget could not hold.
     - serious
     - Energy of one conversion after power-up and one after reset, side by
       side.
     - adc_power within its budget.
   * - R25
     - The OTA crossover floor allowed a settling miss.
     - serious
     - A crossover above 0.84 MHz in amplify at slow with the input pair
       included, and an output stage that slews a 0.5 V step in time.
     - ota_loop prints ugf_mhz_amplify at every corner, and mdac_settle at
       slow and cold.
   * - R26
     - The block and power tables disagreed.
     - minor
     - 0.3 uW for the comparator and 2 uW for the clock generator.
     - adc_power at typical.
