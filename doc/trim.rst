.. ============================================================================
.. trim.rst    DAYLINK production trim on the tester
.. ============================================================================

=======================
DAYLINK production trim
=======================

1. Description
==============

Every die is trimmed once on the tester at 27 C and 1.20 V. With the trims
taken there at typical (coarse 7, trim 3) and the fine-control net preset to
VDD/2 through TEST, ``prbs`` recovered every bit at typical at 1.14 V on the
extracted core. At 1.26 V, VDD/2 lies below the lock point, and the preset led
to lock or failed depending on the carrier's phase at release. No other
process corner, code or preset was run across the supply. The sign-off benches
run these steps at the corner's own supply, so the codes in their results are
those of that supply. Two codes are set: the coarse band of the oscillator,
COARSE[3:0], and the ERR discharger trim of the charge pump, TRIM[2:0]. Both
are static pins of the macro, so the codes are held outside it (fuses or a
register of the host chip). The coarse band puts 3.285 GHz inside the fine
tuning range at every temperature. The discharger trim nulls the pump's net
current at zero phase error, so that the loop locks at the eye centre as the
sampler itself sees it.

The procedure runs as the project's Python benches do (``daylink/tuning.py``,
``daylink/oscillator.py``, ``daylink/pump_null.py`` and ``daylink/bench.py``).
Each step sets pins and reads pin quantities only.

2. Tester connections
=====================

The table gives the pins and the levels that the tester applies during the
trim.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level during the trim
   * - VDD, VSS
     - 1.20 V, 27 C
   * - IREF
     - 100 uA sunk by the macro
   * - LC_P, LC_N
     - outside coil with its centre tap at VDD, frequency probe of high
       impedance across the pins
   * - IN_P, IN_N
     - 50 ohm per side, common mode 0.6 V; steady 3.285 GHz carrier of 40 mV
       differential peak in steps 2 to 4, quiet in step 1
   * - TCLK_P, TCLK_N
     - 50 ohm per side, common mode VDD/2; 3.285 GHz tone of 0.30 V peak per
       side (open circuit), with a programmable delay, in steps 2 to 4
   * - TEST
     - high in every step
   * - VTUNE
     - forced to VDD/2, current measured
   * - LO_SEL
     - low in step 1, high in steps 2 to 4
   * - COARSE[3:0]
     - stepped in step 1, then held
   * - TRIM[2:0]
     - 4 in steps 1 and 2, stepped in step 4
   * - OUT_P, OUT_N
     - polarity read by a comparator of at most 100 fF per side

The carrier and the test clock must come from one synthesizer, because the
delay between them is the phase that the trim measures. Both tones start at a
zero crossing, so that no coupling capacitor of the macro sees a step.

3. Steps
========

3.1 Coarse band
---------------

With TEST high, VTUNE forced to VDD/2 and LO_SEL low, the oscillator runs on
its own coil. The tester reads the tank frequency at LC_P and LC_N after
2 ns of settling, over 2 ns. The frequency falls as the code rises (code 0 is
the highest band), so a bisection over the sixteen codes finds the last code
at or above 3.285 GHz in at most five readings, and the code nearest
3.285 GHz of it and its upper neighbour is kept.

3.2 Decision flip
-----------------

LO_SEL goes high, which turns the oscillator's tail off and clocks the
detector from TCLK. The carrier is applied to IN and the tone to TCLK. The
tester sets the TCLK delay to ten points across one LO period (304.4 ps) and
reads OUT at each: steady high, steady low, or toggling. The flip window is
the stretch of delay, between a steady-high point and the next steady-low
point, where OUT toggles because the two samplers disagree. Both ends of the
window are closed in to 0.5 ps, seven delays an end at a time, and the flip
is the window's midpoint.

3.3 Zero phase error
--------------------

Zero phase error is a quarter LO period (76.1 ps) of TCLK delay after the
flip. The tester holds that delay for step 4.

3.4 Discharger trim
-------------------

At zero phase error, with VTUNE forced to VDD/2, the tester reads the mean
current into VTUNE over three LO periods, after 3 ns of settling for each
code. The current rises with the code. A bisection from code 4 finds the two
codes that straddle zero, in three or four readings, and the one whose
current is nearer zero is kept.

4. Limits
=========

Each step checks the limits below, and a die that fails one is rejected.

.. list-table::
   :header-rows: 1

   * - Step
     - Limit
     - Cause of a failure
   * - 3.1
     - tank amplitude at least 50 mV differential at every code read
     - oscillator dead
   * - 3.1
     - frequency falls as the code rises between the codes read
     - coarse bank faulty
   * - 3.1
     - 3.285 GHz between the frequencies of codes 0 and 15
     - band outside the coarse range
   * - 3.2
     - a change from steady high through toggling to steady low within one
       LO period of delay
     - sampler or clock path faulty
   * - 3.4
     - kept code from 1 to 6
     - null outside the spread that the design covers
   * - 3.4
     - current at the kept code within plus and minus 24 uA
     - null not trimmed

The last limit is 3 % of the REF sink's nominal current of 0.8 mA, which
flows throughout a steady carrier because REF stays asserted. The design
keeps the untrimmed null of every corner and mismatch seed within codes 1
to 6, so a die that needs code 0 or 7 lies outside what the design covers.
