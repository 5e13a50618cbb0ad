.. ============================================================================
.. design_notes.rst    DAYLINK design failures, causes and fixes
.. ============================================================================

=====================
DAYLINK design notes
=====================

Each note records a failure met during design, its cause and its fix, with the
run that showed it. Figures are from the schematic at the corner named.

1. Limiter
==========

1.1 Gain of a resistively loaded stage
--------------------------------------

A plain resistively loaded CML stage gave 7.7 dB for three stages at
3.285 GHz (``design/limiter_ac.sp``, tt_1v20_27C). The small-signal gain of one
stage is about (gm/Id) times half the load drop, which is 1.5 to 2 at the 0.18 V
to 0.35 V drops that a 1.14 V supply allows. Cross-coupled pairs with split
tails were added, with an rsil between their sources that keeps their negative
conductance below the load conductance, so that a stage never latches, and a
cmim that cancels part of the node capacitance. That gave 19.1 dB at 3.285 GHz
and a bandwidth of 2.9 GHz at tt_1v20_27C, short of the 30 dB and 6 GHz of the
architecture's input-path budget.

1.2 Swing at the slow corner
----------------------------

In the first limiter, stage 3 had a load of 196 ohm at about 1.2 mA, a gm R
near 1, and gave only 0.9 dB at ss_1v14_m40C. With 40 mV in, D reached 0.165 V
single-ended there (``make limiter``). The stage 3 load was raised to about
310 ohm, the tail units were lengthened from 0.3 um to 0.5 um because the short
mirrors lost 17 % to 22 % of their current at 0.2 V across them, and the
stages were AC coupled (300 fF, 2.5 kohm) with their gates biased 0.12 V below
VDD. D now reaches 0.32 V at ss_1v14_m40C and 0.43 V at tt_1v20_27C, which is
30 mV over the intended ceiling because rsil and IREF give about 1.45 times
more I R at ff than at ss.

1.3 Headroom
------------

Before the AC coupling, stage 2's gate sat at stage 1's output level and its
tail had 20 mV to 38 mV of margin. After it, the main tails had at least
100 mV at the three corners but only 7 mV to 26 mV at ss at 105 C, and the
current-source tails of the cross pairs were 30 mV to 120 mV in triode at most
corners. Their gates are the stage outputs, which sit about 0.4 V below VDD,
so the cross pair's sources fall to 0.1 V to 0.2 V and no sink fits below
them. The cross pairs now sit on rsil source resistors (640 ohm, 1 kohm in
stage 3), which also bound each device's gm, and VCM was raised by about
10 mV. ``design/headroom_front.sp`` then gives at least 105 mV on every main
tail at the three corners and at ff at -40 C. At ss at 105 C the tails of
stages 2 and 3 keep only 23 mV and 41 mV, because VCM would have to rise by
another 80 mV, which puts the pairs in triode at ff and costs 4 dB of gain
there. The stage still limits there (18.0 dB at 3.285 GHz), and the case is
listed with the crossed corners. The output swing at D fell by about 10 %,
and the stage 3 load was raised from 43 to 48 squares to restore it.

1.4 Coupling parasitics
-----------------------

The interstage coupling costs about 4 dB. Stage 2's Miller capacitance and the
bias resistors' capacitance to the substrate load stage 1 through the 300 fF
coupling capacitor (about 47 fF of 71 fF at its output). With the resistor
cross pairs of section 1.3 the gain at 3.285 GHz is 17.8 dB to 22.8 dB at
the three corners and at ss 105 C and ff -40 C, and the bandwidth 1.7 GHz to
2.6 GHz, short of 30 dB and 6 GHz.

2. Bias and oscillator start-up
===============================

The first bias block used 2 um long mirrors and a 10 um by 10 um cmim on the
PMOS gate line, about 5 pF in all. Fed by 100 uA it charged too slowly for the
1 ns supply ramp, and ``vco_startup`` saw no oscillation within 25 ns. The
mirrors were shortened to 0.5 um and the cmim removed, after which the tank
settled in 14.4 ns at tt_1v20_27C, still above 10 ns.

The remaining time was the growth of the oscillation. The 96 um cross-coupled
pair grew the envelope with a time constant of 1.2 ns against a coil decay of
about 0.9 ns. The pair was widened to 480 um, which raises its gm/Id to about
15 and halves the growth time, and the fixed tank capacitor was cut to hold
the band. The tail mirror was also made minimum length, so that its gate line
needs about 0.1 pC instead of 0.26 pC. ``vco_startup`` now gives 7.2 ns,
8.0 ns and 6.8 ns at tt_1v20_27C, ss_1v14_m40C and ff_1v26_105C. At the slow
corner about 1.5 ns goes on the final approach, set by the tank Q of about 13
at -40 C, which more gm does not shorten.

3. Oscillator
=============

3.1 Lower half of the fine range
--------------------------------

Inversion-mode NMOS varactors alone gave only 60 MHz below the frequency at
VDD/2, because their capacitance step lies near a fine voltage of 0.78 V.
PMOS accumulation varactors, whose step lies near 0.35 V, were added in
parallel.

3.2 Tank amplitude
------------------

With a 1.1 nH coil the tank reached only 0.33 V differential at code 15, an
effective Q of about 5 once the switch and varactor losses were counted. The
coil was raised to 1.5 nH and the capacitance scaled down.

3.3 Tuning after the pair change
--------------------------------

The larger swing of the wider pair lowered K_VCO at ff_1v26_105C to 562 MHz/V
and the upper fine half-range at ss_1v14_m40C to 149.5 MHz. The varactors were
widened by about 9 % and the fixed capacitor shrunk again. ``make vco-tune``
records the figures, and the varactors put 2.5 pF to 2.9 pF on the
fine-control net, more than the 2 pF that the loop plan assumed.

The largest coarse step inside 3.285 GHz plus or minus 200 MHz is 43 MHz at
ss_1v14_m40C in ``make vco-tune``, with a lumped clock load, but 51.9 MHz in
the ``tuning`` bench on the macro's pins and 52.6 MHz at ss at 105 C, both
over the 50 MHz of the architecture's frequency plan. This is open with the
corners.

4. Charge pump
==============

A REF switch pair sinking from the fine-control net directly cannot hold at
the fast corner near 0.3 V. Its common source follows the net down while the
off gate stays at VDD - 0.3 V, so the off side conducts. Source followers on
the switch drive took a whole threshold of the sink's headroom and left REF at
60 % of its target. The REF current is now steered into a PMOS diode and
reaches the net through a PMOS and an NMOS mirror, so the switch pair's common
source no longer depends on the net. ``design/pump_dc.sp`` then gives 647 uA of
REF current at VDD/2 at tt_1v20_27C, with 21 % spread over the fine range,
which the trim does not see but the loop gain does.

5. Phase detector core
======================

5.1 Clock levels of the tail-less latches
-----------------------------------------

The first core used latches whose clock pair sat at VSS with no tail, fed by a
clock of 0.28 V peak to peak per side on a 0.66 V common mode. The clock pair
then never turned off, the latches barely regenerated, and the XORs gave about
30 mV of output. In the macro the pump delivered only plus or minus 65 uA over
the whole phase range instead of plus or minus 0.6 mA, so the loop could not
pull in a 20 MHz offset (``make closed-loop`` at tt_1v20_27C ended 49 MHz off,
cycle slipping). Raising the clock swing with a CMOS inverter chain gave rail
to rail edges but a duty cycle of 12 % to 80 %, because the self-biased first
inverter has a gain of only about 2 at 3.285 GHz and the chains drift apart.

The gates now have a real tail from the core's IB line, and the clock is CML
from a second ckbuf stage whose loads hang from a common resistor, so the
clock common mode sits 0.2 V below VDD and the clock pair and tail stay out of
triode at tt_1v20_27C. This is a three-transistor stack, which the review of
the architecture ruled out at the slow corner. The stack's margin at
ss_1v14_m40C is not yet shown and stands in the pending list.

5.2 Swing of the gates
----------------------

With 250 ohm loads and about 1 mA, the latch outputs reached only plus or
minus 0.2 V, the XOR's lower pair never steered fully, and ERR stayed within
30 mV of zero. The loads were raised to 350 ohm (latch and MUX) and 500 ohm at
0.8 mA (XOR), which gives about 0.4 V.

5.3 Lower pair of the XOR
-------------------------

A Gilbert quad and its lower pair driven at the same CML levels put the lower
pair in triode, because the lv NMOS needs about 0.7 V of gate voltage at
50 uA/um. B is now shifted down by about 0.25 V through rsil with a cmim
bypass, and the lower pair is wider than the quad.

5.4 Latch timing and ERR width
------------------------------

``make latch`` gives a clock-to-output delay of 31 ps, 22 ps and 34 ps and a
latch delay difference (Delta) of 2.2 ps, -6.1 ps and 3.5 ps at tt_1v20_27C,
ss_1v14_m40C and ff_1v26_105C. The spread of 9.6 ps exceeds the 7 ps of the
architecture's timing budget, and the node time constant is 16 ps to 18 ps
against 12 ps. In the macro, however, ERR is about 54 ps wider than a quarter
LO period at the flip-referenced zero (``pump_null`` at tt_1v20_27C), far more
than Delta. X reaches the ERR XOR through the level shift of its lower pair and
Y through the quad, and the two paths differ. With the dischargers sized for
Delta alone, the pump null sat beyond code 0. The discharger size was re-centred
on the in-system ERR width, so that code 4 nulls at tt_1v20_27C. The path
difference itself is open, because it makes the null depend on corner through
the level shift.

5.5 Tails in triode
-------------------

``design/headroom_core.sp`` shows every gate tail of the core 50 mV to 70 mV in
triode at tt_1v20_27C and the ckbuf select tail 30 mV in triode, while the
shift sinks keep 380 mV or more. The tails are three levels down under CML
inputs that sit 0.1 V to 0.2 V below VDD. The gates still switch and the loop
locks, but the tail currents follow the input levels. This is open and is the
core's main task when the corners are closed.

5.6 Latch hold
--------------

The cross-coupled pair of the first latch had a loop gain below 1 at 6 um and
lost its state in the hold phase. The hold pair is now as wide as the sense
pair.

6. Benches
==========

6.1 Frequency measured with the real clock load
-----------------------------------------------

A frequency bench of the oscillator and ckbuf with a lumped clock load read
about 10 MHz higher than the macro on the tester at the same code and fine
voltage. The coarse search and the tuning bench now measure on the macro's
pins, with TEST high and VTUNE forcing the fine-control net, which is also how
the tester reads the frequency.

6.2 Step at the start of the tester tones
-----------------------------------------

The first tester bench started the delayed test clock with a sine phase, so
every run began with a step on TCLK that the AC-coupled inputs took several
nanoseconds to forget. The test clock now starts at a zero crossing after its
delay, and the carrier at t = 0, so neither source steps.

6.3 Run time
------------

One ``prbs`` run at ss_1v14_m40C, coarse search, pump-null trim and the 60 ns
macro run together, took 6 min 52 s of CPU on one thread (R10 of the design
review). The 60 ns run alone takes about 3 minutes. One whole
``signoff run signoff/daylink.toml`` on commit dc2a0bc took 21 min 36 s on
8 cores and 141 min of CPU, most of it the 30 pump_null samples. The whole of
``.ci/run`` on a clean clone took 16 min 20 s and gave the same table.

7. Corners
==========

7.1 Data at the slow corner
---------------------------

At ss_1v14_m40C the ``prbs`` run ends with only 15 error-free bits and
``lock_ns`` near the end of the record, although tt_1v20_27C and ff_1v26_105C
recover all 90 bits. The slow corner has the weakest limiter output, the
weakest gates and tails in triode (section 5.5), and its trimmed pump null sits
at a different phase from the typical one. This is open with the corners.

7.2 Spread of the untrimmed null
--------------------------------

With the dischargers at 19 units, ``pump_null`` gives an untrimmed net current
of -7.8 % at tt_1v20_27C. The earlier size of 23 units gave +7.1 %, +34.6 % and
+13.4 % at tt, ss and ff, a spread of about 28 % that the trim span of about
plus or minus 15 % only just covers. The spread comes mostly from the ERR
width in the macro, which differs by corner through the XOR's level shift.
This is open with the corners.

7.3 Closed loop at the nominal trim code
----------------------------------------

``make closed-loop`` runs with trim code 4 at every corner. It locks 20 MHz off
at tt_1v20_27C with 18 ps of phase error at the core pins, is still 5.5 MHz
off after 40 ns at ss_1v14_m40C, and stays 70 MHz off at ff_1v26_105C, where
the pump needs code 7 to null. The ``prbs`` bench trims first and recovers all
bits at ff_1v26_105C. The pull-in at the nominal code is open with the
corners.
