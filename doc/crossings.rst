.. ============================================================================
.. crossings.rst    block benches at the crossings of the ranges
.. ============================================================================

Corner crossings
================

The four locked corners (typ, slow, cold and fast) take the ends of the
specification's ranges in fixed combinations. The shortest bench of every
block was also run once at the other crossings of those ranges, outside CI,
to find a block that stops working or misses a row where supply, temperature,
process and passives meet in a way that no locked corner covers. Every row
was met at every crossing. The figures below are on the schematics with
estimated wire loads.

These runs were made with the OTA of 2.8 pF Miller capacitors, which was
later replaced by the first-cut OTA (design notes, section 2.4). They have
not been repeated with the OTA in use.

1 Corners
---------

The crossing corners are listed in the following table. VREF is 0.515 V at
every corner, and IBIAS follows the locked corners (0.9 uA at 1.08 V,
1.1 uA at 1.32 V, 1.0 uA at 1.2 V). The sf and fs corners keep typical
passives. The crossing of slow and cold (ss, 1.08 V, -40 C, wcs passives) is
the locked cold corner, so it is not repeated here.

================  =======  =======  ===========  ========  ==========  =====================================
Corner            Process  VDD (V)  Temperature  Passives  IBIAS (uA)  Crossing
================  =======  =======  ===========  ========  ==========  =====================================
ff_low_hot        ff          1.08        85 C   bcs            0.9    fast and hot at low supply
ff_high_hot       ff          1.32        85 C   bcs            1.1    fast and hot at high supply
ss_low_hot_bcs    ss          1.08        85 C   bcs            0.9    slow transistors, fast passives, hot
ss_low_cold_bcs   ss          1.08       -40 C   bcs            0.9    slow transistors, fast passives, cold
ff_high_cold_wcs  ff          1.32       -40 C   wcs            1.1    fast transistors, slow passives
tt_wcs            tt          1.20        27 C   wcs            1.0    typical transistors, slow passives
tt_bcs            tt          1.20        27 C   bcs            1.0    typical transistors, fast passives
sf_low_hot        sf          1.08        85 C   typical        0.9    skewed MOS, hot at low supply
fs_low_hot        fs          1.08        85 C   typical        0.9    skewed MOS, hot at low supply
================  =======  =======  ===========  ========  ==========  =====================================

Passives are res, cap and hbt together. The corners are those of
crossings/crossings.toml, a configuration of kind models that lives outside
signoff/ so that CI never runs it.

2 Benches, rows and runs
------------------------

Each block is represented by its shortest bench: sw_ron, ota_loop,
comp_offset, clkgen_timing, noise, mdac_gain and mdac_settle. Every bench ran
once at each crossing, with no mismatch sample. The rows in
crossings/crossings.toml are copies of the specification's rows and the
project's rows, with the same figures, limits and units. The rows over
mismatch samples (gain_mismatch, stage_offset and comparator_offset) are
left out, so comp_offset and clkgen_timing have no row here. Their figures
are compared with the block budgets of the plan (section 5) and give no
verdict on a row. The noise row is taken at 85 C at every corner, so the two
corners at -40 C give the noise of their process, supply and passives at
85 C.

The runs that made the figures are listed in the following table. Both ran
on 2026-12-21 with at most two simulations at a time.

===  ===========  ==============================================================  ============  ===========
Run  Start (UTC)  Command                                                         Wall time     CPU time
===  ===========  ==============================================================  ============  ===========
1    06:27        ``make -o cells/cap_array.sch crossings``                       21.9 min      42.8 min
2    06:52        ``signoff sim -j 2 crossings/crossings.toml ota_loop``          7.2 min       13.5 min
                  ``--corner`` (the nine corners) ``--samples 0``
                  ``--out build/crossings/ota_loop``
===  ===========  ==============================================================  ============  ===========

``make crossings`` runs ``signoff run`` on the configuration for the rows, and
then ``signoff sim`` for comp_offset and clkgen_timing, which signoff run
skips because no row reads them. It leaves table.md, values.csv, run.log and
sim.log in build/crossings/. In run 1 every ota_loop run stopped (section 4),
so ota_loop was run again at every corner in run 2, and its figures below
come from run 2. The capacitor-array schematic was out of date against its
unit map during run 1, so make was told not to regenerate it
(``-o cells/cap_array.sch``) and the netlists in build/cells were used as
they stood.

The runs used commit 173f735 with the open edits of benches/ota_loop.sp,
meas/gain.py and cells/cap_array.sch. The estimated wire loads on the array
plates (20 fF on each top plate, 15 fF on each bottom plate) were still in
netlist/legato_mdac.spice and benches/ota_loop.sp. Later changes to those
files are not covered by these figures.

3 Results
---------

3.1 Rows
~~~~~~~~

The worst value of each row over the nine crossings is given in the
following table.

===============  ===========  ====================  ==========  ================  ======
Row              Bench        Limit                 Worst       Corner            Status
===============  ===========  ====================  ==========  ================  ======
track_switch_rc  sw_ron       at most 30 ns         10.67 ns    ss_low_cold_bcs   met
loop_switch_rc   sw_ron       at most 30 ns         13.94 ns    ss_low_cold_bcs   met
stability        ota_loop     at least 60 deg       80.7 deg    ss_low_hot_bcs    met
cm_stability     ota_loop     at least 45 deg       49.2 deg    ss_low_cold_bcs   met
gain             mdac_gain    1.80 to 1.90          1.8485      ff_low_hot        met
settling         mdac_settle  at most 0.05 %        0.0175 %    fs_low_hot        met
noise            noise        at most 250 uV rms    248.3 uV    ff_high_hot       met
===============  ===========  ====================  ==========  ================  ======

The noise row has the least margin. It is 1.7 uV under its limit at
ff_high_hot, and less than 5 % under it at ff_low_hot and tt_bcs as well.
Every other row keeps at least 9 % of margin at every crossing.

3.2 Switches
~~~~~~~~~~~~

The Ron·C of the tracking switch into its bank and of the summing-node switch
into a whole array, at the worst signal level, is given in the following
table. Both rows are met at every corner.

================  =============  =================
Corner            Tracking (ns)  Summing node (ns)
================  =============  =================
ff_low_hot                 0.47               0.68
ff_high_hot                0.25               0.36
ss_low_hot_bcs             1.91               2.66
ss_low_cold_bcs           10.67              13.94
ff_high_cold_wcs           0.37               0.53
tt_wcs                     0.78               1.12
tt_bcs                     0.64               0.92
sf_low_hot                 0.90               1.30
fs_low_hot                 0.98               1.40
================  =============  =================

3.3 OTA loop
~~~~~~~~~~~~

The differential phase margin in each configuration, the two row figures
(the worse of transfer and amplify) and the amplify crossover are given in
the following table. Both rows are met at every corner.

================  ========  =======  =====  ==========  ==========  ===============
Corner            Transfer  Amplify   Hold  Loop (deg)  CMFB (deg)  Amplify (MHz)
================  ========  =======  =====  ==========  ==========  ===============
ff_low_hot            82.2     84.8   96.0        82.2        50.1             1.19
ff_high_hot           90.2     90.6  102.9        90.2        51.2             1.49
ss_low_hot_bcs        80.7     83.5   94.5        80.7        50.4             1.15
ss_low_cold_bcs       99.2     93.4  105.4        93.4        49.2             1.83
ff_high_cold_wcs      87.6    113.1  125.4        87.6        61.0             3.50
tt_wcs               101.4    103.2  118.7       101.4        58.9             1.56
tt_bcs                92.1     92.1  104.9        92.1        50.5             1.62
sf_low_hot            88.6     88.8  100.4        88.6        54.3             1.10
fs_low_hot            88.0     88.5  100.2        88.0        54.1             1.10
================  ========  =======  =====  ==========  ==========  ===============

The crossing of fast and hot at low supply (ff_low_hot) gives 82.2 degrees,
and the lowest differential margin lies at ss_low_hot_bcs. At
ff_high_cold_wcs the transfer loop crosses over at 9.7 MHz against 2.1 to
4.0 MHz at the other crossings, and the amplify and hold margins exceed
110 degrees. The rows are met there, but the shape of that loop gain has not
been examined.

3.4 MDAC gain
~~~~~~~~~~~~~

The interstage gain of each array and its input-referred offset without
mismatch are given in the following table. The gain row is met at every
corner. The offsets are given for information, because the stage_offset row
judges mismatch samples.

================  ======  ======  =============  =============
Corner            Gain A  Gain B  Offset A (mV)  Offset B (mV)
================  ======  ======  =============  =============
ff_low_hot        1.8490  1.8485         +0.003         -0.005
ff_high_hot       1.8491  1.8485          0.000         -0.013
ss_low_hot_bcs    1.8492  1.8491         +0.006         +0.001
ss_low_cold_bcs   1.8494  1.8490         +0.021         +0.003
ff_high_cold_wcs  1.8496  1.8492         +0.004         -0.005
tt_wcs            1.8494  1.8492         +0.002         -0.001
tt_bcs            1.8495  1.8491         +0.006         -0.002
sf_low_hot        1.8492  1.8489         +0.004         +0.002
fs_low_hot        1.8489  1.8488         +0.004         -0.004
================  ======  ======  =============  =============

3.5 Settling
~~~~~~~~~~~~

The settling error at the end of the 1.92 us phase, for the transfer and the
amplify step, is given in the following table. The row is met at every
corner.

================  ============  ===========  =========
Corner            Transfer (%)  Amplify (%)  Worse (%)
================  ============  ===========  =========
ff_low_hot              0.0130       0.0152     0.0152
ff_high_hot             0.0036       0.0048     0.0048
ss_low_hot_bcs          0.0132       0.0170     0.0170
ss_low_cold_bcs         0.0016       0.0076     0.0076
ff_high_cold_wcs        0.0008       0.0011     0.0011
tt_wcs                  0.0060       0.0124     0.0124
tt_bcs                  0.0020       0.0041     0.0041
sf_low_hot              0.0128       0.0173     0.0173
fs_low_hot              0.0130       0.0175     0.0175
================  ============  ===========  =========

3.6 Noise
~~~~~~~~~

The input-referred noise estimate at 85 C is given in the following table.
The row is met at every corner.

================  ==============
Corner            Noise (uV rms)
================  ==============
ff_low_hot                 242.1
ff_high_hot                248.3
ss_low_hot_bcs             234.5
ss_low_cold_bcs            234.5
ff_high_cold_wcs           229.3
tt_wcs                     218.8
tt_bcs                     238.4
sf_low_hot                 230.0
fs_low_hot                 221.8
================  ==============

3.7 Comparator
~~~~~~~~~~~~~~

The comparator's offset without mismatch, its decision time at 1 mV beyond
the threshold, its supply power and the kickback at its input are given in
the following table. The plan's comparator budget is a decision within
200 ns and 0.3 uW, and every crossing is within it. The search found
opposite decisions at -60 mV and +60 mV at every corner.

================  ===========  =============  ==========  =============
Corner            Offset (mV)  Decision (ns)  Power (uW)  Kickback (mV)
================  ===========  =============  ==========  =============
ff_low_hot             +0.157           0.91       0.128           54.3
ff_high_hot            +0.171           0.64       0.215           76.2
ss_low_hot_bcs         +0.012           1.54       0.068           38.6
ss_low_cold_bcs        +0.006           1.90       0.053           33.3
ff_high_cold_wcs       +0.022           0.54       0.125           73.8
tt_wcs                 +0.128           0.89       0.091           54.2
tt_bcs                 +0.128           0.89       0.091           54.2
sf_low_hot             +0.124           1.17       0.081           43.7
fs_low_hot             +0.156           1.13       0.093           48.2
================  ===========  =============  ==========  =============

3.8 Clock generator
~~~~~~~~~~~~~~~~~~~

The shorter non-overlap gap, the earlier of the two early top-plate edges,
the slowest 10 to 90 % enable edge, the comparator clock delay and the supply
current and power are given in the following table. The plan's budget is a
gap of 5 to 25 ns, an early edge 2 to 10 ns ahead and edges under 2 ns, and
every crossing is within it.

================  ========  ===============  =================  ============  ========  ==========
Corner            Gap (ns)  Early edge (ns)  Slowest edge (ns)  COMPCLK (ns)  IDD (uA)  Power (uW)
================  ========  ===============  =================  ============  ========  ==========
ff_low_hot            11.1             4.39              0.117          16.6     1.308        1.41
ff_high_hot           10.4             4.31              0.090          16.1     1.969        2.60
ss_low_hot_bcs        12.2             4.78              0.173          17.0     0.694        0.75
ss_low_cold_bcs       12.7             5.05              0.164          23.1     0.655        0.71
ff_high_cold_wcs      14.8             6.03              0.079          43.1     1.621        2.14
tt_wcs                15.6             6.30              0.116          37.3     1.059        1.27
tt_bcs                11.0             4.39              0.116          18.8     0.895        1.07
sf_low_hot            14.8             5.07              0.133          26.3     0.964        1.04
fs_low_hot            12.9             5.88              0.156          22.5     0.887        0.96
================  ========  ===============  =================  ============  ========  ==========

The plan budgets 2 uW for the clock generator and its drivers at typical.
The crossings at 1.08 V and 1.2 V draw 0.71 to 1.41 uW, and those at 1.32 V
draw 2.14 uW (ff_high_cold_wcs) and 2.60 uW (ff_high_hot), where no power
limit applies. The
reference enables overlapped by at most 4.1 mV, EN_RST moved by less than
10 uV while its qualifier changed, and both decision latches held and were
written at the full supply at every corner.

4 Stops and notes
-----------------

No block missed a row at a crossing. One bench stopped, and two notes were
printed, as follows.

4.1 ota_loop in run 1
   Every ota_loop run of run 1 stopped at all nine corners. The testbench
   that signoff copied at 06:27 read a branch current that ngspice cannot
   name, and the run.log of ff_low_hot shows::

      Error: no such function as i,
          or i(xt.vcmp) is not available.

   A later version of the testbench reads that current as
   ``v.xt.vcmp#branch``, and run 2 used it at every corner. The stability
   rows of run 1 therefore read "not measured" in build/crossings/table.md,
   and the ota_loop figures of section 3.3 come from run 2.

4.2 Operating point of sw_ron
   signoff noted that the operating point of sw_ron converged only through
   ngspice's transient fallback. This was not looked into further.

4.3 Benches without a row
   signoff run noted that comp_offset and clkgen_timing were not run because
   no row uses them. They ran through signoff sim in the same make target,
   which exited with no error.
