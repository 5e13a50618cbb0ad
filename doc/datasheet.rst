.. ============================================================================
.. datasheet.rst    DAYLINK BPSK demodulator macro datasheet
.. ============================================================================

=====================================
DAYLINK BPSK demodulator, IHP SG13G2
=====================================

1. Description
==============

DAYLINK is a hard macro that recovers 1.6 Gb/s data from a BPSK carrier at
3.285 GHz without an ADC. A three-stage CML limiter squares the input, and
an LC oscillator at the carrier frequency clocks a half-rate linear phase
detector that samples the limited input on both clock edges. The detector's
ERR and REF pulses drive a charge pump into an on-chip series-RC loop
filter, which fine-tunes the oscillator. In lock the clock edges sit midway
between input transitions, and the sampler output, with the bits of one
edge inverted, is the recovered data at OUT. A 4-bit coarse band and a
3-bit trim of the ERR discharger current are pins, set once on the tester
by the production trim of section 6. The coil is outside the macro.

The loop does not acquire lock from power-up, nor from below the carrier.
Before data recovery the fine-control net is preset through TEST with VTUNE
at VDD/2, and TEST goes low once the oscillator runs. In the project's runs
on the extracted core this preset led to lock at tt_1v20_27C and
ss_1v14_m40C, and at typical at 1.14 V with the trims taken at 1.20 V. At
typical at 1.26 V, VDD/2 lies below the lock point, and the preset led to
lock or failed depending on the carrier's phase at release. It failed at
ff_1v26_105C, which stands on the pending list.

2. Block diagram
================

The signal flow is shown below.

::

    IN_P/N --> limiter --> D ---------------------------+
                                                        v
    LC_P/N <--> vco --> ckbuf (VCO or TCLK) --> CK --> pd_core: 4 latches, MUX, 2 XOR, charge pump
                 ^  COARSE[3:0]                         |  TRIM[2:0]      |
                 |                                      |                 v
                 +---- fine varactors <---- VC ---------+---- loop_filter (R, C1, C2)
                                             |          |
                                    TEST: testgate to VTUNE   +--> outbuf --> OUT_P/N

3. Pins
=======

The macro has the following pins. CMOS inputs are static and swing from VSS
to VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V
   * - IN_P, IN_N
     - analog in
     - IF input, 100 ohm differential termination, AC coupled
   * - OUT_P, OUT_N
     - CML out
     - recovered data
   * - LC_P, LC_N
     - analog
     - tank nodes, to the outside coil whose centre tap is at VDD
   * - IREF
     - current in
     - 100 uA reference current sunk by the macro
   * - COARSE[3:0]
     - CMOS in
     - coarse band, a set bit switches its capacitor in, code 0 is the
       highest band
   * - TRIM[2:0]
     - CMOS in
     - ERR discharger trim, code 4 nominal
   * - TEST
     - CMOS in
     - connects VTUNE to the fine-control net, and presets the net before
       data recovery
   * - VTUNE
     - analog
     - test force and measure of the fine-control net
   * - LO_SEL
     - CMOS in
     - clocks the detector from TCLK and turns the oscillator tail off
   * - TCLK_P, TCLK_N
     - analog in
     - test clock, 50 ohm per side, for the production trim

4. Operating conditions
=======================

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.14
     - 1.20
     - 1.26
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Reference current into IREF
     -
     - 100
     -
     - uA
   * - Carrier frequency
     -
     - 3.285
     -
     - GHz
   * - Data rate
     -
     - 1.6
     -
     - Gb/s
   * - Input level, differential peak
     - 40
     -
     -
     - mV
   * - OUT load per side
     -
     -
     - 100
     - fF

5. Electrical characteristics
=============================

The figures below are from ``signoff run signoff/daylink.toml`` in the
clean-clone CI of commit e4cf7d0, at the corners tt_1v20_27C, ss_1v14_m40C
and ff_1v26_105C. pd_core is its extracted layout in every row except the
two pump compliance rows, which keep the pump's schematic, and the
oscillator start-up, which does not hold pd_core. The other blocks are
schematics with estimated wire loads. No figure comes from a model yet.
The pump figures are at ten mismatch seeds a corner. Rows marked missed
stand on the project's pending list.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Figure
     - Limit
     - Status
   * - Error-free PRBS7 run at 40 mV differential peak
     - tt_1v20_27C, ss_1v14_m40C, net preset to VDD/2 through TEST and
       released at 3 ns
     - 90 bits
     - at least 64 bits
     - met
   * - Error-free PRBS7 run at 40 mV differential peak
     - ff_1v26_105C, net preset to VDD/2 through TEST and released at 3 ns
     - 7 bits
     - at least 64 bits
     - missed
   * - Error-free PRBS7 run at 15 mV differential peak
     - tt_1v20_27C
     - 16 bits
     - at least 64 bits (stretch)
     - missed
   * - Supply power while demodulating
     - 1.20 V, 27 C, typical
     - 30.63 mW
     - at most 36 mW
     - met
   * - Supply power while demodulating
     - ss_1v14_m40C, ff_1v26_105C
     - 23.27 mW, 38.85 mW
     - none
     - printed
   * - Net pump current at zero phase error after trim
     - every corner and seed
     - -1.73 % to +2.01 % of REF
     - within plus and minus 3 %
     - met
   * - Net pump current at zero phase error, code 4
     - every corner and seed
     - -9.0 % to +11.8 % of REF
     - none
     - printed
   * - Trim code
     - every corner and seed
     - 1 to 6
     - 1 to 6
     - met
   * - Margin of 3.285 GHz inside the fine range at -40 C and 105 C
     - coarse code set at 27 C
     - 139.2 MHz to 157.7 MHz
     - at least 60 MHz
     - met
   * - Oscillator start-up to within 10 % of the final amplitude
     - supply ramp
     - 6.8 ns to 8.4 ns
     - at most 10 ns
     - met
   * - Loop phase margin, worst of -40 C, 27 C and 105 C
     - gains and net impedance from transistor runs
     - 58.5 deg to 61.9 deg
     - at least 50 deg
     - met
   * - Loop crossover at the worst margin
     - gains and net impedance from transistor runs
     - 12.6 MHz to 54.2 MHz
     - none
     - printed
   * - Detector slope at zero phase error
     - 27 C trim code
     - 0.47 %/ps to 0.73 %/ps of REF
     - at least 1 %/ps
     - missed
   * - Net pump current at +pi/4
     - 27 C trim code
     - +4.7 % to +12.4 % of REF
     - at least +40 %
     - missed
   * - Net pump current at -pi/4
     - 27 C trim code
     - -25.4 % to -36.7 % of REF
     - at most -40 %
     - missed
   * - REF sink current at 0.30 V on the net
     - share of its value at VDD/2
     - 102.8 % to 103.5 %
     - at least 80 %
     - met
   * - ERR source current at VDD - 0.30 V on the net
     - share of its value at VDD/2
     - 91.1 % to 93.7 %
     - at least 80 %
     - met
   * - OUT swing per side into 100 fF
     - tt_1v20_27C, ss_1v14_m40C
     - 374 mV, 223 mV
     - at least 250 mV
     - missed at ss
   * - Model against transistors at plus and minus pi/4
     - average pump current
     - not built
     - at most 10 %
     - missed

6. Production trim
==================

Every die is trimmed once on the tester at 27 C and 1.20 V, as the DAYLINK
production trim describes step by step. With TEST high and VTUNE forced to
VDD/2, the oscillator frequency is read at LC_P and LC_N, and the coarse
code nearest 3.285 GHz is kept. With LO_SEL high, a steady carrier on IN and
the same tone on TCLK, the TCLK delay at which OUT changes polarity is
found, zero phase error is set a quarter LO period later, and the TRIM code
whose VTUNE current is nearest zero is kept. The table gives the codes
that the trim picked in the sign-off run of section 5, which runs these
steps at 27 C with each corner's own supply rather than at 1.20 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - COARSE code
     - TRIM code
   * - tt_1v20_27C
     - 7
     - 3
   * - ss_1v14_m40C
     - 8
     - 3
   * - ff_1v26_105C
     - 5
     - 2

The trim codes of the mismatch seeds span 3 to 4 at tt_1v20_27C, 2 to 6 at
ss_1v14_m40C and 1 to 3 at ff_1v26_105C, where the production trim runs at
the corner's own temperature.

7. Area
=======

The drawn core (pd_core) measures 325.5 um by 94.4 um, 30 719 um2. The
other blocks are not drawn. ``make area`` (``design/area_estimate.py``, run
on commit e4cf7d0) estimates each of them from its devices, with capacitor
plates at a fill of 0.8 and transistors and resistors at the density of the
drawn core, where they cover 0.203 of the area that is not capacitor. The
table gives the estimate.

.. list-table::
   :header-rows: 1

   * - Block
     - Device area (um2)
     - Area (um2)
   * - bias
     - 255
     - 1 257
   * - limiter
     - 10 445
     - 35 281
   * - ckbuf
     - 9 576
     - 41 062
   * - pd_core (drawn)
     - 7 852
     - 30 719
   * - outbuf
     - 823
     - 4 056
   * - vco (without the coil)
     - 4 863
     - 16 573
   * - loop_filter
     - 38 972
     - 49 550
   * - testgate
     - 935
     - 4 612
   * - Macro
     - 73 721
     - 183 110

The macro is estimated at about 0.18 mm2 without the coil, a quarter of it
the loop filter's 56 pF.

8. Curves
=========

The detector characteristic below is the sliding run of ``pd_curve`` on
the extracted core at the three corners, with the trim code set at 27 C.
Its positive half stops well short of the +40 % that the specification asks
at +pi/4, because ERR stays asserted for most of each period at zero phase
error (DAYLINK design notes, section 9.14).

.. image:: figures/detector_characteristic.png

The coarse bands at 27 C with the fine control at VDD/2 come from the
``tuning`` bench of the same run.

.. image:: figures/coarse_bands.png

The drawn core is shown below, as ``make layout-png`` renders it.

.. image:: figures/pd_core_layout.png

Both plots are made by ``make figures`` (``doc/figures.py``) from the run
folders of ``signoff run signoff/daylink.toml`` in the clean-clone CI of
commit e4cf7d0.

``make acquisition`` ran lock acquisition on transistors, with the extracted
core preset so that the oscillator starts 85 MHz above and 85 MHz below the
carrier, and it fails. In its recorded run, made before the pump change of
design notes section 10.3, the error-free run that closes the record began
from 85 MHz above at 41.1 ns at tt_1v20_27C, 54.9 ns at ss_1v14_m40C and
26.6 ns at ff_1v26_105C, and from 85 MHz below at 54.9 ns to 55.8 ns at
every corner, against 19 ns. The input-level sweep comes from the
real-number model, which is not built yet.
