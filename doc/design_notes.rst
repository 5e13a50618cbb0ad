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

4.1 REF straight onto the net
-----------------------------

A REF switch pair sinking from the fine-control net directly cannot hold at
the fast corner near 0.3 V. Its common source follows the net down while the
off gate stays at VDD - 0.3 V, so the off side conducts. Source followers on
the switch drive took a whole threshold of the sink's headroom and left REF at
60 % of its target. The first fix steered REF into a PMOS diode and reached the
net through a PMOS and an NMOS mirror. REF then passed two mirrors and ERR
one, so their pulse areas did not track, and the null moved by 46 % of REF per
volt of the fine-control net.

4.2 One mirror for REF and ERR
------------------------------

The ERR dischargers and the idle side of the REF pair now sink from the same
PMOS mirror input, and a static sink of I_R on the net takes the current back,
so the net current is still I_R (2 ERR - REF) and both pulse trains pass the
same mirror. The static sink copies a quarter-scale replica of the mirror
whose output an amplifier holds at the net's voltage, so the sink follows the
mirror output as the net moves. The null in ``make pump-dc`` moves by 4.0 %/V
to 4.6 %/V over 0.30 V to VDD - 0.30 V, and by 0.4 % (ss) and 0.8 % (ff) of
REF between -40 C and 105 C. The pump draws 2.47 mA at tt_1v20_27C, about
0.5 mA over its budget, because the steered sinks, the static sink and the
replica all draw current at every instant.

4.3 Replica amplifier
---------------------

The first amplifier, an NMOS pair beside a pair behind PMOS followers on one
PMOS diode load, left that load about 0.7 V below VDD, under the shifted
pair's sources. The replica node was not held (0.93 V with the net at 0.6 V)
and the null drifted by 42 %/V. Complementary pairs now reach the sink gate
G through mirrors. A Miller capacitor alone left a feed-forward zero near
95 MHz and 40 degrees of margin at tt, so an rsil of 1.5 kohm is in series
with it. ``design/pump_amp.sp`` breaks the loop at the amplifier inputs,
because a break at the sink gates put the Miller capacitor across the break
and showed a false phase rise. It gives 33 dB to 54 dB of loop gain, 87 to
102 degrees of phase margin and at least 12.4 dB of gain margin at the three
corners and both crossed temperature ends, with the net at 0.30 V, VDD/2 and
VDD - 0.30 V, since the static sink takes G through a low-pass (section
10.3).

4.4 Idle sides of the switch pairs
----------------------------------

With the idle side of the ERR pair at VDD, its common source jumped by 0.2 V
on every edge and the null of a 50 % ERR sat 6 % of REF low. The idle sides of
both pairs now dump into diodes like the mirror input, so both drains of each
pair sit at one voltage.

4.5 Mirror settling
-------------------

A 180 um by 0.8 um mirror took about 3 ns to settle its gate line, longer than
a tester window. Fixed-phase readings drifted by 5 % of REF across the window
and one trim step read 1.8 % instead of 3.7 %. The mirror is now 108 um by
0.4 um, the replica making up for its lower output resistance. A 48 um by 1 um
static sink had only 42 mV of margin at 0.30 V and was widened to 96 um.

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

5.7 Two-level core
------------------

A core with at most two devices between load and VSS was built and run: the
clock pairs at VSS as switched sources on an AC-coupled clock biased from a
replica inside pd_core, each XOR two half-width Gilbert cells with the roles
of its inputs swapped and both inputs shifted down by the same rsil network,
and 500 ohm of rsil in D to match the data path to the clock path. It kept
REF asserted for a steady carrier at every corner and gave a latch Delta of
-0.6 ps, -3.0 ps and -2.7 ps at tt, ss and ff, but its clock-to-output and
data-to-output delays were 48 ps at tt. When the sense clock device is off,
the sense pair's common source rises toward VDD less a threshold and must be
pulled down again as the coupled clock rises. In the macro the 25 % duty
pulses of X and Y, about 76 ps long, never reached full swing, so ERR stayed
between 0.15 V and 0.3 V differential and never crossed zero. The detector
characteristic then peaked at only +8.5 % of REF, the production trim ran to
code 0 at tt_1v20_27C, and ``prbs`` recovered 8 bits at tt_1v20_27C and 7 at
ss_1v14_m40C, against 90 and 10 with the three-level core on the same pump.
Its switched sources also ran 29 mV to 175 mV short of the 100 mV margin,
because the kit's saturation voltage for them stays near 0.2 V even at low
current density. The three-level core was kept, and the two-level attempt
remains in the history of the cells.

5.8 Two-level core on a regulated clock top
-------------------------------------------

A second two-level core was built with the latch and MUX clock devices as
switched sources at VSS, DC-coupled to ckbuf, whose clock loads hang from a
top node CKT that pd_core holds. A twelfth of a latch sense stack, forced
with 100 uA and its clock gate on its own drain, gives the level at which a
clock device under a fully switched pair carries the gate current, and an
amplifier with a PMOS pass device holds CKT there. In a standalone latch
bench (not kept) with an ideal clock driver on such a top the latch gave 18 ps to 20 ps clock-to-output
and 0.33 V to 0.35 V of swing at tt_1v20_27C and ss_1v14_m40C.

Three things went wrong in the core. A plain current source into CKT with the
replica as its only shunt put CKT 80 mV high, because ckbuf's driver tail took
1.75 mA instead of 2.0 mA and the replica absorbed the difference, so the
amplifier and pass device replaced it. The five switched sources on each clock
phase (about 0.2 pF) behind a 250 ohm load gave clock edges of about 150 ps,
which made the clock-to-output delay 48 ps. The driver needed 3.6 mA at
125 ohm, with its input coupled and biased 0.3 of the way from CKT to VDD to
keep its tail out of triode. Halving the latches to 0.6 mA did not help,
because the XOR's inputs then dominated the output node and the delay rose to
60 ps to 70 ps. The last build (latches at 1.2 mA and 0.46 V, 14 um clock
devices) gave 43 ps to 50 ps clock-to-output, Delta of 15 ps to 19 ps, latch
outputs of 0.36 V or more, 0.29 V at the MUX and REF asserted at
tt_1v20_27C, ss_1v14_m40C and ff_1v26_105C. ``prbs`` at 40 mV then
recovered 90 bits at tt_1v20_27C but 8 bits at ss_1v14_m40C and
ff_1v26_105C, ``pd_curve`` at tt_1v20_27C gave
0.54 %/ps, +3.7 % and -38.9 % of REF with a mean of -13.7 %, and the macro
drew 34.5 mW at tt_1v20_27C. A build with the driver at 3.0 mA and the XORs
at 1.0 mA, to save power, lost ERR's short pulses in the latch bench and was
not run further. The attempt is in the history of the cells and was not kept.

5.9 XOR outputs and pump switches on the three-level latches
------------------------------------------------------------

``make pd-phase`` steps a steady carrier's phase against the test clock (VCO
off, trim code 4) and reads the pump's output current. It shows where the
characteristic loses its positive half. At tt_1v20_27C with the carrier
38 ps early, ERR is asserted for the whole period, yet the net current is
only +88 uA of the +600 uA that a fully steered ERR pair gives, because the
ERR XOR's differential output stays between 0.04 V and 0.20 V. REF, asserted
throughout, averages 0.14 V to 0.23 V differential over the phase. With the
pump driven from ideal copies of ERR and REF the ERR output still reached
only 0.23 V, so the XOR and not its load sets the swing. The short pulses of
X and Y (68 ps to 74 ps at zero phase error in ``make latch`` at
tt_1v20_27C, and a quarter period shorter with the carrier 38 ps early)
arrive at part of their swing, and the XOR passes only the part above its
steering threshold.

The following changes were run on the three-level latches. The table gives
the error-free bits of ``prbs`` at 40 mV at tt_1v20_27C, ss_1v14_m40C and
ff_1v26_105C where it was run.

.. list-table::
   :header-rows: 1

   * - Change
     - Bits at 40 mV
     - Other result
   * - Two-level symmetric XORs of section 5.7 with their shift replica
     - 90, 32, 90
     - 9 bits at 15 mV, tt_1v20_27C; ``pd_curve`` 0.77, 0.49 and 0.51 %/ps
   * - The same with ERR switches of 60 um
     - 90, 61, 90
     - 11 bits at 15 mV, tt_1v20_27C
   * - The same with ERR switches of 70 um
     - 90, 61, 90
     -
   * - The same with ERR switches of 80 um
     - 11, 90, 90
     - ``pd_curve`` at tt_1v20_27C: +6.5 % and -42.9 %, mean -11.2 %
   * - 80 um ERR switches and 48 um REF switches
     - 7, not run, 90
     -
   * - 80 um ERR switches and 500 ohm of rsil in D
     - 13 at tt_1v20_27C
     - +7.5 % at plus a quarter period (1 kohm: +4.1 %)
   * - Two-level XORs with lower devices at half density, 9 um caps
     - not run
     - ERR swing unchanged in the latch bench
   * - Two-level XORs followed by CML buffers into the pump
     - not run
     - ERR swing unchanged at the buffer outputs
   * - Three-level XORs at twice the current
     - not run
     - ERR swing smaller, the XOR tail deeper in triode
   * - Three-level core with 10 um ERR and 8 um REF switches
     - not run
     - ``pd_curve`` at tt_1v20_27C: 0.51 %/ps, +11.8 % and -19.5 %
   * - Two-level XOR for REF only, three-level XOR for ERR
     - 90, 11, 90
     - 90 bits at 15 mV, tt_1v20_27C
   * - 60 um ERR switches, latch loads raised to 0.5 V of swing
     - 6, 7, 6
     - The trim ran to code 0 at every corner, the null outside its range

The two-level XOR needs about 0.5 V at its inputs. From latches of 0.36 V its
shifted lower inputs swing 0.21 V and their low level (0.59 V at
tt_1v20_27C) leaves the off device conducting, so each half cell splits its
current and the output stays near zero. Wider ERR switches steer more of the
discharger current on the small ERR swing, which helps acquisition at the
slow corner but moves the characteristic's mean at typical to -11 %, and the
loop then drifts off at tt_1v20_27C. No change gave 64 bits at all three
corners, and those with two-level XORs on both paths lost the 15 mV case
that the three-level core passes, so the three-level core is kept unchanged.
The cells of each change are in the history.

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
macro run together, took 6 min 52 s of CPU on one thread with the first
pump-null search (R10 of the design review). The 60 ns run alone takes about
3 minutes. One whole ``signoff run signoff/daylink.toml`` on commit dc2a0bc
took 21 min 36 s on 8 cores and 141 min of CPU, most of it the 30 pump_null
samples, which ran about 20 separate tester runs each. With the tester bench
of section 6.4 and the new ``pd_curve`` bench, the clean-clone ``.ci/run`` of
commit 3d24317 took 14 min 5 s on 8 cores, and that of commit 52fcc75
13 min 57 s.

6.4 Pump-null sample in one netlist
-----------------------------------

A pump_null sample now keeps one netlist and changes only source values. The
test clock's delay is a PWL node and the TRIM pins are PWL sources, so one run
can visit many phases. The flip search takes three runs (ten coarse phases,
then up to fourteen phases an end in each of two runs), and the code
bisection one run per code. A sample took 48 s to 75 s of CPU at
ss_1v14_m40C over ten mismatch seeds, against the 2 minutes of R22.

Several things were found on the way. The pump current swings by tens of
percent for the first 2.5 ns while the coupling networks charge, and a window
that opened at 1.5 ns read the untrimmed null at ss as 16.9 % against 9.7 %
once settled, so current windows open at 3 ns. Stepping TRIM within one run
was tried and dropped, because after each step the VTUNE reading lags by up
to 2.2 % of REF for about 10 ns while C1 takes part of the step through the
test gate and gives it back. Tester runs step at most 5 ps, which found the
same flip as 2 ps steps at half the CPU time, while 10 ps steps moved the flip
by 0.8 ps. The ERR widening is taken from interpolated crossings, because the
duty of a sampled 0/1 signal moved with the step size (19.7 ps at 10 ps steps,
15.3 ps at 2 ps). ngspice prints the stop time rounded to 0.1 ps, so runs stop
20 ps past their last window.

6.5 Detector characteristic
---------------------------

``pd_curve`` trims at 27 C, finds the flip again at the corner's temperature
with the production search (it moves by several picoseconds between 27 C and
the temperature ends), and takes the slope and the plus and
minus pi/4 points from four fixed-phase runs. The mean over one LO period
comes from one run whose test clock is 1/64 slow, so that the phase slides
over one period. At 64 periods the slide's quarter points agree with the
fixed-phase points within 0.5 % of REF, and its mean moved by about 1 % of REF
between 32, 64 and 128 periods, whereas at 32 periods the quarter points were
10 % of REF apart. Sixteen fixed points would cost three times the slide and
sample across the characteristic's jumps.

6.6 Release step
----------------

The fine-control net steps when TEST falls. A mean over 0.15 ns after the
edge read -75 mV at tt_1v20_27C, while the largest excursion within 0.3 ns,
which ``prbs`` now prints as ``vc_step_mv``, reads about -110 mV, close to the
0.12 V of R16. C1 takes the charge back within about 1 ns, and ``prbs`` at
tt_1v20_27C still has 64 error-free bits from 3.1 ns, so the step costs no
measurable lock time at typical.

6.7 Pin crossing offset
-----------------------

The offset between the clock's crossings at the core pins and the midpoints
of the data crossings paired every clock crossing with its nearest midpoint.
A clock crossing beyond the outermost midpoints was paired with one half a
period away, which added about 25 ps to the mean: ``pump_null`` printed 40.9
ps and 38.8 ps at tt_1v20_27C where the offsets were 15.7 ps and 13.5 ps.
Only clock crossings within a quarter period of the outer midpoints now
count. ``make closed-loop`` prints its phase error with the same function,
and its recorded results date from before the fix.

6.8 Run time with the drawn core
--------------------------------

With the reduced extracted core of section 8.2 in every macro bench, a
pump_null sample took 63 s to 112 s of CPU over the three corners, and the
clean-clone ``.ci/run`` of commit 6c2f7a8, which builds and extracts the
layout and runs both configurations, took 17 min 52 s on 8 cores and 110 min
of CPU.

7. Corners
==========

7.1 Data at the slow corner
---------------------------

At ss_1v14_m40C ``prbs`` recovers only 10 error-free bits, although
tt_1v20_27C and ff_1v26_105C recover all 90. The detector at that corner,
swept by ``pd_curve``'s sliding run, gives a REF current of 230 uA to 310 uA
of the 540 uA that a steady carrier should hold, and a net current that only
swings from -2.6 % to +25 % of REF over the phase, so the loop pushes the
oscillator up whatever the phase. Three attempts are recorded. The first
circuit gave 15 bits. The two-level core of section 5.7 gave 7 bits. Raising
the clock common mode of the three-level core by 0.1 V (ckbuf's common
resistor halved) recovered about 30 mV of the latch tails' margin at ss, but
the characteristic at ss no longer crossed zero and ``prbs`` still gave
10 bits, so the change was dropped. A larger level shift in the XORs (118
to 180 and 240 squares of rsil) raised REF's high level at ss but cut its
swing from 100 mV to 84 mV and 52 mV in ``make latch``, because the XOR tail
went deeper into triode, so it was dropped too. The two-level core on a
regulated clock top (section 5.8) gave 8 bits, and the two-level XORs on
the three-level latches (section 5.9) gave 32 bits, 61 bits with wider ERR
switches, and 90 bits with ERR switches of 80 um, which then lost lock at
tt_1v20_27C. The slow-corner row stays open until the latches and XORs pass
the steady carrier's short pulses at full swing at ss, so that the
characteristic keeps its positive half. On the drawn core's extracted netlist the
slow corner recovers all 90 bits, but typical and fast lose lock (section
8.3).

7.2 Spread of the untrimmed null
--------------------------------

With the first pump and the dischargers at 19 units, ``pump_null`` gave an
untrimmed spread from -11.6 % to +34.3 % over corners and seeds, and the trim
ran out at ss. With the shared-mirror pump of section 4.2 at 18 units, the
untrimmed null spans -7.7 % to +0.2 % at tt_1v20_27C, +1.4 % to +16.2 % at
ss_1v14_m40C and -3.2 % to +3.7 % at ff_1v26_105C over the ten seeds, the
trim picks codes 4 to 6, 1 to 3 and 2 to 5, and every trimmed figure lies
within -2.8 % and +2.3 % (``signoff sim`` of pump_null at each corner).

7.3 Closed loop with the production trim
----------------------------------------

``make closed-loop`` now takes the trim code from the production trim at
27 C. It locks 20 MHz off at every corner: within 1.8 MHz and 5 ps at
tt_1v20_27C, within 0.2 MHz and 3.4 ps at ff_1v26_105C, and within 1.1 MHz
at ss_1v14_m40C, but there with -39 ps of phase error at the core pins,
which is the slow corner's characteristic of section 7.1.

7.4 Null drift after a 27 C trim
--------------------------------

``make null-drift`` shows the null with the 27 C code moving by 1 % to 7 % of
REF over the fine-control range at tt and ss, and by up to 16 % at ff at
-40 C. It moves more with temperature, through the core's ERR width: at
-40 C it is +13 % to +19 % of REF at tt and +17 % to +34 % at ff, and at
105 C +6 % to +9 % at tt. At the measured slopes of 0.25 %/ps to 0.74 %/ps
that is a static phase error of up to 36 ps at tt, 16 ps at ss and 65 ps at
ff, against the budget of 15 ps. This is open with the core.

7.5 Acquisition
---------------

``make acquisition`` presets the fine-control net so that the oscillator
starts 85 MHz above or below the carrier with the 27 C codes. No corner
reaches 64 error-free bits within 20 ns of release from either side: the
best record is 15 bits from below at ss_1v14_m40C. With the detector's slope
at about half of 1.3 %/ps and a characteristic that is not symmetric about
zero, the proportional path does not pull in 85 MHz. This is open with
pd_slope.

7.6 Crossed corners
-------------------

``make crossed`` ran each block's shortest bench at ss at 105 C, ff at -40 C,
ff at 1.14 V and 105 C, and tt with rsil and cmim at wcs and at bcs, and
``prbs`` at ss 105 C, at ff -40 C and at tt with the trims taken at 1.20 V and
operation at 1.14 V and 1.26 V. The test gate, pump compliance, the pump's
tails and the output driver hold everywhere, and both supply-end ``prbs`` runs
recover all 90 bits. The failures are listed under crossed_corners in the
pending list. The worst are the core's tails at ss 105 C, 150 mV to 200 mV in
triode, with a latch time constant of 26 ps, and the core at ff -40 C, where
REF swings only 49 mV and the latch Delta is -16.6 ps. ``prbs`` recovers 18
and 10 bits there. At ss 105 C the oscillator also
settles in 10.4 ns against 10 ns and its largest coarse step is 52.0 MHz
against 50 MHz, and at ff, 1.14 V, 105 C the lower fine half is 146.8 MHz
against 150 MHz. These are mended with the core, and stay listed until then.

8. Layout of the core
=====================

This section records the first drawing of the core. Section 9 describes the
present one.

8.1 Floor plan
--------------

The core is drawn by ``layout/pd_core.tcl`` from the kit's Magic device
generators, in four block scripts and a top level that places the blocks and
wires them by explicit paths. The latch row holds XL3, XL1, the MUX, XL2 and
XL4 from left to right, the XOR row above it holds REF's XOR on the left and
ERR's XOR over the MUX, and the pump sits on top. Inputs enter the rows from
the channel below them and outputs leave into the channel above. The clock
enters under the MUX and reaches every latch through three levels of equal
length (to the gaps XL3|XL1 and XL2|XL4, to the latch centres, and 4.7 um out
to the two clock pins). Each differential block is mirrored about its
centre line. The pump's REF sink, both ERR dischargers, the trim units and
the replica sink are unit fingers in one array of 7 rows of 21 with dummy
rows and columns all round, and every group is point-symmetric about the
array's centre unit. The core measures 142.8 um by 208.8 um.

8.2 Extraction for simulation
-----------------------------

Magic extracts every finger, and every unit of the pump's array, as a
device of its own: 711 transistors against the schematic's 93. A pump-null
sample of the macro then took about eight times the schematic's CPU time,
and one run of a ``pd_null`` sample 7.6 s against 2.8 s once reduced.
``make extract`` runs Magic's extraction through ``signoff extract`` and
``layout/reduce.py``, which merges parallel fingers into one device with
their widths and junction areas summed, drops shorted dummies, and drops
capacitors under 0.1 fF. Those are half of the extracted capacitors but
about 1 % of the capacitance. The reduced netlist gave the same VTUNE
current as Magic's own within 0.3 % of REF in one ``pd_null`` run, and
``signoff``'s pex check passes it, which requires that it match the
schematic and hold at least half of Magic's capacitance. Both
configurations simulate it. The design runs of ``make design`` still
simulate the schematic, which no longer carries estimated wire loads; their
recorded results date from before the core was drawn.

8.3 Wiring loads
----------------

The first floor plan (commit 9cd8b2c) put the MUX at the right end of the
latch row and ran each P track beside its N track at 0.8 um. Extracted by
``make extract``, the clock pair carried 80 fF a side, 40 fF of it from CK_P
to CK_N, and X and Y 64 fF to 72 fF, with 20 fF from P to N, against the
schematic's estimates of 20 fF and 10 fF. A differential signal sees P-to-N
capacitance twice. In ``signoff sim`` of ``prbs`` at tt_1v20_27C on commit
148868b the trim chose code 1, 7 error-free bits came out at 15 mV, and the
fine-control net drifted to 0.38 V.

Single loads added to the schematic showed where the null had moved. The runs
were ngspice runs of one ``pd_null`` deck of tt_1v20_27C at code 4 and a fixed
phase (the current window of the first extracted sample), with the core's
netlist exchanged. From 8.1 % of REF with the old estimates, X and Y at 65 fF
took it to 10.3 %, the clock at 80 fF to 10.5 %, ERR and REF at 52 fF and 40
fF to 8.4 %, and the drawn core read 13.8 %.

The MUX now sits in the middle of the row, so X and Y reach it through the
gaps beside it, and every channel holds its P tracks below its N tracks. The
clock came down to 47 fF a side with 1.3 fF from P to N, and the same run read
9.9 % (commit 59a0f5f). REF now runs between ERR_P and ERR_N on its way to the
pump, and the pump's static TRIM lines run between its switched inputs,
because ERR_P had 12 fF to REF_N and none to REF_P.

The change did not bring the macro back at typical. On the extracted core, in
the clean-clone ``.ci/run`` of commit 6c2f7a8, ``prbs`` gives 8 error-free
bits at tt_1v20_27C, 90 at ss_1v14_m40C and 6 at ff_1v26_105C, where the
schematic gave 90, 10 and 90 before the pump's amplifier tail was mended
(section 8.4). ``pd_curve`` reads a slope of 0.40, 0.33 and
0.19 %/ps, +3.1 %, -1.6 % and 0.0 % at +pi/4 and -29.6 %, -22.4 % and -16.3 %
at -pi/4, with a mean of -8.9 % at tt: the characteristic lost what it had of
its positive half. ``pump_null`` reads ERR asserted throughout at zero phase
error at tt and ff for every seed, so a late clock cannot widen it. The
untrimmed null moved to +7 % to +22 % of REF at tt and ff and -12 % to +20 %
at ss, the trim picks codes 0 to 2 at tt and 0 to 1 at ff, and one ff seed
ends at code 0 with +3.7 %.

Most of the X and Y load is inside the blocks. Each block extracted alone
gives 17 fF on the latch's output, 7 fF to 11 fF on each XOR input and about 7
fF on the latch's and the MUX's inputs, so no routing change can bring X and Y
near the 10 fF that the schematic carried. The core has to pass full-swing
pulses with its real loads, which is the open work of section 7.1.

8.4 Failures met while drawing
------------------------------

- At 0.5 um gates with 4 um fingers the generator's full via columns bring
  the finger's metal2 within 0.15 um of the gate bar (M2.b). Devices from
  0.5 um up are drawn with 90 % via cover.
- With a gate contact at one end only, the generator draws the guard ring's
  pSD 0.3 um short of the NMOS gate (pSD.j). Gates are contacted at both
  ends, and the rings are tied to their supply from their sides, because a
  wide rail over the ring's far side came within 0.22 um of the gate bar
  (M1.e).
- The generator gave the pump's XMrefp and XMreps the same cell name, so
  XMreps took XMrefp's cell. XMreps is drawn as two 3 um fingers, and the
  pump script checks that every generated cell has its requested sizes.
- The block scripts built lists at their top level, which the next script
  extended: the MUX drawn after the latch and XOR had its pair sources open.
  The top level now runs each block script in a procedure's scope.
- The MUX's outputs sit at the height of the latches' VDD rail, which first
  ran on over the MUX and shorted them to VDD. The latch rails now step down
  onto the MUX's rail in the gaps beside it.
- Drawing the pump showed that the replica amplifier's tail node and trim
  unit 1 shared the name T1 in the schematic, so the amplifier's tail was
  five units with TRIM1 low and tied to the ERR node with TRIM1 high. The
  tail now has its own node TA, at the five units with which the amplifier
  had been characterised (``make pump-dc`` reads the same loop gain and
  offset as before at TRIM1 low). At ss_1v14_m40C on the schematic the trim
  codes moved from 1 to 3 down to 0 to 3.

9. Core rebuilt for speed
=========================

The drawn core of section 8 lost the detector's positive half, because its
fast nodes carried two to four times the capacitance that the schematic had
estimated. The core was rebuilt against per-node capacitance budgets (the
DAYLINK Architecture, sections 4.3 and 8), in its cells and its drawing
together. Figures in this section are from ngspice runs of the schematic
with the wire estimates of ``design/core_wires.sp`` unless they name the
extracted core.

9.1 Gate-source voltage at the slow corner
------------------------------------------

A diode-connected 8 um by 0.13 um device was forced with 0.25 mA, 0.5 mA
and 1 mA (0.031, 0.063 and 0.125 mA/um) in an operating-point run. The
table gives its gate-source voltage with the source at 0 V, and in brackets
with the source at 0.35 V, as under a quad.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.031 mA/um
     - 0.063 mA/um
     - 0.125 mA/um
   * - ss_1v14_m40C
     - 0.72 V (0.76 V)
     - 0.80 V (0.84 V)
     - 0.91 V (0.95 V)
   * - tt_1v20_27C
     - 0.64 V (0.68 V)
     - 0.72 V (0.76 V)
     - 0.84 V (0.88 V)
   * - ss at 105 C
     - 0.66 V (0.70 V)
     - 0.76 V (0.80 V)
     - 0.89 V (0.93 V)

At ss_1v14_m40C an input pair near 0.1 mA/um therefore leaves its common
source only 0.2 V to 0.25 V above VSS when its gate is at VDD. A three-level
gate has a clock or lower pair and a tail below that, and the XOR has one
level more. No device below a fast pair can be in saturation there, so the
gates are sized for the current that their tails give at the drain voltage
that the stack leaves them.

9.2 Tail current at a low drain voltage
---------------------------------------

A 0.5 um long tail of 20 units set for 1 mA by the core's 50 uA diode was
swept in drain voltage. At ss_1v14_m40C it gives 0.70 mA at 0.10 V, 0.80 mA
at 0.15 V, 0.84 mA at 0.20 V and 0.90 mA at 0.30 V. A tail three times as
wide on a diode three times as wide gives 0.73 mA, 0.78 mA, 0.82 mA and
0.90 mA, so a wider tail at the same current density buys almost nothing.
The kit's short devices have a soft knee, and the ``vdss`` that
``make headroom`` reads is a pessimistic measure of where the current is
lost.

9.3 XOR form
------------

The XOR was chosen before it was drawn. ``make xor-compare`` drives each
form from real latches (L1 and L2 of the first core, clocked through the
first ckbuf from a 50 ohm test clock, as recorded before they were resized) on a steady carrier at zero phase error, with the
retimers and 15 fF a side on X and Y and the pump with 15 fF a side on ERR.
Three forms were run: the first core's cell, a Gilbert cell whose lower
input comes through a CML shift stage hung from a common rsil of 0.15 V,
and a Gilbert cell whose lower input comes through a 1 kohm rsil shift
bypassed by a 12 um by 12 um cmim plate (about seven times the lower gate).
The table gives ERR's differential crest at the pump pins and its duty.

.. list-table::
   :header-rows: 1

   * - Form
     - ss_1v14_m40C
     - ss at 105 C
     - tt_1v20_27C
     - ff_1v26_105C
   * - First core
     - 90 mV, 54 %
     - 122 mV, 94 %
     - 168 mV, 67 %
     - 219 mV, 75 %
   * - Shift stage
     - 76 mV, 46 %
     - 188 mV, 75 %
     - 170 mV, 54 %
     - 225 mV, 57 %
   * - Bypassed shift
     - 69 mV, 47 %
     - 130 mV, 76 %
     - 146 mV, 55 %
     - 188 mV, 59 %

No form came near the crest of 0.36 V. The shift stage costs twice the
current of the bypassed shift (1.63 mA against 0.82 mA at tt_1v20_27C) and
delays only one input, by about 48 ps at tt_1v20_27C against 21 ps, so the
bypassed shift was kept and its cause of loss was looked for. Every form's
tail ran 50 mV to 200 mV below the model's saturation voltage, and its
supply current was half its nominal value.

A probe deck drove the bypassed-shift cell from 300 ohm sources with 20 ps
edges, A static and B a 50 % train of 76 ps pulses, into the pump and 15 fF
a side. The table gives ERR's differential crest as the cell was changed
step by step. The loads are 400 ohm throughout.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_1v20_27C
     - ss_1v14_m40C
     - ss at 105 C
     - ff_1v26_105C
     - ff at -40 C
   * - Quad 8 um, lower pair 16 um, tail 20 units, 1 kohm shift
     - 232 mV
     - 187 mV
     - 197 mV
     -
     -
   * - Shift cut to 500 ohm (75 mV)
     - 235 mV
     - 199 mV
     - 233 mV
     -
     -
   * - Tail 40 units
     - 305 mV
     - 271 mV
     - 284 mV
     -
     -
   * - Quad 12 um and lower pair 24 um, tail 40 units
     - 371 mV
     - 335 mV
     - 355 mV
     -
     -
   * - Quad 12 um and lower pair 24 um, tail 28 units
     - 315 mV
     - 273 mV
     - 315 mV
     - 309 mV
     - 261 mV
   * - Quad 12 um and lower pair 24 um, tail 32 units (kept)
     - 339 mV
     - 297 mV
     - 333 mV
     - 320 mV
     - 282 mV
   * - The same with 340 ohm loads
     - 308 mV
     - 267 mV
     - 312 mV
     - 299 mV
     - 250 mV

The loss was current, not speed. With the wider quad and lower pair the
lower pair's common source sits higher for the same input, and a smaller
shift leaves the lower pair its drain room, but the tail still sits at
0.10 V to 0.12 V at ss_1v14_m40C and gives about 60 % of its nominal
current. The tail of 32 units is sized for the current that it gives there.
At ff it runs closer to its nominal 1.6 mA, which the power table of
section 9.8 counts. The kept cell still misses the crest of 0.36 V by 20 mV
to 80 mV in the probe, and a tail of 40 units, which reaches 0.34 V to 0.37 V,
was not kept because it would cost another 0.8 mA at the fast corner.

9.4 Latches, MUX and clock
--------------------------

The MUX now reads the retimers. X3 holds the bit that L1 took for a whole
high phase of the clock, and Y4 holds L2's bit for a whole low phase, so the
MUX selects X3 while CK is high and Y4, entered crossed, while CK is low.
Each select window then shows one settled bit, Q carries one bit a half
period, and the bits of the rising edge still come out inverted. A run of
40 random half-period bits at tt_1v20_27C gave all 71 samples of Q as
expected, one half period late. X and Y each drive the ERR XOR and one
retimer, and X3 and Y4 the REF XOR and the MUX.

The sizes were set on ``design/latch.sp`` with the wire estimates. The
latch runs 1.2 mA into 420 ohm, with sense and hold pairs of 12 um and clock
devices of 10 um. A hold pair of 8 um lost its state at ff at -40 C, where
the closed clock device leaks into the held latch, and 380 ohm loads left
the swing at 0.26 V there, because rsil falls to 0.68 of typical. The MUX
input pairs are 16 um, because X3 and Y4 swing only about 0.33 V at -40 C
and a 10 um pair gave 87 mV on Q at ss_1v14_m40C. The clock driver runs
2.6 mA, and section 9.8 gives its level and swing. With the clock's high
level at VDD, the closed clock devices conducted during hold and X3 drifted
away within one phase.

The table gives ``design/latch.sp`` on the schematic with the wire
estimates, the new latches and the first XOR of the rebuild, at the locked
corners with the other temperature end of ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27C
     - ss_1v14_m40C
     - ss at 105 C
     - ff_1v26_105C
     - ff at -40 C
     - Budget
   * - t_CQ and t_DQ (ps)
     - 38.5, 33.8
     - 33.0, 32.5
     - 51.9, 42.7
     - 40.6, 35.7
     - 21.2, 28.8
     - t_CQ 35 at tt, 50 at ss
   * - Delta (ps)
     - 4.7
     - 0.5
     - 9.1
     - 4.9
     - -7.6
     - 8, spread 7
   * - Q swing (mV)
     - 432
     - 299
     - 476
     - 543
     - 258
     - 300
   * - X and Y pulse fraction
     - 0.74, 0.77
     - 0.77, 0.82
     - 0.57, 0.55
     - 0.71, 0.72
     - 0.84, 0.90
     - 0.8
   * - Clock edge at the latch pins (ps)
     - 79
     - 77
     - 96
     - 81
     - 64
     - about 70

The X and Y pulses miss 0.8 at every corner but ff at -40 C. The latch's own
hold pair and drains put about 45 fF on its output, as much as its two
receivers, so its output time constant is about 45 ps at 420 ohm whatever
the wire. The Delta spread between ss_1v14_m40C and ff_1v26_105C is 4.4 ps,
inside 7 ps, but the crossed temperature ends spread by 16.7 ps. The tails
sit 12 mV to 41 mV under the model's saturation voltage at tt_1v20_27C and
ss_1v14_m40C and about 120 mV under it at ss at 105 C (``design/headroom_core.sp``),
which section 9.2 puts in proportion.

9.5 Pump and loop filter
------------------------

The REF current was raised from 0.6 mA to 0.8 mA by the sink bias alone
(its diode halved to two units), so that the common-centroid array kept its
unit counts. The switch pairs were cut to one gate input of the XOR, 18 um
for ERR and 9 um for REF, both near 0.09 mA/um. At 0.11 mA/um a 0.35 V drive
left the off switch conducting and REF read 730 uA of 844 uA. ``make pump-dc``
gives a null drift of 3.0 %/V to 3.8 %/V over 0.30 V to VDD - 0.30 V and
the replica amplifier 33 dB to 54 dB of loop gain with 83 to 95 degrees of
margin at the three corners and both crossed temperature ends. The pump
draws 3.05 mA at tt_1v20_27C against 2.47 mA before.

The filter moved to 200 ohm and C1 = 56 pF. ``design/loop_plan.py`` takes
K_PD from a slope of 1.0 %/ps and 1.31 %/ps of the REF current, with a
transition density of 1 and 0.88, K_VCO from ``make vco-tune``, C2 of
3.0 pF and 3.5 pF for the whole fine-control net and 130 ps of latency. It
gives a worst margin of 58.6 to 59.5 degrees at the three corners and
both crossed temperature ends, with crossovers of 37 MHz to 72 MHz, and
55.5 degrees over K_VCO of 600 MHz/V to 1000 MHz/V and I_R of 0.6 mA to
0.85 mA. The bench of the loop_margin row, not built yet, will take its place.

9.6 Detector characteristic
---------------------------

``design/pd_phase.sp`` drives ckbuf from a 50 ohm test clock and the core
from a steady carrier through 50 ohm, steps the carrier's phase in 19 ps
steps and reads the pump's net current into the fine-control net, held at
VDD/2, at trim code 4, as a share of the mean REF current. The phase axis
is taken from a fixed clock delay, so zero on it is about 20 ps early at
tt_1v20_27C, and it does not follow each corner's own clock delay. The
table gives the net current in percent of REF.

.. list-table::
   :header-rows: 1

   * - Core and corner
     - -38 ps
     - -19 ps
     - 0 ps
     - +19 ps
     - +38 ps
     - +57 ps
   * - First core, schematic, tt_1v20_27C
     - -47
     - -37
     - -16
     - 2
     - 15
     - 19
   * - New core, schematic, tt_1v20_27C
     - -65
     - -50
     - -25
     - 0
     - 20
     - 30
   * - New core, schematic, twice the wire estimates, tt_1v20_27C
     - -57
     - -49
     - -22
     - 4
     -
     -
   * - New core, extracted, tt_1v20_27C
     - -71
     - -52
     - -23
     - 6
     - 26
     - 34
   * - New core, extracted, ss_1v14_m40C
     - -60
     - -54
     - -34
     - -11
     - 9
     - 22
   * - New core, extracted, ff_1v26_105C
     - -70
     - -48
     - -18
     - 11
     - 29
     - 35
   * - Kept clock level, extracted, tt_1v20_27C
     - -50
     - -41
     - -13
     - 12
     - 27
     - 32
   * - Kept clock level, extracted, ss_1v14_m40C
     - -26
     - -29
     - -12
     - 7
     - 24
     - 33
   * - Kept clock level, extracted, ff_1v26_105C
     - -51
     - -41
     - -11
     - 14
     - 27
     - 31

The rows marked new core were run with the clock's high level 50 mV under
VDD, and the last three (``make pd-phase``) with the level of section 9.8.
On the extracted core the characteristic crosses zero with a slope of
1.2 %/ps to 1.5 %/ps, against 0.19 %/ps to 0.40 %/ps for the first drawn
core in ``pd_curve``, and it spans 60 % to 100 % of REF from end to end at
every corner. The runs with twice the wire estimates, about what the drawn
core carries, moved it by a few percent only. With the kept clock level the
three corners cross zero within 5 ps of one another on this axis. Each
characteristic is lopsided, because its mean over a period lies several
percent of REF below zero at code 4.

9.7 Layout
----------

The core was redrawn in four passes, each checked by KLayout DRC and Magic
and netgen LVS through ``signoff run signoff/pd_core.toml --only
drc,lvs,pex``. ``make cell-caps`` extracts each block cell alone and prints
the wiring on its fast pins, and ``make extract`` prints each fast node's
wiring in the whole core (``layout/node_caps.py``). Wiring is every
extracted capacitance that is not a device's, coupling included.

The latch, MUX and XOR share one drawing procedure. Every pin is on one edge
of the cell, the input pairs form one row just above the pins with the
clock or lower pair over the gaps and the tail along the far edge, and each
load is folded beside the row with its output end level with the output
strap. The lower row (XL1, the ERR XOR, XL2) faces up and the upper row
(XL3, the MUX, the REF XOR, XL4) faces down across one channel of 16
tracks, which carries D, X, Y, X3, Y4, the clock and Q. The pump lies to the
right of the channel with its switch pairs at the edge where ERR and REF
enter. The core measures 323.5 um by 94.4 um (30 531 um2).

The table gives the wiring per side in fF from ``make extract``, for the
first drawing and the present one.

.. list-table::
   :header-rows: 1

   * - Node
     - First drawing
     - Present drawing
     - Budget
   * - D
     - 20.6, 21.5
     - 16.4, 16.9
     - 15
   * - X
     - 56.8, 55.0
     - 30.3, 31.7
     - 15
   * - Y
     - 63.9, 62.1
     - 33.0, 34.2
     - 15
   * - X3
     - 25.3, 24.7
     - 34.0, 33.0
     - 15
   * - Y4
     - 35.6, 33.0
     - 35.9, 35.7
     - 15
   * - ERR
     - 41.0, 41.0
     - 25.6, 27.9
     - 15
   * - REF
     - 31.3, 41.5
     - 19.6, 22.4
     - 15
   * - Q
     - 11.0, 10.8
     - 9.2, 9.3
     - 15
   * - CK, per phase
     - 46.4, 46.5
     - 34.3, 35.3
     - 25
   * - ERR switches' common source
     - 114.0
     - 83.5
     - 15
   * - REF switches' common source
     - 86.1
     - 67.2
     - 15

The first core's drawing was first trimmed in place (drain and source vias
split over each finger, P and N risers apart, one clock track a branch),
which took X to 46 fF, Y to 53 fF and each clock phase to 43 fF, but
``prbs`` at tt_1v20_27C still recovered 6 bits, so routing alone did not
bring the first core back.

Every fast node but Q is still over its budget, by about twice on X, Y, X3
and Y4. Extracted alone, a latch still carries 11.7 fF on its output, most
of it the drain-to-source coupling of its own fingers and the cross-couple,
and an XOR input 8 fF to 10 fF, so X and Y start at 20 fF before any route.
The pins sit in the middle of cells 35 um to 60 um wide, and the routes
between partners are 55 um to 95 um long. A narrower latch and XOR, with
their pins at the ends that face their partners, are the next step. The
switches' common sources are mostly the straps of the common-centroid sink
array.

The following failures were met while drawing.

- Writing more than one GDS in one Magic run drops the rsil's EXTBlock layer
  from every write after the first, and LVS then found no resistors. Each
  cell is extracted from the core's single GDS (``layout/cells.toml``).
- The metal1 joints between guard rings reached the gate's metal1 bar and
  shorted gate pins to the substrate. They now end 0.05 um past the ring's
  centre line.
- A stale reduced extraction failed the pex check after a layout change, so
  ``make extract`` runs before every signoff run.
- On 2 um fingers the common-source strap pads fell off the half-length via
  columns (M2.b, M2.d). The strap heights follow the finger width.
- The XOR's rails sat off the latch's because the load banks differ in
  height (M3.b). The gates share one tail-row height, and the top-level
  script stops if a cell's rails are off the latch's.
- The cap contacts of the XOR's bypass plates had 0.3 um metal3 pads
  (metal3 minimum area). They are 0.6 um by 0.3 um.
- Magic takes a cmim's first terminal as its top plate. The bypass caps list
  BL first, so that B, on the latch's side, is the bottom plate.

9.8 Clock level and the spread of the null
------------------------------------------

With the new core on the extracted layout, ``pump_null`` at two seeds a
corner first gave an untrimmed null of +24 % to +30 % at tt_1v20_27C,
-5 % to +6 % at ss_1v14_m40C and +30 % to +32 % at ff_1v26_105C. The trim
spans about 25 % of REF, so no discharger count could bring all three
within it. The flip-referenced zero lay 23 ps to 39 ps after the midpoint of
the data crossings at the core pins, set by where the latches sample on a
clock edge of 75 ps to 85 ps. ERR's end is set by t_CQ, and the two move
apart differently at each corner. ckbuf, which is not drawn, was changed
alone, and the table gives each change with the untrimmed null at two seeds
(one nominal run where marked).

.. list-table::
   :header-rows: 1

   * - ckbuf
     - tt_1v20_27C
     - ss_1v14_m40C
     - ff_1v26_105C
   * - 0.45 V swing, high level 50 mV under VDD
     - +24.0 % to +29.9 %
     - -5.3 % to +6.4 %
     - +30.4 % to +31.9 %
   * - The same with 1.7 mA more for a sharper edge
     - +22.4 % to +28.9 %
     - -9.7 % to +2.4 %
     - +29.9 % to +32.4 %
   * - 0.45 V swing, high level 0.31 V under VDD
     - +4.2 % to +13.3 %
     - +5.0 % to +12.9 %
     - -6.4 % to +0.3 %
   * - 0.6 V swing, high level 50 mV under VDD
     - +25.9 % to +31.0 %
     - +0.2 % to +16.9 %
     - +26.1 % to +29.4 %
   * - 0.6 V swing, high level 0.10 V under VDD
     - +20.3 % to +29.1 %
     - -0.6 % to +9.9 %
     - +21.6 % to +25.8 %
   * - 0.6 V swing, high level 0.16 V under VDD
     - +15.8 % to +23.1 %
     - -2.0 % to +7.9 %
     - +15.3 % to +20.2 %
   * - 0.6 V swing, high level 0.21 V under VDD
     - +8.6 % to +17.8 %
     - -1.7 % to +7.3 %
     - +3.5 % to +10.9 %
   * - 0.6 V swing, high level 0.26 V under VDD (kept)
     - +1.7 % to +10.5 %
     - +4.0 % to +10.0 %
     - -5.4 % to +0.5 %

A sharper edge made the spread worse. A lower clock level moves the
sampling instant and ERR's end toward each other at tt and ff and hardly at
ss, and the kept level gives trim codes 1 to 5 at the three corners. It
takes drain room from the latch tails. With the extracted core at
ss_1v14_m40C, ``design/latch.sp`` then gives X 274 mV, X3 241 mV, Q 236 mV
and REF 180 mV of single-ended swing, t_CQ 49 ps and Delta 17.7 ps, against
349 mV, 335 mV, 351 mV and Delta 10.8 ps with the 0.6 V swing at 50 mV under
VDD. The core's own bench ``pd_null`` drives the pins from sources at the
levels that the macro gives them, so its tables were made again with
``make pin-levels`` (``daylink/pin_levels.py``), which reproduced the first
core's D levels within 2 mV.

9.9 Power
---------

The table tallies each block's current at tt_1v20_27C from its tail units
(50 uA each at 100 uA on IREF), or from ``make pump-dc`` for the pump, before
and after the rebuild. Tails that sit below saturation draw less than their
count, so the macro's measured power is lower than the tally.

.. list-table::
   :header-rows: 1

   * - Block
     - First core (mA)
     - Present core (mA)
     - Change
   * - limiter
     - 6.0
     - 6.0
     -
   * - ckbuf
     - 3.1
     - 3.7
     - driver 2.0 mA to 2.6 mA
   * - four latches
     - 4.8
     - 4.8
     -
   * - MUX
     - 1.2
     - 1.2
     -
   * - two XORs
     - 2.2
     - 3.8
     - tails of 16 to 32 units
   * - charge pump
     - 2.5
     - 3.1
     - I_R 0.6 mA to 0.8 mA
   * - oscillator
     - 3.0
     - 3.0
     -
   * - output driver
     - 2.0
     - 2.0
     -
   * - bias
     - 0.6
     - 0.6
     -
   * - Total
     - 25.4 (30.5 mW)
     - 28.2 (33.8 mW)
     -

``prbs`` measured 28.77 mW with the first drawn core and 32.36 mW with the
present one at tt_1v20_27C, against the limit of 36 mW.

9.10 Fast nodes
---------------

Every fast node of the core is listed below with the gate inputs that it
drives, the drains on it, its wiring budget per side and the extracted
wiring per side from ``make extract``.

.. list-table::
   :header-rows: 1

   * - Node
     - Gate inputs
     - Drains
     - Budget (fF)
     - Extracted (fF)
   * - D
     - XL1 and XL2 sense pairs, 12 um each
     - limiter stage 3 (outside the core)
     - 15
     - 16.4, 16.9
   * - X
     - XL3 sense pair 12 um, ERR XOR lower pair 24 um through its bypass cap
     - XL1 sense and hold pairs, hold gates
     - 15
     - 30.3, 31.7
   * - Y
     - XL4 sense pair 12 um, ERR XOR quad 2 x 12 um
     - XL2 sense and hold pairs, hold gates
     - 15
     - 33.0, 34.2
   * - X3
     - REF XOR lower pair 24 um through its bypass cap, MUX A pair 16 um
     - XL3
     - 15
     - 34.0, 33.0
   * - Y4
     - REF XOR quad 2 x 12 um, MUX B pair 16 um
     - XL4
     - 15
     - 35.9, 35.7
   * - ERR
     - pump ERR switches 18 um
     - ERR XOR quad
     - 15
     - 25.6, 27.9
   * - REF
     - pump REF switches 9 um
     - REF XOR quad
     - 15
     - 19.6, 22.4
   * - Q
     - output driver input pair (outside the core)
     - MUX input pairs
     - 15
     - 9.2, 9.3
   * - CK, CK_N
     - four latch clock devices and the MUX select device, 10 um each
     - ckbuf driver 28 um (outside the core)
     - 25
     - 34.3, 35.3

9.11 Rows on the rebuilt core
-----------------------------

``signoff run`` of both configurations on commit be11c1c, with the core's
extraction, gave the figures below. The drawn core's own configuration ended
with ``SIGNOFF PASS``: DRC and LVS clean, the missing-contact fault caught,
and ``pd_null`` between -1.95 % and +2.58 % over ten seeds at each of the
three corners. The table compares the macro's rows with the first drawn
core (section 8.3).

.. list-table::
   :header-rows: 1

   * - Row
     - First drawn core
     - Rebuilt core
   * - prbs at 40 mV, tt, ss and ff (bits)
     - 8, 90, 6
     - 90, 90, 8
   * - prbs at 15 mV, tt (bits)
     - 7
     - 13
   * - power at tt (mW)
     - 28.77
     - 30.58
   * - pump_null after trim, 30 samples (%)
     - -2.41 to +3.69
     - -1.95 to +1.99
   * - trim code, 30 samples
     - 0 to 7
     - 1 to 6
   * - untrimmed null, 30 samples (%)
     - -12.2 to +21.7
     - -5.4 to +12.8
   * - pd_curve slope at tt and ss (%/ps)
     - 0.40, 0.33
     - 0.76, 0.63
   * - pd_curve at +pi/4 and -pi/4, tt (%)
     - +3.1, -29.6
     - +15.2, -34.9

At ff_1v26_105C ``prbs`` recovers 8 bits and ``pd_curve`` finds no rising
zero crossing with the trim code set at 27 C, although ``pump_null``, which
trims at 105 C, picks codes 1 to 3 there. The null therefore moves between
27 C and 105 C at ff by more than the characteristic's margin. ``make
null-drift`` records how far.

9.12 Design runs on the rebuilt core
------------------------------------

The design runs that hold the whole core were repeated on its extraction.
``make closed-loop`` locks to a carrier 20 MHz off with 9.7 ps of phase
error at the core pins at tt_1v20_27C and 10.3 ps at ss_1v14_m40C, and does
not lock at ff_1v26_105C, where it ends 76.6 MHz off. ``make null-drift``
gives, with the 27 C code over the fine-control range, a static phase error
of at most 9.4 ps at tt_1v20_27C and 8.2 ps at ss_1v14_m40C, but 52.2 ps at
ss at 105 C, 22.8 ps at ff_1v26_105C and 17.6 ps at ff at -40 C, against
15 ps. The fast corner's failures in ``prbs`` and ``pd_curve`` are this
drift. ``make acquisition`` now has a budget of 16 ns after release, and its
run ends at 60 ns as ``prbs`` does. From 85 MHz above the carrier the
closing error-free run begins at 41.1 ns at tt_1v20_27C, 54.9 ns at
ss_1v14_m40C and 26.6 ns at ff_1v26_105C, and from 85 MHz below at 54.9 ns
to 55.8 ns at every corner, where fewer than 64 bits are left. No corner
acquires within the budget, which ends at 19 ns.

``make crossed`` ran the block decks at the crossed corners and ``prbs`` at
ss at 105 C and ff at -40 C and at the supply ends with the trims taken at
1.20 V. ``prbs`` recovers 7 and 8 bits at the crossed temperature ends and
all 90 at 1.14 V and 1.26 V. At ss at 105 C the latch tails sit 224 mV under
the saturation voltage and REF swings only 20 mV, the oscillator settles in
10.4 ns and the largest coarse step is 52.0 MHz. The pending list carries
these figures.

9.13 Clock level over temperature
---------------------------------

With the production trim at 27 C, ``make null-drift`` gave a pump null of
-11.0 % of REF at ff_1v26_105C and a static phase error of 22.8 ps, and
``pd_curve`` found no rising zero crossing there. ``design/ck_level.sp``
(``make ck-level``) drives ckbuf from the test clock into the extracted
core's clock pins at -40 C, 27 C and 105 C and prints the clock's high level
under VDD. At the fast corner that level grew from 253 mV at 27 C to 325 mV
at 105 C, because the common resistor is rsil (+3100 ppm/K) and carries a
fixed current. With that one resistor held at its 27 C value in a trial run
(its ``trise`` set to -78 K, not kept), the null at ff at 105 C with the 27 C
code moved from -11.0 % to -1.0 %. The same trial showed what a level flat
over temperature would do elsewhere, as the table gives.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Null, rsil level (%)
     - Null, level held at 27 C (%)
   * - ff_1v26_105C at 105 C
     - -11.0
     - -1.0
   * - ff_1v26_105C at -40 C
     - -17.0
     - -17.5
   * - tt_1v20_27C at 105 C
     - -3.5
     - -3.9
   * - tt_1v20_27C at -40 C
     - -7.1
     - -2.5
   * - ss_1v14_m40C at 105 C
     - -14.4
     - -7.1
   * - ss_1v14_m40C at -40 C
     - -5.0
     - +4.1

A flat level would move the slow corner at -40 C by +9 %, where the untrimmed
null of one seed already needs code 1, so it was not built. The fast corner
at 105 C needs the shallower level, and ss at -40 C needs none. ckbuf now
has a PMOS bypass (XMCL, 500 um) from VDD to the loads' top node, with its
gate held a quarter of VDD under VDD by an rsil divider. It stays below
threshold except where the threshold is low and the die hot, so it takes
0.6 mA of the 2.6 mA tail at ff at 105 C, 0.16 mA at ff at 27 C and less
than 0.03 mA at tt at 27 C and at ss at -40 C. The divider draws 60 uA.
``make ck-level`` gives the clock's high level under VDD before and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, -40 / 27 / 105 C (mV)
     - With the bypass, -40 / 27 / 105 C (mV)
   * - tt_1v20_27C
     - 200 / 249 / 313
     - 199 / 246 / 295
   * - ss_1v14_m40C
     - 192 / 242 / 296
     - 190 / 239 / 293
   * - ff_1v26_105C
     - 208 / 253 / 325
     - 205 / 238 / 249

A 60 um bypass with its gate a third of VDD under VDD moved the null at
ff at 105 C only to -5.6 % at code 2. With 400 um, 500 um and 600 um at a
quarter of VDD the 27 C trim picks code 1 at ff, and the null at 105 C with
that code was -5.3 %, -2.8 % and -0.7 %. The wider the bypass, the higher
the untrimmed null that ``pump_null`` trims at 105 C. At ff_1v26_105C (ten
seeds, ``signoff sim``) it lay between 6.5 % and 12.5 % with codes 1 and 2
at 500 um, and between 8.8 % and 14.5 % at 600 um, beyond the 12.8 % of
the worst slow seed. The 500 um bypass was kept, so that the untrimmed
spread of the three corners stays as it was.

``make null-drift`` then gives a static phase error with the 27 C code of
6.1 ps at ff_1v26_105C, against 22.8 ps. The 27 C trim at ff now picks
code 1 instead of 2, so the error at ff at -40 C, where the bypass is off,
grew from 17.6 ps to 21.9 ps. At tt the worst error moved from 9.4 ps to
11.0 ps at 105 C, and at ss at 105 C from 52.2 ps to 49.3 ps.
``prbs`` at tt_1v20_27C, run again with ``signoff sim``, still recovers
90 bits and draws 30.68 mW against 30.58 mW. The core's own bench takes its clock
levels from ``make pin-levels``, which now gives the fast corner's clock pins
a common mode of 0.671 V against 0.606 V, and ``pd_null`` at ten seeds at
tt_1v20_27C and ff_1v26_105C stays between -2.32 % and +1.87 % with codes 0
to 2 at ff, where the untrimmed null lies between 10.7 % and 15.8 %.

With the bypass, ``pd_curve`` at ff_1v26_105C crosses zero, with a slope of
0.46 %/ps, +2.4 % at +pi/4, -33.9 % at -pi/4 and a mean of -12.7 % over one
LO period of phase (``signoff sim``, extracted core). ``prbs`` at 40 mV
there still recovers only 8 bits. Its fine-control voltage falls from
0.63 V at release to about 0.5 V at the end, because the characteristic's
mean over a beat pulls the net down while the oscillator, set at 27 C, runs
below the carrier at 105 C. The positive half of the characteristic is cut
short at every corner. ``make pd-phase`` at tt_1v20_27C prints the range of
X's differential, which rests near -0.3 V between pulses. At zero on that
bench's axis the X pulse reaches only +0.15 V, and with the clock 38 ps
later it never crosses zero (-0.04 V at most), so the ERR XOR stays asserted
and the net current saturates near +30 % of REF. Pulses that short reach full swing only on the node capacitance of
section 9.10's budgets, and the drawn X, Y, X3 and Y4 carry about twice
that wiring.

The table gives every recorded attempt at ``prbs`` at 40 mV at
ff_1v26_105C on an extracted core.

.. list-table::
   :header-rows: 1

   * - Core
     - Error-free bits
     - Section
   * - First drawn core
     - 6
     - 8.3
   * - Rebuilt core, clock level 0.26 V under VDD
     - 8
     - 9.11
   * - Rebuilt core, 400 um clock bypass
     - 6
     - 9.13
   * - Rebuilt core, 500 um clock bypass (kept)
     - 8
     - 9.13
   * - Rebuilt core, 600 um clock bypass
     - 7
     - 9.13
   * - Rebuilt core, 500 um clock bypass, centred trim, 280 ohm filter
     - 6
     - 9.15, 10.2

The row stays open until the X and Y pulses reach full swing, which needs
the fast nodes within their wiring budgets.

9.14 Range of the detector characteristic
-----------------------------------------

For a steady carrier REF stays asserted, so the REF sink carries I_R
throughout and the idle side of REF adds nothing. The net current into the
fine-control net is then I_E d - I_R, where I_E is the ERR dischargers'
current and d the share of time, weighted by how far the switches steer,
for which ERR is asserted. The architecture's characteristic (plus and minus
half of I_R at plus and minus pi/4) assumes I_E = 2 I_R and d = 0.5 at zero
phase error, which gives a range from -I_R to +I_R. The rebuilt core nulls
with 36 discharger units and the trim's 2 to 8 against REF's 32, so I_E is
1.19 to 1.38 times I_R and d lies between 0.73 and 0.84 at the null. Its
characteristic therefore spans at most +19 % to +38 % of I_R above the null
and -100 % below it, at codes 1 to 4. The sliding run of ``pd_curve`` on the
extracted core in the clean-clone CI of commit 088464a tops out at +16 % at tt_1v20_27C and +15 %
at ss_1v14_m40C, because ERR never steers the
switches fully, and ``pump_null`` prints a Delta of 76.1 ps because ERR's
differential never falls below zero at the pump pins. The lopsided range
also sets the negative mean over a beat that ``prbs`` meets at the fast
corner (section 9.13).

The positive half of pi/4 and more needs d near 0.5 at the null, with ERR
deasserted at full swing for a quarter LO period. That takes ERR gaps of
76 ps at full swing at the pump pins and a latch Delta near zero, after
which the discharger count returns to twice REF's. Both rest on edges near
half of today's 10-90 % times (section 9.10 and the latch runs).

9.15 Centring of the discharger trim
------------------------------------

The clean-clone CI of commit 040defb, the first with the clock bypass of
section 9.13, failed the trim code row: one seed at ss_1v14_m40C needed
code 0. The bypass added devices ahead of pd_core in the netlist, so every
seed drew new mismatch, and the untrimmed null of the thirty seeds spread
from -5.3 % to +16.0 % of REF, with a standard deviation of 6.5 % at
ss_1v14_m40C against about 2 % at the other two corners. The bypass itself
is off at ss at -40 C. The trim covers about -10.5 % to +14.7 % with codes
1 to 6 (4.2 % a code), and the seeds sat about 5 % high in that window at
every corner, because the 36 discharger units had been set on an earlier core. Two ERR-a units, a point-symmetric pair of the sink array,
became dummies, so the dischargers hold 34 units and the untrimmed null
falls by about 4.8 %. The drawn core's own configuration then passed, with
``pd_null`` between -2.06 % and +2.24 % and codes 2 to 6 over its thirty
seeds, and ``pump_null`` (``signoff sim``, ten seeds a corner) gave the
figures below, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed null (%)
     - Trimmed null (%)
     - Codes
   * - tt_1v20_27C
     - -2.5 to +5.2
     - -2.12 to +1.33
     - 3 to 5
   * - ss_1v14_m40C
     - -9.1 to +11.8
     - -1.91 to +1.85
     - 1 to 6
   * - ff_1v26_105C
     - +2.3 to +8.7
     - -2.10 to +1.48
     - 2 to 3

The slow corner still uses both end codes. Its spread comes from mismatch,
at four times the 1.5 % of the architecture's budget, and it stays on the
pending list. With 34 units the dischargers hold 1.19 to 1.31 times I_R at
codes 2 to 4, so the limit of section 9.14 on the positive half still holds.
The clean-clone CI of commit 267e0ce confirmed these figures on all thirty
seeds and recovered 90 bits at tt_1v20_27C and ss_1v14_m40C and 6 bits at
ff_1v26_105C.

10. Loop
========

10.1 Loop margin
----------------

The loop_margin bench measures the loop's gains at the corner's process and
supply and at -40 C, 27 C and 105 C, and computes the phase margin with
python-control, with 130 ps of detector latency applied as phase. K_PD is
the net current at zero phase error plus and minus 0.1 rad on the tester
pins with the 27 C trim code, times a transition density of 0.88. K_VCO and
the whole capacitance of the fine-control net come from one run with TEST
low, in which a 400 uA current step carries the net across the lock point.
The net's voltage, averaged over each tank period, is fitted to that
capacitance in parallel with the filter, whose R and C1 come from an AC run
of the filter alone. The table gives the figures of the first runs on the
extracted core, made before the clock bypass of section 9.13.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - K_PD (uA/rad)
     - K_VCO (MHz/V)
     - R (ohm)
     - C1 (pF)
     - Net (pF)
     - Margin (deg)
     - Crossover (MHz)
   * - tt_1v20_27C
     - -40, 27, 105
     - 231, 225, 102
     - 1148, 939, 792
     - 158, 199, 248
     - 56.0
     - 3.89, 3.76, 3.66
     - 56.3, 58.6, 54.1
     - 42.2, 41.0, 21.2
   * - ss_1v14_m40C
     - -40, 27, 105
     - 122, 109, 38
     - 1369, 853, 882
     - 180, 226, 281
     - 61.6
     - 3.54, 3.56, 3.37
     - 57.0, 55.7, 46.96
     - 31.0, 22.1, 11.4
   * - ff_1v26_105C
     - -40, 27, 105
     - 354, 306, 167
     - 991, 884, 693
     - 136, 172, 214
     - 50.4
     - 4.22, 4.14, 4.02
     - 53.0, 55.3, 51.8
     - 48.3, 45.5, 26.0

At ss at 105 C the mean REF current falls to 290 uA, against 420 uA at
27 C, because REF swings only tens of millivolts there (section 9.12), and
K_PD falls with it. The margin of 46.96 degrees misses the 50 degrees of the
row. The planted fault shortens the filter resistor tenfold, which puts the
zero far above the crossover, and a run at tt_1v20_27C on a patched copy gave
6.7 degrees.

Three things went wrong on the way. The tank puts about 50 mV peak to peak of
ripple on the net, so the first capacitance fit left 16 mV rms against a
35 mV step, and averaging over each tank period brought it to 1 mV. With
TEST high the tank ran 11 MHz faster than with TEST low at the same net
voltage (3.3275 GHz against 3.3166 GHz at tt_1v20_27C), so a slope taken
from one point of each set-up was wrong by a factor of up to three, and
both points now come from the TEST-low run. The coarse choice and the
tuning row measure with TEST high, so they see the same offset. The net's
capacitance reads 3.36 pF with a 200 uA step and 3.76 pF with 400 uA at
tt_1v20_27C, so it is good to about 10 %, and it lies above the 3.0 pF to
3.5 pF of the architecture. K_VCO at -40 C reaches 1148 MHz/V at tt and
1369 MHz/V at ss, above the 600 MHz/V to 1000 MHz/V that the architecture
expects. A corner takes 7 to 8 minutes of CPU, most of it the flip searches
at -40 C and 105 C.

10.2 Filter resistor for the measured gain
------------------------------------------

The detector gain is lower than the loop plan assumed (K_PD of 40 uA/rad to
350 uA/rad, against 450 uA/rad for 2 I_R / pi at a density of 0.88), so every crossover of section
10.1 lay below the geometric mean of the filter's zero and pole, where the
margin peaks, and at ss at 105 C it fell onto the zero. The loop model of
the bench, fed with the figures of section 10.1, gave a worst margin of
54.4, 55.9, 55.0 and 53.9 degrees with R raised by 1.25, 1.4, 1.5 and 1.6
times. The filter resistor is now 280 ohm (rsil 2 um by 79 um), and C1
stays at 56 pF. ``loop_margin`` (``signoff sim``, extracted core, with the
centred trim of section 9.15) then gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at -40, 27, 105 C (deg)
     - Crossover at -40, 27, 105 C (MHz)
     - R at -40, 27, 105 C (ohm)
   * - tt_1v20_27C
     - 58.5, 58.2, 60.5
     - 52.7, 53.6, 31.9
     - 221, 278, 346
   * - ss_1v14_m40C
     - 61.5, 61.8, 58.1
     - 38.5, 29.1, 14.3
     - 251, 317, 394
   * - ff_1v26_105C
     - 55.5, 55.8, 57.6
     - 58.0, 55.6, 34.6
     - 190, 240, 298

``make loop-plan``, which assumes the specified slope of 1.0 %/ps to
1.31 %/ps, gives 51.5 to 56.6 degrees with the new resistor, against 58.6
to 59.5 degrees with 200 ohm. Once the detector reaches its specified gain,
R must come down again. The planted fault now draws the resistor 7.9 um long.
In the clean-clone CI of commit 040defb, with 200 ohm, signoff could not
judge the fault, because loop_pm already failed without it. With 280 ohm the
row is met, and the CI of commit 267e0ce caught the fault.

10.3 The pump's replica loop on the fine-control net
----------------------------------------------------

The loop margin of section 10.2 took the fine-control net as the filter's R
and C1 beside one capacitance fitted to a 2 ns record after a current step.
That record sees the net only above about 100 MHz, and the model held no
conductance, so whatever the pump did between 10 MHz and 100 MHz never
reached the margin. The loop_margin bench now runs the macro at rest at the
lock point, with TEST and LO_SEL low, IN and TCLK quiet through 50 ohm, OUT
into 100 fF and the net held at its lock voltage through a 1 H choke, and
drives 1 A of AC current into the net from 1 MHz to 1 GHz. Above 400 MHz,
where the pump's replica loop has no gain, the net's capacitance beside the
filter's R and C1 is compared with the step run's figure on the oscillating
tank, and the difference, the resting tank's varactors, is taken off at
every frequency (-0.05 pF to +0.33 pF in the CI of commit e4cf7d0). The margin is
computed from that frequency response with python-control, and the lumped
model's margin is printed beside it. On the circuit of section 4.2 the
bench gave the margins below (``signoff sim`` of ``loop_margin`` at each
corner, extracted core, with the lumped model's figures in brackets).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at -40, 27, 105 C (deg)
     - Crossover at -40, 27, 105 C (MHz)
   * - tt_1v20_27C
     - 35.3 (58.5), 31.1 (58.2), 43.2 (60.5)
     - 72.5, 68.5, 43.5
   * - ss_1v14_m40C
     - 45.1 (61.5), 48.7 (61.8), 61.5 (58.1)
     - 54.0, 41.5, 19.0
   * - ff_1v26_105C
     - 33.2 (55.5), 29.8 (55.8), 41.4 (57.6)
     - 81.2, 73.7, 48.2

The static REF sink took its gate from G, which the replica amplifier drives
so that the replica's drain follows VC. Within the amplifier's loop
bandwidth (27 MHz to 70 MHz at the middle of the fine range) G follows VC
itself, and the sink, four replicas wide, copies four times the current that
charges the replica node, the Miller branch of section 4.3 included. The
pump then puts a negative capacitance and a negative conductance on the
net. ``design/pump_net.sp`` (``make pump-dc``, pump schematic with REF
asserted, ERR split evenly and the net at VDD/2) gave -0.19 mS, -0.98 mS and
-1.54 mS at 10 MHz, 30 MHz and 50 MHz at tt_1v20_27C, and -6.6 pF at 10 MHz,
about four times the 1.9 pF Miller capacitor. The AC run of the macro read
the net as 411 ohm at -36 degrees at 45 MHz, where the filter and 3.3 pF
give about 260 ohm at -27 degrees.

The sink's gate GS now takes G through an NMOS pass device with its gate at
VDD. With the sink's own gate, about 0.8 pF, it is a low-pass at 2.2 MHz
to 6.7 MHz over the corners and both temperature ends. A first pass device
of 0.5 um by 20 um put the low-pass at 0.6 MHz to 1.6 MHz, a decade under the
loop's zero, and gave 60.7 to 65.4 degrees, but prbs at ss_1v14_m40C fell
from 90 to 43 bits. The sink then stays at its preset value for a
microsecond after release, and as the loop moves the net from VDD/2 toward
the lock point the pump pushes it back. After a 40 mV step of the net the
pump pushed 21 uA back at ss_1v14_m40C 20 ns later, and the tank hung 4 MHz
to 25 MHz above the carrier for most of the record. Runs of the macro at
ss_1v14_m40C with the codes held (coarse 8, trim 3) and the pass device's
length edited in the extracted netlist recovered 90 bits at 6 um and 8 um,
and 31 and 43 bits at 10 um and 20 um. A 2 pF capacitor added at GS, which
takes most of the net's coupling through the sink's gate-drain capacitance,
or a filter resistor of 350 ohm or 400 ohm also gave 90 bits in such runs.
None of those was kept. The pass device is 0.5 um by 5 um, and ``make
pump-dc`` gives the figures below for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - Sink gate low-pass (MHz)
     - 2.16 (ss, 105 C)
     - 6.75 (ff, -40 C)
   * - Pump conductance on the net at 10 MHz, 30 MHz, 50 MHz (mS)
     - 0.31, 0.45, 0.47
     - 0.41, 0.55, 0.61
   * - Least pump conductance from 1 MHz to 200 MHz (mS)
     - -0.021 (ff, -40 C)
     - 0.044 (ss, 105 C)
   * - Push back 20 ns after a 40 mV step of the net (uA)
     - 6.8 (ff, -40 C)
     - 11.2 (ss, -40 C)
   * - Offset of GS from G (uV)
     - -4.2
     - 1.6

The null over the net's voltage is where it was, 3.5 %/V to 4.3 %/V of REF
(``pump_dc.sp``), because the replica still sets the sink at DC. The
replica loop keeps 87 to 102 degrees of phase margin and at least 12.4 dB
of gain margin, against at least 15.3 dB before, because G no longer carries
the sink's gate. With ``signoff sim`` on the extracted core the loop margin
is 61.9, 58.5 and 59.5 degrees at tt_1v20_27C, ss_1v14_m40C and
ff_1v26_105C, prbs recovers 90 bits at tt_1v20_27C and ss_1v14_m40C, and
pump_null at ss_1v14_m40C stays within -1.65 % to +1.57 % with codes 2 to 6.

The pass device is drawn at the end of the pump's NMOS row. On a 0.5 um
gate the generator's end vias bring metal2 within 0.21 um of the gate bars
(M2.b), and with its lower gate contact left out the guard ring comes within
0.30 um of the gate (pSD.j), so the device is drawn with neither ring nor
end vias. Its ends are led out on metal1 to via stacks beyond the
diffusion, and the rings beside it tie its substrate. The pump is 2 um
wider, and the core measures 325.5 um by 94.4 um, 30 719 um2.
