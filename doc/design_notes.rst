.. ============================================================================
.. design_notes.rst    design failures, their causes and fixes
.. ============================================================================

Design notes
============

Each entry records a design failure met while building the converter, what
caused it and how it was fixed. Entries that are not fixed say so.

1 Switches
----------

1.1 Transmission gates at cold mid-supply
   A first transmission gate of 2 um and 4 um measured 48 kOhm at VCM at the
   cold corner (ss, 1.08 V, -40 C), where both devices see only about 0.54 V
   of gate drive. With a whole array of 1.2 pF that is 58 ns, twice the
   30 ns rule. The resistance falls faster than the width grows, so the
   summing-node and feedback gates were widened to 5 um and 10 um (17 ns in
   sw_ron at cold) and the tracking gates to 4 um and 8 um (13 ns).

2 OTA and CMFB
--------------

2.1 Mirror ratios set by width
   A current source of one 5 um device gave 60 % more current than five
   1 um units of the same length. Every ratio in the OTA is now made of
   identical units.

2.2 CMFB margin
   Without a capacitor from VCMFB to ground, the common-mode loop of the
   first cut had 41 degrees at typical, because the CMFB acts through a
   mirror whose pole sat near 1 to 3 MHz. A 0.66 pF cap_cmim halves the
   common-mode loop gain and gave 53 to 61 degrees over the corners. With
   the OTA of 2.4 the mirror pole fell to 0.72 MHz (operating point at
   typ), and the margin to 49 degrees at fast, until note 2.7 moved it.

2.3 Memory through the Miller capacitors (open)
   The OTA reset shorts OUTP to OUTN, but the Miller capacitors carry the
   last output step into the first-stage outputs, which still differ by
   0.24 V one cycle later. An operation after another one then differs from
   one after a clean reset by 50 to 100 uV (about 0.1 LSB). A reset of the
   first-stage outputs would remove it. It is not fixed yet, and mdac_settle
   gives its normal and long-phase operations the same history for this
   reason.

2.4 Miller capacitors for the noise row
   With DC paths on the summing nodes and VCMFB, the first cut (1.22 pF)
   gave 246 to 274 uV at 85 C. Doubling Cc to 2.2 pF with the tail current
   scaled still gave 259.5 uV at the fast corner, because about 68 uV of the
   stored noise lies below 10 kHz. Longer loads (W/L 2/12) took it only to
   253.6 uV and dropped the common-mode margin to 32 degrees, and a larger
   input pair (12/3 um units) raised it to 254.6 uV through the lower
   feedback factor. 2.6 pF gave 250.9 uV. The Miller capacitors are now
   2.8 pF, with the tail at 4.2 uA, which gives 248.6 uV at the fast corner
   and 214 to 228 uV elsewhere (signoff sim runs of the noise bench,
   2026-12-21). The OTA then draws 11.95 uA, 14.3 uW at typical, against the
   14 uW of the plan's budget. A sink of 2.9 uA a side to save it took the
   amplify settling at cold to 0.114 %, so the sink stays at 3.2 uA.

   That OTA was taken out once, when over-range memory appeared in the
   whole converter with the core extracted, and put back when the memory
   was traced to the schedule and the drawn array (note 5.10). With the
   shielded array it gives 211.5 to 244.9 uV, settling within 0.026 % and
   90 degrees or more at the four corners (signoff sim runs of noise,
   mdac_settle and ota_loop, 2026-12-21).

2.5 Output stage slewing with 2.8 pF
   With Cc doubled and the first output sink (2.3 uA a side), a full-scale
   transfer at slow swung the output common mode by 150 mV, the falling
   output slewed on the sink alone, and the stored residue was 0.047 % off at
   slow and 0.070 % at cold. A larger sink (3.2 uA a side) and the nulling
   resistor kept at 40 kohm bring the error to 0.012 % or less on the
   schematic. A 27 kohm resistor, placed for the new second pole, lost 28
   degrees and was dropped.

2.6 Centre of the output common mode with 2.8 pF
   The CMFB input device sets where the SC loop holds the output common
   mode. Sized on the static operating point (3.6 um, within 2 mV of VCM at
   every corner), the clocked converter settled about 9 mV below VCM at
   every other phase end at slow, and one full-scale transfer took it to
   13.9 mV below. 3.45 um moves the clocked centre up by about 4 mV.

2.7 Output common mode after large residue steps
   With the OTA of 2.4 and the shielded array, the output common mode
   settled after power-up, but a large residue step at the start of a phase
   took it up by about 70 to 90 mV while the output slewed and down by about
   60 to 90 mV when slewing ended, and at typ it still stood 12.8 mV above
   VCM at the phase end, 1.92 us after the step. settle_us was therefore
   152 us at typ and 71.6 us at cold (signoff sim of adc_convert at the
   four corners, 2026-12-21). While the output slews, the falling side is
   pulled down by its sink alone, so the common mode rises and the loop
   winds up. The loop then rang at its 0.44 MHz crossover, because the
   mirror pole at VBL sat at 0.72 MHz (a diode gm of 7.2 uS into 1.58 pF
   of load gates). A smaller filter capacitor on VCMFB raised the crossover
   but lost margin and made the phase end worse.

   The mirror diode units are now the loads' 4u/6u, so the diode carries
   twice the current and the pole sits at 1.25 MHz, and the common-mode
   margin is 64 to 70 degrees. MC is 4.75u/6u to carry that current with
   the static common mode at slow still 3.5 mV above VCM, and the output
   sink is 3.5 uA a side, which keeps the amplify settling at cold at
   0.003 %. After a full-scale step every phase now ends within 5.7 mV of
   VCM at the four corners, and settle_us is 31.2 us at typ, 35.0 us at
   slow, 38.9 us at cold and 29.3 us at fast (signoff sim runs of
   mdac_settle, ota_loop, noise and adc_convert, 2026-12-21). The
   OTA draws 1.4 uA more at typ, and the noise at fast rose from 244.9 to
   247.8 uV.

3 Comparator and clock generator
--------------------------------

3.1 Offset from the output latch
   An SR latch of NAND gates on the StrongARM's latch nodes loaded the two
   nodes unequally, depending on the decision held, and gave 1.7 mV of offset
   with no mismatch at all. Each latch node now drives a matched inverter and
   the SR latch is made of NOR gates behind them (0.02 to 0.13 mV).

3.2 Net names that differ only in case
   ngspice reads net names without case, so internal nets of the clock
   generator named like its ports (p1 and P1) were shorted to them and drew
   230 uA through fighting outputs. The internal nets were renamed.

3.3 Clock generator of the project's own gates (open)
   The clock generator is 71 kit cells with 316 MOS, whose edges into the
   switch gates are 30 to 120 ps. In the whole converter each clock edge
   sets off bursts of steps of about 10 ps. A version of 220 transistors of
   the project's own gates, written by a generator script, meets every
   budget of clkgen_timing at the four corners (gaps 10 to 20 ns, early
   edges 4 to 7 ns, enable edges 0.3 to 1.4 ns, 0.6 uA) and cuts the whole
   converter's CPU time to about 0.78 times. With it, the output common mode
   settles about 5 mV further from VCM (7 to 9 mV against 2 to 5 mV), and
   settle_us at the slow corner is 52.3 us against 40.8 us and the 50 us
   limit. The CMFB is clocked by its P1 and P2, whose timing differs from
   the kit cells'. The kit-cell version stays until that is mended. The
   version of own gates, with the fix of 3.4, is kept in the project
   history as scripts/gen_clkgen.py. On the way, a single long inverter
   after each delay line gave 2 ns enable edges and 24 ns gaps (fixed by
   squaring inverters and a shorter gap resistor), and slowing the
   reference-select gates let REFP and REFN overlap by 0.16 V (fixed by
   sizing the NOR3 inputs apart).

   With the OTA of 2.4, both versions were run side by side at the slow
   corner (signoff sim of adc_convert, 2026-12-21, Miller capacitors of
   2.8 pF, CMFB input of 3.6 um). The version of own gates took 1927 CPU
   seconds against 2972 s for the kit cells, 0.65 times, with a word error
   of 0.56 LSB against 0.035 LSB. Both gave settle_us = 117.7 us, because a
   full-scale transfer took the output common mode 11.5 mV (own gates) and
   13.9 mV (kit cells) below VCM after it had settled (note 2.6).

3.4 Summing node released last
   With the first version of 3.3 the residues no longer followed a linear
   stage. The stage-fit residuals grew from 0.2 mV to 3.3 mV, with a memory
   of 0.7 % of the residue two cycles earlier, and the word error at typical
   rose from 0.05 to 1.22 LSB. At the end of a hold the kit cells switch
   every enable within 0.25 ns, but the transistor drivers opened REF first
   and SUM last, over about 1.3 ns. Charge that REF and FB injected, and the
   kick of the comparator's reset on the OTA output, then reached the
   summing node while SUM was still closed, up to 26 mV, and the other array
   amplified it. In the version kept in the history SUM opens on the early
   phase at the end of a hold, about 5 ns before FB, REF and the comparator
   reset, so the summing node is frozen at virtual ground first. The OTA is
   then open-loop for those 5 ns as well as the gap, after the decision is
   taken. The word errors became 0.0004 to 0.57 LSB over the corners.

3.5 Step cap of the clock generator bench
   ngspice caps the step at tstep when no tmax is given, and a first
   rewrite of clkgen_timing took 7.5 CPU-minutes with tstep = 0.1 ns. It
   now runs two periods with tran 1n 7.95u 0 50n, which agreed with a
   0.1 ns run within 0.4 %, and loads the enables with the real switch
   cells. It starts from a real operating point with the clock high, where
   both latches are open. The kit-cell clock generator then finds no
   operating point at the cold corner, and a 1 TOhm shunt on every node lets
   it converge with no change in the figures at the other corners.

4 Whole converter
-----------------

4.1 Comparator evaluating across the phase edge
   The comparator clock was phi1 delayed by about 27 ns on both edges, so
   the StrongARM was still evaluating when phi1 ended and the arrays
   switched. Decision latches then took a flipped decision in some cycles.
   COMPCLK is now the NOR of the delayed phase and P1B, so evaluation ends
   with phi1 and only the comparator's SR latch holds the decision across
   the edge.

4.2 Comparator SR latch flipped by its loads
   With the clock generator's decision latches and the decision register
   on the comparator's Q, the small SR latch of the comparator lost its state
   about 15 ns into phi2 of some cycles, when the latches and the register
   switched. A kit buffer now drives those loads.

4.3 Decision register for the logic
   The comparator's output first went straight into the logic in d_cosim,
   and runs stopped with a timestep too small at a comparator decision. The
   decision now reaches the logic through a kit flip-flop loaded at the end
   of phi1 (on P1B rising), and the logic samples it on PH2 rising, about
   13 ns later, so its input is still through the whole of phi2. The stops
   were later traced to a loose tolerance (4.5), not to the logic input,
   but the register stays for its timing.

4.4 Run time and accuracy of the whole converter
   The first whole-converter runs cost about 9 s of CPU for each
   microsecond simulated at reltol = 1e-4 with gear integration, and most
   time points fell in bursts of 10 ps steps at the kit cells' edges after
   each clock transition. The 23 kit buffers between the logic's bridges and
   the clock generator were removed (the bridges now drive its gates through
   2 kOhm, the output resistance of a small kit cell), which brought it to
   about 8.7 s with other simulations on the machine. The clock generator
   of the project's own gates (3.3) would bring it to about 6.5 s.
   adc_convert now
   runs its inputs as parts of two or three conversions side by side, each
   from its own supply ramp, so a corner costs the time of its longest part.
   The supply-power bench runs the synthesised logic on its own beside the
   analog run, so it fits the CI budget too.

4.5 Tolerance levers (open)
   A looser tolerance was tried three times on the whole converter, each
   against reltol = 1e-4 on the same inputs.

   a. reltol = 1e-3, with the kit-cell clock generator: residues matched
      within 25 uV at the first stage, but part one stopped with a
      timestep too small at 1.25 us, during the supply ramp.
   b. reltol = 1e-3 with a 1 TOhm shunt on every node (rshunt), with the
      first version of the clock generator of 3.3: stops at 21.4 us (typical) and 23.4 us (cold),
      at the end of the first comparator phase. Without the shunt it
      stopped at 19.5 us, during the first decision.
   c. chgtol = 1e-13 with the same shunt and clock generator: 0.62 times
      the iterations over the first 22 us, but every corner stopped later,
      at 37 to 135 us, each 30 to 80 ns after a clock edge, where the
      comparator regenerates.

   None of them holds over whole runs, so adc_convert keeps reltol = 1e-4
   without a shunt. Attempts b and c were not repeated with the kit-cell
   clock generator. The lever asked for by the CPU budget is therefore not
   in use.

4.6 Output common mode after power-up
   The switched-capacitor CMFB moves the sense capacitors' charge by about
   6 % a cycle, so after power-up the output common mode took 70 us at the
   slow and cold corners to come within 10 mV of VCM. An earlier version of
   this note said that reset switches (outputs to VCM, VCMFB to VCMREF) had
   been added to fix it. They never were: neither the CMFB nor the MDAC
   netlist holds them, and VCMFB has no DC path. The settling after power-up
   is now measured on the circuit as it is, in the supply ramp that starts
   every part of adc_convert (settle_us).

4.7 Stage offset over mismatch
   The project row for the input-referred stage offset holds every one of
   30 fixed-seed samples to 3 mV. With the gain bench of one conversion,
   sample 13 gave 3.25 mV. The gain bench of the MDAC alone (5.5) gives
   2.16 mV at worst (sample 15). Its device list differs, so its samples are
   other draws than those of the old bench, and the OTA itself is
   unchanged.

4.8 Noise estimate at the fast corner
   At the fast corner (ff, 1.32 V) heated to 85 C, ngspice found no
   operating point of its own for the static amplify configuration of the
   noise bench, and at the other corners leakage railed the OTA, so the
   figure was switch kT/C alone. Noiseless 100 Mohm paths from behavioural
   sources now hold the summing nodes and VCMFB where the clocked circuit
   holds them, and a configuration whose outputs or summing nodes lie more
   than 30 mV from VCM gives no figure. 30 Mohm gave 174 uV in transfer
   against 184 uV at 100 Mohm, because the path sets how much of the
   OTA's low-frequency noise is integrated, so the higher value is kept.

5 Benches
---------

5.1 Parameters inside the control block
   A deck parameter such as vdd cannot be used inside ngspice's .control
   block, and a vector made there is lost when an analysis opens a new plot.
   The benches pass parameters with .csparam or read them from an operating
   point, and loops keep their vectors in a plot of their own.

5.2 Conversions found from the tracking enable
   The tracking enable opens in every non-overlap gap and toggles each phase
   while the logic is held in reset, so taking each of its falls as the end
   of tracking found eight conversions where there was one. A conversion now
   starts only at a fall after which the enable stays low for two cycles.

5.3 Reset edge for the logic simulator
   Icarus inside d_cosim sees its inputs at zero before it runs, so a reset
   held low from time zero has no falling edge and every output stays unknown
   until the first clock. RST_N now starts high and falls after 2 ns.

5.4 Clock thresholds into the logic
   With separate low and high thresholds, a clock passed through the unknown
   state on each edge, which Icarus counts as two rising edges. The bridges
   into the logic use one threshold at VDD/2.

5.5 Cost of the gain bench
   The gain bench first ran the whole converter for one conversion, about
   9 CPU-minutes a run at 34 runs a corner set. It now drives the MDAC alone
   from bench phases through kit inverters, with the real comparator and a
   kit latch per array choosing the reference. A first cut of it with two
   full conversions still took 202 CPU-s at typical (62,100 Newton
   iterations at 3.6 ms for 324 MOS). Six amplify cycles per conversion,
   two inverters per enable pair, NAND reference selection, the comparator
   clocked only while it decides and chgtol = 1e-13 took it to about 73 s.
   At the four corners chgtol moved the gains by at most 3e-4 and the
   offsets by under 5 uV.

5.6 Output common mode at the gain bench's first read
   With two idle cycles after power-up the first conversion started 190 mV
   off VCM, because the CMFB closes about a third of the error each cycle.
   Holding both CMFB phases on during the ramp made it worse (368 mV),
   because VCMFB at VCMREF is not the working point. Ten cycles with only
   the CMFB clocked leave at most 17 mV at the first read.

5.7 Supply power of the logic on kit cells
   With gear integration the logic run of adc_power stopped with a timestep
   too small on the node where the bench's 1 kOhm source meets a kit buffer
   input, whose time constant is a few ps. The logic deck uses trapezoidal
   integration.

5.8 Settling of the extracted core with the comparator as load
   With the comparator deciding in every phi1 in place of 20 fF, the
   schematic MDAC keeps its stored residue within 0.012 % at typical. The
   extracted core gives 0.045 % with 20 fF and 0.053 % with the comparator at
   typical, against 0.05 %, while slow, cold and fast stay at 0.044 % or less
   (signoff sim runs of mdac_settle, 2026-12-21, OTA of note 2.4). The
   stored residue picked up the moves of the other array's top plates
   through the drawn array's couplings (note 5.10). With the shielded array
   the same OTA gives 0.010 to 0.026 % at the four corners (signoff sim runs
   of mdac_settle, 2026-12-21).

5.9 Supply power of the weighted sum on kit cells (open)
   The digital top with the weighted sum is 933 kit cells with 282
   flip-flops. On transistors, the sparse solver spent 131 s reordering its
   matrix before the first time point, and KLU cut that to 0.1 s. With KLU and
   reltol = 1e-3 the run reached 24.08 us of the 74 us in 850 CPU seconds
   and then stopped with a timestep too small at a PH2 edge, so one
   conversion would take about 43 CPU minutes against the 25 of the bench.
   adc_power therefore still simulates the control logic alone.

   A second attempt ran the same netlist at ten times the clock rate, to
   take the energy of one conversion from a shorter record. It cost as much
   for each simulated microsecond, about 7 CPU minutes with either solver
   (7.4 us would take about 50 CPU minutes), because the time steps follow
   the cells' transitions and not the simulated time (private ngspice runs
   at typ, 2026-12-21, stopped at 2.8 us and 1.1 us).

5.10 Over-range memory on the extracted core
   With the capacitor array, CMFB and OTA simulated as extracted, the
   -0.5 V conversion that follows +0.6 V differed from the first -0.5 V
   conversion by 5.1 to 9.0 LSB (CI run of commit aefea82), where the
   schematic gave 0.21 LSB or less (CI run of commit 38bed1d). Two OTAs of
   different Miller capacitors gave the same decisions, and the other
   conversions were 1.0 to 1.7 LSB off the line at typ.

   The cause was the schedule together with the drawn array. B was left
   floating from the end of its last hold, in cycle 12, until it first
   sampled in cycle 0, with its top plates where the OTA's summing nodes had
   been. After an over-range conversion the OTA was railed then, so the
   summing nodes were far apart. When B then sampled, its top plates jumped
   to VCM while A held the new input sample, and the drawn array coupled
   that jump into A's top plates (TAP to TBP 24.6 fF, TAN to TBN 25.2 fF,
   TAN to TBP 21.2 fF). The substrate node of the extracted array is tied
   to ground in its netlist, so it was not a cause.

   Two fixes went in. B now samples the reset OTA output in phi2 of cycle
   12, so it enters every conversion empty and its top plates make the
   same move in every conversion. With the first-cut OTA and the unshielded
   array, the two -0.5 V conversions then gave the same decisions, and the
   word error at typ fell to 0.33 LSB (signoff sim of adc_convert,
   2026-12-21). The array also has grounded walls between its columns and
   shields between its top-plate buses, which take every coupling between
   a top plate of A and one of B to 0.03 fF or less.

5.11 Miller capacitors of the OTA layout over a short resistor
   The layout script hung each Miller capacitor under the far end of its
   nulling resistor and stepped the resistors by their own length. With the
   planted nulling-resistor fault (7.8 um for 78 um) the two capacitors then
   overlapped, OUTP and OUTN were shorted and the drawn OTA could not be
   extracted, so the CI run of commit aefea82 did not count the fault as
   caught. The step is now never less than a capacitor's width. The drawn
   OTA keeps its geometry (DRC and LVS pass, same area), and the patched OTA
   extracts and gives 30.9 degrees at typ (signoff sim of ota_loop on a
   patched copy, 2026-12-21).


5.12 A planted gain slip that gave no model figure
   With one row of feedback units typed as sampling units, the gain is
   about 2.05 and the calibration refuses every tone record of the model
   (a12/a11 = 0.78), so model_sndr stopped without a figure and the CI run
   of commit aefea82 did not count the model fault as caught. A refused
   record now keeps the weighted sum's reset weights, as the converter
   does when no weights are written, and model_sndr counts the refusals in
   calibration_refused, whose own row allows none. The patched copy gives
   26.6 dB at typ (signoff sim of model_sndr, 2026-12-21).

5.13 Bias sink with a corner
   The bench's IBIAS sink had 0.1 V of compliance as a clipped straight
   line. One mismatch sample of the gain bench stopped with a timestep too
   small during the supply ramp, at 0.21 us (sample 26 at typ, with
   trapezoidal integration and xmu = 0.4). With the same sink turning on
   as a tanh, the sample runs through. The sink now turns on smoothly in
   every bench.

5.14 Floating nets in the switch bench
   sw_ron drives only the nets of the two switches it measures, and the
   other plates of the capacitor array had no DC path, so every operating
   point converged only through ngspice's transient fallback (CI run of
   commit 90af510). The bench now holds every other plate net at VCM, and
   each operating point converges directly, with the same time constants
   within 0.3 ns (signoff sim of sw_ron at typ and cold, 2026-12-21).

5.15 Buffer inputs of the logic power run
   The logic run of adc_power feeds PH1, PH2 and the decisions through
   1 kohm into kit buffers. With the logic of the new schedule, it stopped
   with a timestep too small at a clock edge with trapezoidal integration
   (64.5 us, CI run of commit 90af510), with gear (58.7 us) and with xmu =
   0.4 (43.3 us). Behind 1 kohm the bare buffer input is a node of a few
   ps. With 20 fF of wire on each buffer input both methods run through,
   and give 0.537 and 0.531 uW for the logic (private runs at typ).

5.16 Bare gates behind the gain bench's drivers
   The gain bench drives the kit inverters of its switch drivers and the
   comparator's clock through 1 kohm from behavioural levels. With the
   shielded core and the OTA of note 2.7, one of the 30 mismatch samples at
   typ stopped with a timestep too small for each integration setting tried:
   sample 22 at the comparator's first clock edge with trapezoidal
   integration, sample 28 at a clock edge with xmu = 0.4, and sample 25 in
   the supply ramp once the wire below was added with xmu = 0.4 (signoff
   sim runs of mdac_gain, 2026-12-21). A bare gate behind 1 kohm is a node
   of a few ps. Each level now carries 20 fF of wire, and with plain
   trapezoidal integration samples 22, 25 and 28 run through (private runs).

6 Model
-------

6.1 Wide-band SNDR of one record at cold
   With the OTA of 2.4, model_sndr gave sndr_wide_db = 59.19 dB at cold
   from the low tone at f_N/f_s = 0.9 (signoff sim of model_sndr,
   2026-12-21) and 58.39 dB in the CI run of commit 90af510, against 60 dB,
   while the band-edge tone at the same corner gave 62.79 dB. The same tone
   and parameters with six other seeds gave 61.39 to 63.11 dB (private runs
   of the model). The stop band at 0.9 is a fifth of the one at 0.5, so the
   blind weights of one record scatter more, and the design holds only
   about 2 dB over the row, which is a stretch goal and gates nothing. With
   the common-mode loop of note 2.7 the four corners gave 60.10 to 61.73 dB
   (signoff sim of model_sndr, 2026-12-21), and with the wire of note 5.16
   in the gain bench, whose figures the model takes, 59.86 to 62.39 dB in
   the CI run of commit e401498, the lowest at fast. More margin needs less
   noise, and the noise row has 2.2 uV left at fast.
