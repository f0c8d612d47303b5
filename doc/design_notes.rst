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
   Without a capacitor from VCMFB to ground, the common-mode loop had 41
   degrees at typical, because the CMFB acts through a mirror whose pole sits
   near 1 to 3 MHz. A 0.66 pF cap_cmim halves the common-mode loop gain and
   gives 53 to 61 degrees over the corners.

2.3 Memory through the Miller capacitors (open)
   The OTA reset shorts OUTP to OUTN, but the Miller capacitors carry the
   last output step into the first-stage outputs, which still differ by
   0.24 V one cycle later. An operation after another one then differs from
   one after a clean reset by 50 to 100 uV (about 0.1 LSB). A reset of the
   first-stage outputs would remove it. It is not fixed yet, and mdac_settle
   gives its normal and long-phase operations the same history for this
   reason.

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
   were later traced to the loose tolerance of 4.4, not to the logic input,
   but the register stays for its timing.

4.4 Run time and accuracy of the whole converter
   A whole-converter run costs about 5 s of CPU for each microsecond
   simulated at reltol = 1e-4, about 60 % of it in the edges after each
   clock transition. At reltol = 1e-3 it cost 3 s, but the step control
   then stepped over the start of the comparator's regeneration in one step
   of about 30 ns and gave wrong decisions at typical and slow, and runs
   stopped with a timestep too small at random cycles. The configuration
   keeps reltol = 1e-4 with gear integration. The settling bench drives the
   MDAC alone from bench phases, and the gain bench uses a single
   conversion, because both also run over mismatch. The supply-power bench,
   with the synthesised logic on transistors as well, is a make target
   (make power) and not a CI bench, because one run takes more than an
   hour. adc_convert runs its thirteen conversions as two parts side by
   side (a settling conversion and six inputs each), so a corner takes
   about half the time of one long run.

4.5 Output common mode after power-up
   The switched-capacitor CMFB moves the sense capacitors' charge by about
   6 % a cycle, so after power-up the output common mode took 70 us at the
   slow and cold corners to come within 10 mV of VCM. Three reset switches
   now set the sense capacitors to their working charge (outputs to VCM,
   VCMFB to VCMREF) whenever the OTA is reset, which includes the whole
   time that the logic is held in reset.

4.6 Stage offset over mismatch (open)
   The project row for the input-referred stage offset holds every one of
   30 fixed-seed samples to 3 mV. Sample 13 gives 3.25 mV, while the samples
   run before it stay under 2.5 mV. The OTA's own offset sigma is 1.2 mV
   from its input pair and load units. A larger input pair, or a first-stage
   load with more area, is the next attempt.

4.7 Noise estimate at the fast corner (open)
   At the fast corner (ff, 1.32 V) heated to 85 C, ngspice finds no
   operating point of its own for the static amplify configuration of the
   noise bench and falls back to a transient one, which gave 474 uV stored
   on the sampling array against 96 to 104 uV at the other corners. The
   noise script now refuses such a run, so the row has no figure at that
   corner until the configuration's floating nodes get a defined bias.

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
