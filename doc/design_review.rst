.. ============================================================================
.. design_review.rst    DAYLINK design review findings and their coverage
.. ============================================================================

==============================
DAYLINK design review findings
==============================

1. Review of the architecture
============================

The architecture was reviewed before design work by reading and hand
calculation. Each finding below was fixed in the architecture, and each is
covered by a bench row or a recorded design run. The table lists the failing
case, its severity, the fix, and the test or run that covers it. Design runs
are make targets, and their recorded results are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pump that sources on REF and sinks on ERR lowers the frequency when the
       clock is late, so the loop runs away to a phase error of pi/2.
     - critical
     - The pump drives +I_R (2 ERR - REF) into the fine-control net. The ERR
       dischargers sink from a PMOS mirror that charges the net, and the REF
       sink discharges it directly.
     - ``make closed-loop`` (must lock 20 MHz off with a final phase error
       under 10 ps). On the rebuilt, extracted core it locks with 9.7 ps at
       tt_1v20_27C and 10.3 ps at ss_1v14_m40C, and does not lock at
       ff_1v26_105C (76.6 MHz off at the end), so the figure is open with
       the fast corner.
   * - R2
     - About 2 pF of varactor capacitance on the fine-control net, left out of
       C2, drops the phase margin to about 24 degrees.
     - critical
     - The varactor capacitance counts in C2. R = 300 ohm, C1 = 30 pF, I_R =
       0.6 mA.
     - ``make closed-loop``; ``prbs`` prints ``lock_ns``. The loop_margin bench
       is not built yet and stands in the pending list.
   * - R3
     - A three-level latch does not fit at ss, 1.14 V, -40 C.
     - critical
     - Planned: every gate in pd_core two levels high, with the latch clock
       pair at VSS as the switched current source. That first core did not
       regenerate (design notes, section 5.1), so the gates were rebuilt with
       real tails and a CML clock whose common mode sits 0.2 V below VDD. The
       tails run 50 mV to 70 mV in triode even at tt_1v20_27C. In the rebuilt
       core they sit 111 mV to 175 mV under the model's saturation voltage at
       the three corners, and a tail there gives 70 % to 85 % of its current
       (design notes, sections 9.1 and 9.2), so the finding is open.
     - ``make headroom`` and ``make latch``; open in the pending list
   * - R4
     - ERR is widened by the latch delay difference Delta, which moves the
       untrimmed null by 19 % to 33 %.
     - critical
     - Delta is budgeted, code 4 is pre-centred on the simulated Delta, and the
       trim step is about 3.5 %. The rebuilt core's Delta is 17.7 ps to
       19.3 ps at the three corners, over the budget. Its discharger count
       was re-centred to 34 units after a seed at ss needed code 0 (design
       notes, section 9.15), and its untrimmed null lies inside codes 1 to 6
       at every corner and seed, with both end codes used at ss.
     - ``make latch`` prints Delta; ``pump_null`` prints the code and the ERR
       widening at zero phase error; ``pump_untrimmed``
   * - R5
     - A symmetric tank never starts in a noiseless simulation, and the run had
       no start-up budget.
     - critical
     - The prbs bench seeds the tank at t = 0, holds the net at VDD/2 until
       3 ns, and counts bits after lock.
     - ``prbs`` prints the tank amplitude and fine-control voltage at release,
       and ``lock_ns``; ``vco_startup``
   * - R6
     - The lock-in range at the slow corner was below the worst initial
       frequency error of 85 MHz.
     - critical
     - The loop of R2 with K_VCO of at least 600 MHz/V.
     - ``prbs`` at every corner prints ``lock_ns``. The model's acquisition
       sweep is not built yet and stands in the pending list.
   * - R7
     - The bench and the tester defined zero phase error differently, a few
       picoseconds apart.
     - major
     - Zero phase error is taken from the sampler's decision flip, and LO_SEL
       turns the VCO tail off during trim.
     - ``pump_null`` prints ``pin_offset_ps``; the flip search has known-answer
       tests in ``tests/test_searches.py``
   * - R8
     - A short-channel test gate is off at mid-rail at the slow corner, so the
       preset sags by 0.12 V to 0.17 V.
     - major
     - Long-channel devices with balanced charge injection.
     - ``make testgate``; ``prbs`` prints ``vc_release_v``
   * - R9
     - The locked corners hide ff at -40 C and ss at 105 C.
     - major
     - The loop margin is evaluated at both temperature ends, and the crossed
       corners are run once outside CI.
     - Not run yet. The crossed corners are taken with the corner work and
       stand in the pending list. ``make headroom``, ``make testgate`` and
       ``make pump-dc`` already include ss at 105 C and ff at -40 C.
   * - R10
     - Production trim on the whole macro would take over an hour of CI.
     - major
     - Trim searches run on blocks by bisection.
     - The CPU time of one slow-corner ``prbs`` run (6 min 52 s) and of one
       whole signoff run (21 min 36 s on 8 cores) are recorded in the design
       notes, section 6.3.
   * - R11
     - A binary coarse bank spanning 3.02 GHz to 3.55 GHz at the capacitor's
       best case has a top step above 50 MHz at its worst case.
     - minor
     - The span is required at typical, and at every corner the bank holds
       3.285 GHz plus or minus 200 MHz with steps of 50 MHz or less.
     - ``tuning`` prints the span and the largest step in the band

2. Second review of the plan
============================

A second reading of the plan gave three more cases. Each is listed with its
status.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - An input offset of 8 mV at 40 mV moves the decisions of the two
       samplers 9.8 ps apart, so a tester that takes the first or last output
       change trims about four codes off.
     - major
     - The decision flip is the midpoint of the window in which the two
       samplers disagree, found from both ends by bisection. The pump_null
       bench drives the whole macro through its pins, limiter included, and
       the limiter is AC coupled between stages, so only the last stage's
       offset reaches D.
     - ``pump_null`` prints ``flip_window_ps`` at every corner and mismatch
       seed, whose draws include the limiter's and the samplers' offsets;
       known-answer tests of the window search in ``tests/test_searches.py``.
       A source-side DC offset cannot stand for a limiter offset, because the
       input is AC coupled.
   * - S2
     - At ff, 1.26 V, a REF switch driven at CML levels from VDD cannot pull
       the net down to 0.30 V.
     - major
     - The REF switch pair now steers into a PMOS diode and reaches the net
       through a PMOS and an NMOS mirror, so its common source no longer
       follows the net.
     - Project rows ``pump_ref_compliance`` and ``pump_err_compliance`` (bench
       ``pump_compliance``) at every corner; ``make pump-dc`` over the range
   * - S3
     - The off test gate adds capacitance to the fine-control net that the
       loop margin leaves out.
     - major
     - The off capacitance of the test gate (about 0.28 pF) and the pump
       output must count in C2 in the loop margin and the model.
     - ``make testgate`` prints the off capacitance. The loop_margin bench is
       not built yet, and the rule stands with it in the pending list.

3. Review of the first circuit
==============================

The first circuit was read at the netlist level, run again on a clean clone,
and its detector swept on the tester pins. The table lists each finding with
the change made and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Every core gate stacks a tail, a clock or select pair and an input
       pair. At ss_1v14_m40C the latch swing falls to 0.25 V, REF of a steady
       carrier holds a third of its duty, and the loop runs 30 MHz to 60 MHz
       above the carrier.
     - critical
     - A two-level core was built (design notes, section 5.7). It kept REF
       asserted at every corner but was too slow to pass the 76 ps pulses of
       a steady carrier, and recovered fewer bits than the three-level core,
       which stays. A second two-level core on a regulated clock top and the
       two-level XORs on the three-level latches followed (sections 5.8 and
       5.9). Neither recovered 64 bits at all three corners. The rebuilt
       three-level core (section 9) recovers 90 bits at tt_1v20_27C and
       ss_1v14_m40C and 8 at ff_1v26_105C on the extracted core. Open at ff.
     - ``make headroom``, ``make latch`` at the three corners and at ss 105 C
       and ff -40 C; ``prbs_40mv`` at every corner; pending rows
       ``core_headroom`` and ``daylink:spec:prbs_40mv``
   * - R13
     - The XOR's level-shifted input widens ERR by about 54 ps and spreads the
       untrimmed null over more than the trim span.
     - critical
     - The two-level core's XORs were symmetric, two half cells with the
       inputs' roles swapped; it was not kept (R12). REF and ERR now pass one
       pump mirror. The rebuilt core keeps the Gilbert XOR with a 75 mV
       bypassed shift, and its untrimmed null spans -5.4 % to +12.8 % over the
       corners and seeds, inside the trim (design notes, sections 9.3 and
       9.8).
     - ``pump_null`` prints ``delta_ps``; project row ``pump_code`` (code 1 to
       6 at every corner and seed)
   * - R14
     - The detector slope is half the plan's and one-sided, and no bench
       measured it.
     - critical
     - The ``pd_curve`` bench on the tester pins measures it with the 27 C
       trim code. The rebuilt core gives 0.76 %/ps and 0.63 %/ps at
       tt_1v20_27C and ss_1v14_m40C and no zero crossing at ff_1v26_105C, so
       the rows stay missed (design notes, sections 9.6 and 9.11).
     - Project rows ``pd_slope``, ``pd_plus_quarter`` and
       ``pd_minus_quarter``; ``make pd-phase``
   * - R15
     - pump_null trims at the corner's own temperature, so a null that drifts
       between 27 C and the temperature ends is not seen.
     - major
     - The drift of the null with the 27 C code is a recorded design figure.
     - ``make null-drift``
   * - R16
     - The fine-control net steps by about 0.12 V when TEST falls.
     - minor
     - Measured and judged against lock time (design notes, section 6.6).
     - ``prbs`` prints ``vc_step_mv`` and ``lock_ns``
   * - R17
     - OUT swings about 0.15 V per side at ss against 0.25 V.
     - minor
     - The rebuilt MUX has 16 um input pairs. ``prbs`` reads 224 mV per
       side at ss_1v14_m40C, against 156 mV before. Open.
     - ``prbs`` prints ``out_swing_mv``; ``make outbuf``; ``make latch``
       prints the OUT swing with the real core

4. Review of the revised core plan
==================================

The revised plan was read again before the core was rebuilt. The table lists
each finding with its status.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - At 175 uA per um no two-level gate keeps 100 mV under its input pair at
       ss, 1.14 V, -40 C.
     - critical
     - The two-level core ran near 120 uA per um with replica-biased clock
       pairs. Its switched sources still ran 29 mV to 175 mV short of the
       margin (design notes, section 5.7). A second one held the clock's high
       level at a replica and reached full swing at the three corners, but
       its clock-to-output delay was 43 ps to 50 ps (section 5.8). Open.
     - ``make headroom`` and ``make latch`` at the three corners and at
       ss 105 C and ff -40 C
   * - R19
     - An AC-coupled XOR input moves the crossings of 25 % duty pulses and
       shrinks ERR by 7 ps to 10 ps.
     - critical
     - X and Y stay DC-coupled in both cores. ``make latch`` measures the
       pulse widths.
     - ``make latch`` prints ``x_high_ps`` and ``y_low_ps`` at both
       temperature ends; ``pump_null`` prints ``delta_ps``, which misses the
       8 ps budget (pending key ``err_widening``)
   * - R20
     - The null moves with temperature and with the fine-control voltage
       after a 27 C trim.
     - critical
     - The pump's switched branches feed one mirror whose output the static
       sink follows through a replica held at the net by an amplifier
       (design notes, sections 4.2 and 4.3). A bypass in ckbuf holds the
       fast corner's clock level at 105 C near its 27 C value (design notes,
       section 9.13).
     - ``make null-drift`` (budget 15 ps); ``make ck-level`` prints the clock
       level at -40 C, 27 C and 105 C; ``make pump-dc`` prints the null
       against the net and the amplifier's loop gain and margins
   * - R21
     - A block-level null does not stand for the macro.
     - major
     - The drawn core has its own configuration, whose one row is
       ``pd_null``: pd_core alone from sources at the CML levels of the
       limiter's last stage and of ckbuf, through their output resistances,
       with Q loaded by the output driver. The binding figure stays the
       macro's ``pump_null``, which now simulates the extracted core (design
       notes, section 8.2). The core takes its bias from IB and IB_CP and
       needs no clock replica.
     - ``signoff run signoff/pd_core.toml`` (``pd_null`` at every corner and
       seed) and ``pump_null`` of ``signoff run signoff/daylink.toml`` on the
       extracted core
   * - R22
     - Sixty trim samples at the first bench's cost overrun CI.
     - major
     - One netlist a sample, three flip runs and one run a code (design notes,
       section 6.4), and the extracted core reduced to the schematic's device
       count (section 8.2). A sample of the macro on the extracted core took
       88 s to 97 s of CPU at ss_1v14_m40C, and a ``pd_null`` sample 51 s to
       60 s.
     - ``pump_null`` and ``pd_null`` print ``cpu_s``; the wall time of
       ``.ci/run`` is recorded in the README
   * - R23
     - The loop does not acquire from 85 MHz above or below the carrier
       within 20 ns.
     - critical
     - Rests on the detector characteristic of R14, which is not met yet.
       Open.
     - ``make acquisition``

5. Review of the drawn core
===========================

The drawn core broke the main function, and the plan was read once more
against it. The table lists each case with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - A node budget of 12 ps at 175 uA/um cannot be built, because a pair
       at 0.25 mA/um needs 1.15 V of gate-source voltage at ss, -40 C.
     - critical
     - The core is sized against capacitance per node and binds on pulse
       fidelity (design notes, sections 9.1 and 9.2).
     - ``make latch`` on the extracted core prints every fast node's edge
       and the X, Y and ERR pulse fractions at ss_1v14_m40C, ff_1v26_105C
       and the other temperature end of each
   * - R25
     - ERR's XOR drove 40 um pump switches, so ERR never deasserted.
     - critical
     - The pump's switch pairs are one gate input of the XOR (18 um for ERR,
       9 um for REF) at I_R = 0.8 mA, and the XOR was rebuilt (design
       notes, sections 9.3 and 9.5).
     - ``make latch`` (ERR's fraction and crest at the pump pins) and the
       ``pd_slope``, ``pd_plus_quarter`` and ``pd_minus_quarter`` rows
   * - R26
     - The drawn wiring took prbs at typical from 90 to 8 bits.
     - critical
     - Compact cells and a floor plan of two rows facing one channel
       (design notes, section 9.7).
     - ``prbs_typ`` on the extracted core; ``make extract`` prints each
       fast node's wiring beside its budget
   * - R27
     - X and Y drove three gate inputs each.
     - major
     - The MUX reads X3 and Y4 (design notes, section 9.4).
     - ``make latch``
   * - R28
     - The cells alone already put more than the budget on X and Y.
     - critical
     - Each cell is extracted alone, and the latch, MUX and XOR were redrawn
       with every pin on one edge and the loads beside the device row.
     - ``make cell-caps`` prints each cell's pins against 5 fF and 3 fF;
       ``make extract`` prints the totals
   * - R29
     - No XOR form met the rules as first written.
     - critical
     - The forms were compared before drawing, and the bypassed shift was
       kept with a 75 mV shift, a wider quad and lower pair and a larger
       tail (design notes, section 9.3).
     - ``make xor-compare``; ``make latch`` prints the kept form's pulse
       fractions
   * - R30
     - The edge budget failed at the plan's own figures, and each clock
       phase drives five pairs.
     - major
     - The edge is printed against a guide of about 70 ps, and the pulse
       budgets bind. The clock driver runs 2.6 mA (design notes, section
       9.4).
     - ``make latch`` prints the clock edge at the latch pins;
       ``make extract`` prints each clock phase's wiring against 25 fF
   * - R31
     - With the net's whole capacitance the loop had 46 degrees at ss,
       105 C.
     - critical
     - I_R = 0.8 mA, R = 200 ohm, C1 = 56 pF (design notes, section 9.5).
       The loop_margin bench measures K_PD, K_VCO, R, C1 and the net's
       capacitance at -40 C, 27 C and 105 C. It gave 46.96 degrees at ss at
       105 C, where the mean REF current falls, and R was raised to 280 ohm
       for the measured detector gain (design notes, sections 10.1 and
       10.2).
     - Spec row ``loop_pm`` (``loop_margin``) with the planted
       loop-filter resistor fault; ``make loop-plan``
   * - R32
     - A lock 18 ns after release left at most 61 bits in a 60 ns run.
     - major
     - The acquisition budget is 16 ns after release, and the run ends at
       60 ns.
     - ``make acquisition``
   * - R33
     - The static sink's gate followed VC and put about -1.5 mS on the net
       near crossover, leaving 29.8 degrees.
     - critical
     - Sink gate behind a 2 MHz to 7 MHz low-pass.
     - ``loop_margin``, net from the macro's AC run; ``make pump-dc``
