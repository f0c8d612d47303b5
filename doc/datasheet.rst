.. ============================================================================
.. datasheet.rst    legato-radix cyclic ADC macro datasheet
.. ============================================================================

legato-radix datasheet
======================

1 Description
-------------

legato-radix is a 10-bit, 20 kS/s cyclic ADC hard macro for IHP SG13G2,
built from sg13_lv devices. It converts a differential input of +/-0.5 V
about mid-supply, runs from 1.08 to 1.32 V over -40 to 85 C, and is meant
for a battery-powered sensor chip, with a power limit of 40 uW.

One fully differential two-stage Miller OTA with switched-capacitor
common-mode feedback serves two flip-around capacitor arrays, A and B, which
take turns. While one array amplifies the held residue, the other samples
the OTA output, so every clock cycle gives one residue and one decision of a
StrongARM comparator. The residue gain is G = 1 + Cs/Cf with Cs:Cf = 17:20
unit capacitors, nominally 1.85, and the reference step is (G-1)·VREF. Because
G is below two, the twelve decisions of a conversion are redundant, and the
word y = sum of a_i y_i is formed with weights a_i that a blind least-squares
calibration finds from the decisions alone. Scale and converter offset cannot
be found blind and are left uncorrected.

The blocks are shown below.

::

              VINP/VINN  VREFP/VREFN  VCM   IBIAS
                  |           |        |      |
            +-----v-----------v--------v------v----------------+
            |  bottom-plate transmission-gate switches         |
            |  cap array A (17 Cs + 20 Cf)   cap array B       |        +-----------+
            |        \__________ OTA + SC CMFB __________/------+--res-->| StrongARM |--y-->
            +------------------^-------------------------------+        +-----------+   |
                               | switch enables, decision latches                      |
  CLK -->[ non-overlap clock generator + switch drivers ]<-- modes --[ control logic ]<-+
                   |  PH1, PH2                                        |  weighted sum  |--> D[11:0], Y[19:0]
                   +------------------------------------------------->+----------------+

The clock generator makes the two non-overlapping phases, their early
versions for the top-plate switches, and the buffered phases PH1 and PH2
that clock the logic. The control logic (legato_ctrl) counts the cycles,
qualifies every switch and captures the decisions. The weighted sum
(legato_sum) holds the twelve weights and accumulates the calibrated word.

2 Ports
-------

Full scale (FS) is 0.5 V differential, and one LSB of a 10-bit word is
0.977 mV. The macro has the pins listed in the following table.

===============================  ===========  =======================================================
Pin                              Direction    Description
===============================  ===========  =======================================================
VDD, VSS                         supply       1.08 to 1.32 V, -40 to 85 C
VINP, VINN                       analog in    differential input, +/-0.5 V about VCM
VCM                              analog in    VDD/2
VREFP, VREFN                     analog in    VCM +/- VREF/2, with VREF = 0.515 V (1.03 FS)
IBIAS                            analog in    1.0 uA sunk by the bench, +/-10 % over corners
CLK                              digital in   260 kHz, 50 % duty cycle
RST_N                            digital in   asynchronous reset, active low
W_ADDR[3:0], W_DATA[15:0], W_WE  digital in   weight writes, sampled at the rising edge of PH1
D[11:0], DVALID                  digital out  raw decisions of one conversion, D[11] = y1, 1 means +1
Y[19:0], YVALID                  digital out  calibrated word, two's complement, 15 fractional bits
===============================  ===========  =======================================================

3 Operation and timing
----------------------

3.1 Conversion
~~~~~~~~~~~~~~

A conversion takes 13 clock cycles, which gives 20 kS/s at 260 kHz. φ1 is
the high half of CLK and φ2 the low half, each 1.92 us less the non-overlap
gap. The arrays swap roles at the start of every φ2. The array that amplifies
in φ2 stays in feedback through the following φ1 and holds its residue while
the comparator decides on the held OTA output. The other array samples the
OTA output during φ2 and floats during the following φ1. The cycle schedule
is given in the following table.

=========  ===================================================  ===================================================
Cycle      φ1                                                   φ2
=========  ===================================================  ===================================================
0          A tracks the input and samples it at the end, the    A transfers x0 with both capacitors in feedback
           OTA is reset                                         (gain 1), B samples
1          A holds x0, the comparator decides y1 = sgn(x0)      B amplifies x1 = G x0 - (G-1) y1 VREF, A samples
2 to 11    the array that amplified holds x(k-1), the           the other array amplifies x(k), its partner
           comparator decides y(k)                              samples (A amplifies in even cycles)
12         B holds x11, the comparator decides y12              A tracks the next input, the OTA is reset, B
                                                                samples the reset output
=========  ===================================================  ===================================================

The input is sampled on the bottom plates at the end of φ1 of cycle 0,
after about 3.8 us of tracking. Each top-plate switch opens on an early
phase a few ns before its bottom-plate switch. The OTA is reset to a zero
differential output from the start of φ2 in cycle 12 to the end of φ1 in
cycle 0, so an over-range input leaves no memory in the next conversion.
B samples the reset output in φ2 of cycle 12, so it also starts the next
conversion empty. Its top plates then move by the same amount in every
conversion when B first samples in cycle 0, and the charge that they couple
into A's input sample does not depend on the last residue. Outside the reset
the OTA is open-loop only in the non-overlap gaps.

Every switch opens or closes on a phase edge of the clock generator. The
logic outputs that qualify φ2 switches are registered on the rising edge of
PH1, and those that qualify φ1 switches on the rising edge of PH2, so each is
stable for the whole phase that it qualifies. Each array has a decision latch
in the switch drivers, which is transparent in the φ1 before that array
amplifies and closes at its end.

3.2 Outputs
~~~~~~~~~~~

The decision y(k) is taken by the logic on the rising edge of PH2 in cycle
k. D[11:0] is loaded with y1 to y12 on the rising edge of PH2 in cycle 12,
and DVALID is asserted for one clock period from that edge. The weighted sum
adds one signed weight at each of those edges, and Y[19:0] and YVALID are
updated together with D and DVALID. D and Y hold until the next conversion,
so a word is available 12 clock periods (46.2 us) after its input was
sampled. The logic flow times the outputs to be read in a window from 20 ns
before to 5 ns after a rising edge of PH1.

3.3 Reset
~~~~~~~~~

RST_N resets every register at once. Its release is synchronised on two
rising edges of PH2 and then retimed on PH1, and the cycle counter enters
cycle 0 on the second rising edge of PH1 after the second rising edge of
PH2 after RST_N rises. While RST_N is low the converter tracks the input with
the OTA reset. DVALID and YVALID are never asserted for a partial
conversion. Reset also returns every weight to its nominal value (section 8).

3.4 Weight writes
~~~~~~~~~~~~~~~~~

A weight is written by setting W_ADDR to its address (0 to 11), W_DATA to
its code and W_WE high around a rising edge of PH1. The three inputs must be
stable from 20 ns before that edge to 5 ns after it, because the clock gate
of the addressed register latches W_ADDR and W_WE while PH1 is low. PH1 is
the clock generator's buffered φ1, which rises after CLK by the generator's
delay and non-overlap gap. A write to addresses 12 to 15 has no effect. A
weight acts from the next term that uses it, so the words converted while a
set of weights is being written mix old and new weights.

4 Electrical characteristics
----------------------------

Every figure is judged at the four corners of the following table, with
VREF = 0.515 V. Passives are the kit's resistor, capacitor and bipolar
corners together. The noise row is taken at 85 C with each corner's process
and supply. Rows over mismatch run fixed-seed samples at the typical corner
(30 for the gain and stage offset, 40 for the comparator offset).

======  =======  =======  ===========  ========  ==========
Corner  Process  VDD (V)  Temperature  Passives  IBIAS (uA)
======  =======  =======  ===========  ========  ==========
typ     tt          1.20        27 C   typical          1.0
slow    ss          1.08        85 C   wcs              0.9
cold    ss          1.08       -40 C   wcs              0.9
fast    ff          1.32       -40 C   bcs              1.1
======  =======  =======  ===========  ========  ==========

.. include:: results.rst

The source column says what was simulated. "extracted" means that every
block of the bench came from its drawn layout with extracted capacitance,
and "schematic" that at least one block came from its schematic. The layout
keys of signoff/legato.toml make every bench simulate the drawn OTA, CMFB and
capacitor array as extracted, while the switches, comparator and clock
generator are not drawn and still come from their schematics, so those rows
read "schematic". "transistors" marks the whole converter, "model" the
real-number loop model with block figures simulated at the same corner, and
the logic rows name the RTL bench or the routed gates. The noise row is an
estimate from .noise of static configurations with the kT/C of every
sampling, because ngspice has no periodic noise analysis.

The table above is provisional until a whole run of signoff/legato.toml,
which gives every row its figure. The plot of the gain and settling error
over the corners is made by ``make datasheet-plots`` from that run, so it is
not part of this revision.

5 Calibration
-------------

5.1 Method
~~~~~~~~~~

The weights are found blind by the least-squares method of "Blind On-Line
Digital Calibration of Multi-Stage Nyquist-Rate and Oversampled A/D
Converters" (sections 2.2 and 3). Each decision stream loses its mean, is
multiplied by a Kaiser window (beta 16) and transformed, and only its bins
in the stop band from f_N/2 plus a guard up to f_s/2 are kept. The weights
minimise the stop-band energy of y = sum of a_i y_i with a1 = 1. The guard is
8 bins of the record by default and at least 6, where the window leaves the
signal band at least 129 dB down, against the 100 dB of the plan (section 5). A record needs
at least (n-1)/(1-f_N/f_s) conversions for n = 12 decisions, which is 22 at
f_N/f_s = 0.5 and 110 at 0.9. The engine writes each weight with its
unsigned Q1.15 code for the weight registers, and writes nothing if a code
does not fit 16 bits.

5.2 Refusals
~~~~~~~~~~~~

The engine refuses a record or a result for the reasons in the following
table. The last four catch a flipped reference sign, which makes two
decision streams equal and would otherwise split one weight between them.

==========================  ===========================================================
Refusal                     Condition
==========================  ===========================================================
decision                    a decision other than +1 or -1, or a line without 12
stop band                   f_N/f_s outside 0 to 1, or a guard under 6 bins
record length               fewer conversions than (n-1)/(1-f_N/f_s)
identical streams           two decision streams equal in every conversion
rank                        a rank-deficient filtered decision matrix
negative weight             a weight that is not above zero
weight ratio                a(i+1)/a(i) outside 0.45 to 0.65 for i = 1 to 10
last weight ratio           a12/a11 outside 0.30 to 0.65
==========================  ===========================================================

The last ratio has its own lower limit of 0.30 because the last decision
has no reference step after it. Its least-squares weight is E[x11 y12]/P11,
with P11 the product of the eleven stage gains, so it estimates the last
residue rather than a reference step, and a12/a11 falls to 0.449 to 0.456
with the true weights. For the ideal loop (G = 1.85, VREF = 1.03 FS) on the
model's band-edge tone the ratio is 0.454.

A refused record leaves the weight registers at their reset values, because
the engine then writes nothing. model_sndr measures such a record with the
reset weights, as the converter would deliver it, and counts it in
calibration_refused, which a project row holds at zero. With an interstage
gain of 2.06 (the planted fault cap_unit_count_model) every record is
refused and the reset weights give 26.6 dB at typ (signoff sim of
model_sndr on a patched copy, 2026-12-21).

The tests of the engine (tests/test_calib.py, run by ``make test``) draw
synthetic converters with gains between 1.80 and 1.90 and comparator offsets
up to 0.03 FS. They recover the weights of tones within 10 % of the band
edge and below a third of it, refuse a flipped reference sign in each of the
eleven stages at G = 1.80, 1.85 and 1.90, refuse garbled bits and short
records, and check the 100 dB rejection of the signal band.

5.3 Model spectrum
~~~~~~~~~~~~~~~~~~

The spectrum of the loop model at the typical corner, before and after blind
calibration, is shown below. The model ran with the parameters that the
model_sndr bench printed in its run of 07:21 UTC on 2026-12-21, with the
drawn core extracted (recorded in doc/model_typ_parameters.txt), on a full-scale tone at 0.23552 f_s over 4096
conversions, and ``make datasheet-plots`` drew the plot. Before calibration
the word uses the nominal weights (1/1.85)^(i-1) for i = 1 to 11 and the
last ratio of 0.454 of the ideal loop, and reaches 64.6 dB in band at
f_N/f_s = 0.5. The blind weights reach 65.8 dB. The gains of that corner
(1.8471 and 1.8475) lie close to nominal, so calibration gains only 1.2 dB
there.

.. image:: model_spectrum_typ.png
   :alt: loop model spectrum at typ with nominal and with blind weights

6 Layout
--------

The MDAC core (OTA, CMFB and capacitor array) is drawn in Magic from
scripts, and the array places its units in common centroid from the same map
that generates its schematic. The switches, comparator, clock generator and
logic are not drawn, and the macro has no top-level layout yet. The drawn
leaves, as measured by ``signoff run signoff/mdac.toml`` in the CI run of
commit e401498 on 2026-12-21 (verdict SIGNOFF PASS), are listed in the
following table.

=========  ===========  ======================  ===================
Leaf       Area (um2)   LVS devices and ports   Wiring capacitance
=========  ===========  ======================  ===================
cap_array     18,339.3  168 and 13              875.5 fF
cmfb           2,513.7  21 and 11               74.6 fF
ota           20,972.1  44 and 9                526.5 fF
Total         41,825.1
=========  ===========  ======================  ===================

A grounded wall stands between every two columns of the capacitor array,
and a grounded shield between every two of its top-plate buses, so the top
plates of arrays A and B couple by 0.03 fF or less in the extracted
netlist. Each top plate carries about 70 fF to ground instead.

The kit's KLayout DRC deck found no violation in any leaf. Antenna rules
were not run, and density rules were not run because no leaf is marked as
a finished tile. LVS matched every leaf to its schematic. Extraction gives
capacitance only, without wire resistance. The planted layout fault, which joins
each unit's bottom plate to the sampling or feedback track by the parity of
its row instead of by its kind, failed LVS of the capacitor array as
required. The run simulated no mismatch on the extracted core.

The leaves are shown below, as ``make layout-png`` drew them from their GDS,
the capacitor array for commit b0672a8, the OTA for commit e401498 and the
CMFB for commit d3cb468.

.. image:: layout_cap_array.png
   :alt: capacitor array layout

.. image:: layout_ota.png
   :alt: OTA layout

.. image:: layout_cmfb.png
   :alt: CMFB layout

7 Power and noise budgets
-------------------------

The power budget of the plan (section 6) at typical (1.2 V, 20 kS/s) is set
against the measured figures in the following table. The measured column
comes from adc_power in the CI run of commit e401498 unless the run column
names another.

===================================  ===========  ==============  ==============================================
Item                                 Budget (uW)  Measured (uW)   Run
===================================  ===========  ==============  ==============================================
Analog supply, less IBIAS            16.5         17.03           adc_power, whole analog converter
IBIAS (1 uA at VDD)                  1.2          1.2             set by the bench
Reference and VCM charge             0.5          0.12            adc_power
Control logic on kit cells           1            0.54            adc_power, logic alone
Weighted sum on kit cells            (in logic)   no figure       not simulated on transistors
Total                                19.2         18.89           limit 40, stretch 20
===================================  ===========  ==============  ==============================================

The analog supply holds the OTA, CMFB, comparator, clock generator and
switch drivers, whose budgets of 14, 0.5 and 2 uW make the 16.5 uW. The
OTA draws 14.3 uA at typ in ota_loop (CI run of commit e401498), of which
1 uA is IBIAS, so 16.0 uW against its 14 uW, because its Miller capacitors were
raised to 2.8 pF for the noise row with the tail current scaled, and its
output sink and common-mode mirror were raised for the common-mode loop
(design notes, sections 2.4 and 2.7). The CMFB draws no static current. The
power bench still simulates the control logic alone, because the digital
top with the weighted sum would cost about 43 CPU-minutes a conversion on
transistors (design notes, section 5.9).

The noise budget of the plan (section 6) at 85 C, referred to the input, is
set against the noise bench in the following table, from the CI run of
commit e401498 with the extracted core.

==========================================  ===========  =============  ==============
Source (uV rms)                             Budget       typ at 85 C    fast at 85 C
==========================================  ===========  =============  ==============
Input sampling                              96           97.6           99.5
Transfer of x0                              145          165.3          181.5
One amplification, stored                   (151, 96)    190.7          212.1
Total, root sum of squares                  208 (typ)    227.7          247.8
==========================================  ===========  =============  ==============

The noise row is met at every corner, with 214.1 uV at slow and cold and
2.2 uV of margin at fast. The transfer and the amplification are both over
their budgets, so the total meets the specification's 250 uV only through
the margin that the plan's 208 uV left.

8 Logic
-------

8.1 Control
~~~~~~~~~~~

legato_ctrl counts the 13 cycles on PH1 and holds the schedule of section
3.1 as two registered sets of mode outputs, 11 for φ2 on PH1 and 12 for φ1
on PH2 (including the two decision-latch enables). It shifts the decisions in
on PH2 and loads D with DVALID in cycle 12. In the converter the logic runs
inside ngspice through d_cosim with Icarus, and for the power figure its
synthesised netlist runs on the kit's cells at transistor level.

8.2 Weighted sum
~~~~~~~~~~~~~~~~

legato_sum holds twelve 16-bit weight registers, unsigned Q1.15 (1 integer
bit and 15 fractional bits, so a1 = 1.0 is 0x8000), at the addresses in the
following table. Each reset value is 2^15/1.85^(i-1) rounded, the nominal
radix weight, so a12 resets to the radix value rather than the last ratio of
section 5.2.

=======  ========  ===========  ============
Address  Weight    Reset value  Reset weight
=======  ========  ===========  ============
0        a1        0x8000       1.00000
1        a2        0x4530       0.54053
2        a3        0x2566       0.29218
3        a4        0x1437       0.15793
4        a5        0x0AED       0.08536
5        a6        0x05E8       0.04614
6        a7        0x0331       0.02493
7        a8        0x01BA       0.01349
8        a9        0x00EF       0.00729
9        a10       0x0081       0.00394
10       a11       0x0046       0.00214
11       a12       0x0026       0.00116
=======  ========  ===========  ============

Each register has its own kit clock gate (sg13g2_lgcp_1) on PH1, enabled by
W_WE and its address, so a register is clocked only when it is written.
The registers are reset asynchronously and released through the PH2
synchroniser. The accumulator adds +a(k) or -a(k) on the rising edge of PH2
in cycles 1 to 12 into a 20-bit two's complement sum with 15 fractional bits,
which cannot overflow because the weights sum to less than 2.2.

8.3 Flow
~~~~~~~~

The digital top (legato_ctrl and legato_sum) goes through the kit's stock
OpenROAD flow, timed at its slow and fast corners with a 5 % derate and the
two phases of 3846.15 ns with 10 ns gaps. Its slack and violation rows are
in section 4. The flow run of 06:44 UTC on 2026-12-21 gave the figures in
the following table.

=========================================  ==================
Figure                                     Value
=========================================  ==================
Synthesised cell area                      23,524 um2
Flip-flops                                 282
Clock gates                                12
Cells after routing, fill excluded         1,476
Cell area after routing                    27,907 um2
Core area, utilisation                     46,643 um2, 60 %
Die                                        251.9 um x 251.9 um
Detailed-route and antenna violations      0 and 0
=========================================  ==================

The routed logic is larger than the drawn MDAC core. The 192 flip-flops of
the weight registers take about a third of its cell area.

9 What is not met
-----------------

The entries of the pending list (signoff/pending) at this revision are given
in the following table.

==================  ==========================================================================
Entry               State
==================  ==========================================================================
power_weighted_sum  the power row counts the control logic alone, because the digital top with
                    the weighted sum does not fit the power bench's budget on transistors
                    (design notes, section 5.9)
ci_budget           the CI run is over its time budget (section 4 of the README)
==================  ==========================================================================

The following also stand open:

- The Miller capacitors carry about 0.1 LSB of memory from one operation to
  the next through the first-stage outputs (design notes, section 2.3).
- The causes of the simulator stops at a clock edge (`design review
  <design_review.rst>`_, R18, and design notes, sections 5.13 and 5.15)
  were not traced. Each was met by a change of the bench that is recorded
  beside it.
- The stretch row sndr_wide gave 59.86 dB at fast in the CI run of commit
  e401498, 0.14 dB under its 60 dB, and one record at cold fell below it with
  an earlier OTA (design notes, section 6.1).
- The corner crossings were run before the array was shielded and before
  the common-mode loop was changed, and have not been repeated (`Corner
  crossings <crossings.rst>`_).
