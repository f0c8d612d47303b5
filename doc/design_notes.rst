.. ============================================================================
.. design_notes.rst    design failures, their causes and fixes
.. ============================================================================

Design notes
============

Each entry records a design failure met while building the converter, what
caused it and how it was fixed.

1 Switches
----------

1.1 Transmission gates at cold mid-supply
   A first transmission gate of 2 um and 4 um measured 48 kOhm at VCM at the
   cold corner (ss, 1.08 V, -40 C), where both devices see only about 0.54 V
   of gate drive. With a whole array of 1.2 pF that is 58 ns, twice the
   30 ns rule. The resistance falls faster than the width grows, so the
   summing-node and feedback gates were widened to 5 um and 10 um (13 kOhm,
   17 ns measured by sw_ron) and the tracking gates to 4 um and 8 um (13 ns).

2 Benches
---------

2.1 Parameters inside the control block
   A deck parameter such as vdd cannot be used inside ngspice's .control
   block, and a vector made there is lost when an analysis opens a new plot.
   The benches pass parameters with .csparam or read them from an operating
   point, and loops keep their vectors in a plot of their own.
