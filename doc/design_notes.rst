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
cmim that cancels part of the node capacitance. The limiter now gives 19.1 dB
at 3.285 GHz and a bandwidth of 2.9 GHz, short of the 30 dB and 6 GHz of the
architecture's input-path budget. At 40 mV it still reaches 0.27 V of
single-ended swing with 33 ps edges. The gap is open.

1.2 Tail headroom
-----------------

The 0.35 V load drops of stages 1 and 2 leave the tails of stages 2 and 3 with
5 mV to 77 mV of saturation margin against the 100 mV rule
(``design/headroom_front.sp``). Wider tails restored the margin but cut the
gain to 11 dB to 13 dB, so the higher-gain sizing was kept and the margin is
open.

2. Bias and oscillator start-up
===============================

The first bias block used 2 um long mirrors and a 10 um by 10 um cmim on the
PMOS gate line, about 5 pF in all. Fed by 100 uA it charged too slowly for the
1 ns supply ramp, and ``vco_startup`` saw no oscillation within 25 ns. The
mirrors were shortened to 0.5 um and the cmim removed, after which
``vco_startup`` settles in 14.4 ns at tt_1v20_27C, still above 10 ns.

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

The first core coupled a 0.28 V peak-to-peak clock per side onto a 0.66 V
common mode. The clock pair at VSS then never turns off, the latches barely
regenerate (X swung from -0.03 V to +0.22 V differential), and the XORs gave
about 30 mV of output. In the macro the pump delivered only plus or minus
65 uA over the whole phase range instead of plus or minus 0.6 mA, so the loop
could not pull in a 20 MHz offset (``make closed-loop`` at tt_1v20_27C ended
49 MHz off, cycle slipping). The core is being reworked.

5.2 Latch hold
--------------

The cross-coupled pair of the latch had a loop gain below 1 at 6 um, and the
latch lost its state in the hold phase. It was widened to 12 um to 14 um.

6. Benches
==========

6.1 Frequency measured with the real clock load
-----------------------------------------------

A frequency bench of the oscillator and ckbuf with a lumped clock load read
about 10 MHz higher than the macro on the tester at the same code and fine
voltage. The coarse search and the tuning bench now measure on the macro's
pins, with TEST high and VTUNE forcing the fine-control net, which is also how
the tester reads the frequency.
