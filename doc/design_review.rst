.. ============================================================================
.. design_review.rst : review findings and the runs that cover them
.. ============================================================================

=======================
pilotpump design review
=======================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was shown with a failing case. The table gives the fix that
the design took and the run that covers it. Unless a row names another
run, every figure below comes from the signoff run of
``signoff/pilotpump.toml`` in the clean-clone CI run of commit f8249cb on
23 December 2026, the run that fills the README's results, with cp_core and
trim_dac simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A 20 pF, 400 kohm gate filter puts 16 nV/rtHz on each pump gate at
       100 kHz, and the floor reads about -95 dBc/Hz.
     - serious
     - Each gate filter is an 18.2 Mohm rhigh resistor into 61 pF of cmim
       plus the source gates. C x RC is 4.5e-14 F s at the fast hot corner
       with bcs passives and 8.2e-14 F s at typical. A bypass switch across
       each resistor is held on by a supply-ready detector and a 97 us
       delay.
     - noise bench at every corner, with each device's share, t_on, d, S_i
       and the operating-point VTUNE. The floor is -112.02, -112.25 and
       -111.85 dBc/Hz (tt, ss, ff) against -110. At tt the largest device
       shares are the ncas diode of cp_core (4.70 %) and the DOWN filter
       resistor (4.38 %). On the schematic of the first cut (signoff run of
       22 December 2026) the eight DOWN source units gave 6.1 % each at
       tt. Startup bench at every corner: 30.3 to 89.1 us against 2 ms.
   * - R2
     - 20 fC of switching charge, 10 ps of pulse skew and a 2 % code-16 error
       give 64 to 69 ps of static phase offset against the 50 ps lock row.
     - serious
     - Budgets of section 4.5 of the architecture. The pfd drivers align
       the UP and DOWN on-times at the switch gates within 7.27 ps at tt,
       2.65 ps at ss and 11.36 ps at ff, above the 5 ps budget at tt and ff
       (see the design notes, section 1.6).
     - gain bench, zero-error intercept -11.07, -13.76 and -16.15 ps (tt,
       ss, ff). Lock bench, mean phase error -10.86, -13.65 and -15.19 ps
       and peak 10.99, 13.73 and 15.38 ps, against 50 ps.
   * - R3
     - With only the filter on cpout, test mode leaves the sources to fight
       and the operating point sits near a rail.
     - serious
     - Every test-mode bench (trim, range, noise, startup, settle) holds cpout
       with a source through a 0 V sense source. Clocked benches set the
       filter nodes with .ic. Noise is taken at 0.6, 1.5 and 2.4 V.
     - noise bench prints the held VTUNE, 0.600 to 2.400 V at every corner.
       Startup bench runs at codes 14 and 18, with net currents of +3.2 and
       -4.8 uA at tt, and gives 52.9 us for both (ss 89.1, ff 30.3).
   * - R4
     - A 3.8 % threshold-driven pre-trim error trimmed at 27 C returns as
       3.4 uA at -40 C, and the residual reaches 4.9 uA against 4 uA.
     - serious
     - The 8:1 mirrors run from one iref diode, all bias mirrors at 0.43 to
       0.47 V overdrive with L = 12 um (read on the first cut's schematic),
       the pump sources at 240 to 300 um2 a unit.
     - trim bench, 30 mismatch samples at every corner, printing each
       sample's pre-trim error, code and residual. Pre-trim errors span
       -1.41 to +0.42 % over the 90 samples, and the mean less and plus
       3 sigma reaches -1.73 and +1.19 % at ss. The largest residual is
       0.35 % at tt, 0.42 % at ss and 0.35 % at ff, against 1 %.
   * - R5
     - The noise budget was set at d = 0.07 while t_on may reach 450 ps.
     - moderate
     - Budget at each corner's own on-time.
     - noise bench prints t_on, d, S_i and the floor together. The longest
       on-time, 507 ps (d = 0.103) at slow process, 3.0 V and 85 C, gives
       -110.58 dBc/Hz.
   * - R6
     - The simulation-time table contradicted its own rate.
     - moderate
     - Runs are priced from the measured rate, and the long benches start
       first.
     - run time of every bench and the measured rate, in section 6 of the
       README.
   * - R7
     - Loop figures misstated (1.57 MHz and 39.6 degrees, not 1.8 MHz and
       47 degrees).
     - moderate
     - The model computes the loop from the filter values.
     - pytest case ``test_loop_figures`` of ``make test`` in the CI run of commit bb790be (23 December 2026):
       1.57 MHz, 39.6 degrees, 3.7 dB and 6.73 ohm from the filter values.

2 Findings of the second review
===============================

A second reading of the plan and the specification, with nothing simulated,
gave three more cases. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - S1
     - The stacks were budgeted at slow process and cold, but saturation
       voltage rises with temperature. At slow process, 3.0 V, 85 C and
       VTUNE 2.4 V the PMOS stack has 0.6 V and the UP source may leave
       saturation.
     - serious
     - The stacks were sized at slow process, 3.0 V and 85 C. A first sizing
       left the PMOS cascode at 0.2 V against a 0.33 V saturation voltage
       there, so the cascodes were widened and the switches enlarged. On
       the schematic of the first cut the sources sat 0.08 V above their
       saturation voltage at that point, a figure that the sign-off runs do
       not print.
     - project rows ``vtune_range_slow_hot`` and ``cp_noise_slow_hot`` (slow
       process, 3.0 V, 85 C) in every signoff run: 0.38 % against 3 % and
       -110.58 against -110 dBc/Hz in the CI run, on the extracted core.
   * - S2
     - The 50 uA reference diodes of the 8:1 mirrors sat in bias_gen, so
       cp_core held only half of each mirror and could not be drawn
       common-centroid.
     - serious
     - Both reference legs, with their cascodes, are in cp_core. Their gates
       leave as pgate_raw and ngate_raw for the filters in bias_gen and come
       back filtered as pgate and ngate.
     - held by the netlist and by the common-centroid arrays of
       layout/cp_core.py. cp_core's own configuration holds each mirror's
       ratio in the CI run: at most 0.39 % against 2 %.
   * - S3
     - A trim code change reaches the pump through the slow gate filter, and
       a tester that reads 0.5 ms later picks the wrong code.
     - serious
     - The production trim waits five time constants of the slowest filter
       (10 ms) after every code change.
     - settle bench steps the code from 16 to 26 in a transient at every
       corner; project row ``trim_settle`` holds the settling time to the
       tester's wait: 4.64, 7.30 and 2.77 ms (tt, ss, ff) against 10 ms.

3 Findings on the first cut
===========================

Findings U1 to U4 are those of the review of the updated plan (Design
review of the pilotpump plan, section "Review of the updated plan").
Rows P1 to P7 are repairs that the first cut's own results called for.
The table below gives each with its fix and the run that covers it. "The
CI run" is the signoff run of every configuration in the clean-clone CI
of commit f8249cb on 23 December 2026 named in section 2 of the README,
with cp_core and trim_dac simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - U1
     - The spur budget had no line for the edge-charge doublet, and the
       model's comparison with the transistors cannot see it.
     - serious
     - Architecture section 4.5 gains the 50 fC doublet line. The model
       takes each edge's charge from block runs.
     - model bench rows ref_spur, ref_spur_stretch and edge_doublet in the CI run of commit bb790be (23 December 2026):
       worst spur -93.2, -90.9 and -94.8 dBc (tt, ss, ff) against -75, at
       VTUNE 0.6, 2.4 and 0.6 V and +3 %, and largest doublet 24.9, 29.6
       and 23.3 fC against 50 fC. Charge-compensation devices added where
       the uncancelled charge exceeded 50 fC (design notes, section 1.8).
       Planted fault ``compensation_gate`` caught by edge_doublet. Code-16
       spur against the lock bench in the goals spur_agreement.
   * - U2
     - Trim bits 20 % heavy pass a bound on each step, yet a die at
       +24 uA keeps 2.4 uA after trim.
     - serious
     - trim_dac is bounded by I(code) - I(16) against its nominal value at
       every code. The procedure walks from the prediction until the
       reading changes sign and keeps the better bracketing code.
     - trim_dac's own row ``step_error`` in signoff/trim_dac.toml, 30
       samples at every corner: at most 0.090 step against 0.25 in the CI
       run. pytest cases with steps 20 % heavy and 20 % light and offsets
       of either sign (tests/test_trim.py).
   * - U3
     - A die needing +32.4 uA of correction kept 2.4 uA at code 31 and
       passed.
     - moderate
     - Any die whose best reading is above 1 uA is rejected, at any code.
     - pytest cases beyond each end of the range (+40, -40, +32.4 and
       -34.4 uA) and inside it (best reading 2 uA).
   * - U4
     - The noise budget left source flicker only the margin.
     - moderate
     - S_i is measured with flicker at every corner and at slow process,
       3.0 V and 85 C. The on-time at slow-hot was not brought nearer
       400 ps (design notes, section 2.6).
     - ``cp_noise`` and ``cp_noise_slow_hot`` in the CI run, on the
       extracted core: -112.02, -112.25 and -111.85 dBc/Hz (tt, ss, ff)
       and -110.58 dBc/Hz at slow process, 3.0 V and 85 C.
   * - P1
     - A tester read of sample 1 at ss_3v0_m40c sat 4.9 uA off the DAC law.
     - serious
     - The false point came from a floating node between two off devices
       of the power-on inverter and from loose tolerances. The inverter
       uses single long devices, the tester carries tight tolerances and
       rejects any point whose filtered gates sit more than 20 uV from
       their raw gates. The trim and range benches print each sample's
       current at code 16 and around the trimmed code, with its departure
       from the DAC law. A VTUNE point that no DC analysis reaches is read
       by a slow transient from the settled point at the tester's VTUNE.
     - ``trim_residual`` in the CI run: 0.35, 0.42 and 0.35 % over 30
       samples, worst DAC departure 0.063 step. ``vtune_range_samples``
       in the CI run: every one of 30 samples read, at most 0.54 %, with
       three points of sample 15 read by the transient. ``make mismatch``
       on the extraction (design notes, section 3.2): worst DAC departure
       0.116 step and range 0.60 % over 200 samples.
   * - P2
     - Two ways of reaching a tester point differed by 0.17 uA.
     - serious
     - Every tester point of every sample is reached a second way, by a
       temperature sweep in steps of 5 C or less.
     - project row ``tester_reach`` in the CI run: at most 0.00007 uA
       over 90 samples.
   * - P3
     - A 10 Tohm shunt on every node hid a singular start of the lock
       bench.
     - moderate
     - The start sat between the two stable states of the phase
       detector's latches. The lock bench starts them cleared by a
       nodeset and carries no shunt.
     - lock bench at ss_3v0_m40c without the shunt (signoff sim on the
       schematic before the pfd changes of section 2.6 of the design notes,
       22 December 2026): 7.06 ps. ``lock`` in the CI run, on the extracted
       core: 10.99, 13.73 and 15.38 ps (tt, ss, ff).
   * - P4
     - Thin margins on the dead-zone rows and the slow-hot floor before
       drawing.
     - moderate
     - Faster UP switch-gate driver, softer DOWN driver and a 2.0 kohm
       reset delay (design notes, section 2.6). The -111 dBc/Hz aim at
       slow-hot is not reached (-110.58 dBc/Hz in the CI run).
     - gain bench on the schematic of the final pfd, before the layout
       (signoff sim, 22 December 2026): 6.71 and 5.49 % (tt), 5.74
       and 4.70 % (ss), 7.35 and 6.03 % (ff). ``deadzone_lead`` and
       ``deadzone_lag`` in the CI run, on the extracted core: 3.93 and
       2.52 % (tt), 3.06 and 3.33 % (ss), 6.07 and 0.73 % (ff).
   * - P5
     - The production trim kept the best of three codes and rejected only
       at the range ends.
     - serious
     - The walk to the sign change and the 1 uA reject of U2 and U3.
     - tests/test_trim.py in ``make test``, and ``trim_residual`` in the
       CI run.
   * - P6
     - Seven decks wrote out the macro's supplies, bias, test and trim
       sources.
     - minor
     - One include, benches/include/macro_fixture.sp, holds them and the
       macro instance for every macro bench and the tester.
     - every macro bench of the CI run.
   * - P7
     - The architecture's 10 mV buffer offset between dummy and cpout had
       no row; the first cut read 8.5 mV sigma at typical.
     - serious
     - A larger bottom mirror and NMOS input pair in the buffer
       (design notes, section 2.3).
     - project row ``buffer_offset``, 30 samples at every corner (signoff
       sim on the schematic, before the layout, 22 December 2026): 5.92 mV
       (tt, 29 samples), 5.87 mV (ss) and 6.15 mV (ff). In the CI run, on
       the extracted core, the offset after trim reads 10.17, 9.15 and
       11.07 mV, all sample 18, against 10 mV. The row is open in
       signoff/pending after three attempts (design notes, section 2.3).

4 Findings on the drawn core
============================

Findings V1 to V4 are those of the review of the drawn core (Design review
of the pilotpump plan, section "Review of the drawn core"). Row W1 is a
repair of the documents that the same review asked for. The table below
gives each with its fix and the run that covers it, and "the CI run" is
that of section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - V1
     - At ss_3v0_m40c about one mismatch sample in 30 has VTUNE points at
       0.7 to 0.9 V where the DC analysis ends with por 2.80 V below its
       resistor's other end, so the sample had no range figure.
     - serious
     - A point that no DC analysis reaches is read by a slow transient
       from the settled point at the tester's VTUNE. After the DC sweep,
       two ramps of the VTUNE source at 10 V/s from that point read the
       whole range a second way (design notes, section 2.5).
     - ``vtune_range_samples`` in the CI run: every one of 30 samples
       read, at most 0.54 %. Project row ``range_ramp`` holds the two ways
       within 0.05 uA for 30 samples at every corner in every signoff run.
       In the second mismatch draw of 30 samples at ss_3v0_m40c with the
       ramp (signoff sim, 23 December 2026) it reads 0.009 to 0.021 uA,
       and on sample 15 of the CI draw 0.012 uA.
   * - V2
     - The spur cross-check cannot be judged where the lock run does not
       resolve the fundamental, near -100 dBc.
     - moderate
     - The lock bench is to give the spur from the pump current and from
       the VTUNE ripple, and the comparison passes within 2 dB or with
       both at or below -100 dBc.
     - goals spur_agreement in the CI run of commit bb790be (23 December 2026): model -100.9, -99.7 and
       -105.1 dBc against the lock bench's -106.2, -100.4 and -105.8 dBc
       (tt, ss, ff). Both at or below -100 dBc at tt, within 0.8 dB at
       ss and ff. The lock bench's two ways read -106.2 and -106.9 dBc at
       tt in the CI run of commit e93baaf, whose lock figures are the same.
   * - V3
     - The static phase offset checks the model's edge charges from a
       second side.
     - moderate
     - The model is to give its static phase offset beside the gain
       bench's intercept and the lock bench's mean phase error.
     - goals offset_agreement and offset_benches in the CI run of commit bb790be (23 December 2026): model
       -10.76, -10.41 and -9.72 ps, gain intercept -10.36, -9.90 and
       -8.89 ps, lock mean -8.63, -10.14 and -8.37 ps (tt, ss, ff), worst
       gap of the model 2.12 ps against 3 ps, and of the two benches
       1.73 ps against 2 ps.
   * - V4
     - The dead-zone rows were unread at fast process, 3.6 V and -40 C,
       where the on-time is shortest (320 ps).
     - moderate
     - ``make crossings`` runs the gain bench at that crossing as well.
     - gain bench at ff_3v6_85c with ``--at temp=-40`` on the extraction
       (signoff sim, 23 December 2026, design notes section 3.1): slope
       78.16 nA/ps, local slopes 1.74 % (leading) and 1.84 % (lagging)
       against 10 %. No project row was needed. The same run of commit
       bb790be, after the compensation devices, read 79.78 nA/ps, 9.28 %
       and 2.27 % (design notes, section 3.1).
   * - W1
     - Figures in the design notes and the README came from earlier
       designs without saying so, for example zero-error intercepts of
       -1.42, -2.75 and -6.17 ps where the present design reads -11.07,
       -13.76 and -16.15 ps.
     - minor
     - Every figure that describes the present design was brought to the
       CI run of commit f8249cb, and every other one names the design it
       was measured on.
     - the CI run of commit f8249cb, read against the design notes, the
       README and this table.

5 Findings on the model and the compensation devices
=====================================================

The model, its bench and the compensation devices of commit e93baaf were
read by a reviewer with no part in them, by reading and hand calculation
only (M1 to M6). M7 was found by the lock runs at the ends of the VTUNE
range that M3 asked for. The table below gives each finding with its fix
or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - M1
     - The spur goal passes any model figure at or below -100 dBc, so at tt
       the model (-116.5 dBc) and the lock bench (-106.2 dBc, two ways
       within 0.7 dB) can differ by 10 dB.
     - moderate
     - none to the goal, whose floor is that of section 5.3 of the
       architecture. With the pairs timed at their gates (M6) the model's
       code-16 spur reads -100.9, -99.7 and -105.1 dBc at tt, ss and ff
       against the lock bench's -106.2, -100.4 and -105.8 dBc. Where the
       lock bench resolves the spur, at VTUNE 2.4 V, the model reads
       7 dB low (M7).
     - the goals spur_agreement in the CI run of commit bb790be (23 December 2026).
   * - M2
     - The model is compared with a curve taken with cpout held. The gain
       bench with the filter reads 2.06 uA lower at 500 ps.
     - moderate
     - The gain bench starts its filter settled for each phase error,
       which moved the slope at tt from 78.38 to 79.18 nA/ps. A run with
       C1 doubled read 79.59 nA/ps, so charge shared with C1 is not the
       cause either. The remaining 3.4 % between the held curve and the
       loaded bench is open (design notes, section 2.9).
     - gain_slope in the CI run of commit bb790be (23 December 2026), and
       a signoff sim run of the gain bench with C1 doubled in a scratch
       copy (23 December 2026).
   * - M3
     - The offset and spur comparisons run at VTUNE 1.5 V only. At 2.4 V
       the model's static offset is -48.5 ps at code 16.
     - moderate
     - ``make lock-ends`` runs the lock bench with the VCO centred at
       VTUNE 0.6 and 2.4 V. At tt the mean phase error reads -22.27 and
       -46.26 ps against the model's -24.53 and -48.78 ps, the same
       2.2 ps apart as at 1.5 V, and the peak 23.12 and 46.38 ps.
     - ``make lock-ends`` at tt (23 December 2026). ss and ff were not run.
   * - M4
     - The planted fault is caught by 0.1 dB at tt.
     - moderate
     - The fault now fails the edge_doublet row, which holds the model's
       largest edge-charge doublet to the 50 fC of section 4.5 of the
       architecture. It reads 155.9 to 163.6 fC over the corners. Under
       the fault the reference spur read -74.87, -74.20 and -75.14 dBc at
       tt, ss and ff, and -75.89 and -75.49 dBc at tt and ss once the
       pairs were timed at their gates, so the old aim would have missed.
     - fault compensation_gate in the CI run of commit bb790be (23 December 2026).
   * - M5
     - The model bench and its fault rerun take about 110 CPU minutes.
     - moderate
     - none to the bench. It took 378 to 435 s of CPU a corner beside
       ten other runs on eight cores. The 950 to 1149 s of the CI run of
       commit 859cb3f were read while other long runs shared the
       machine. The CI time is set by the lock bench, which starts after
       the 90 trim runs (README, section 6).
     - README, section 6.
   * - M6
     - On-time and width difference are taken at the up/upb and dn/dnb
       crossings, 37 ps shorter than at the switch gates, so the model's
       floor is about 0.4 dB optimistic.
     - minor
     - The model bench times each pair where its output switch's gate
       crosses half the supply, as the noise bench does. At tt the model's
       floor reads -111.92 dBc/Hz against -112.02 from the noise bench.
     - cp_noise and the model's floor in the CI run of commit bb790be (23 December 2026).
   * - M7
     - At VTUNE 2.4 V in lock the spur reads -89.30 dBc from the pump
       current and -89.58 dBc from the VTUNE ripple, while the model's
       code-16 spur there is -96.29 dBc.
     - moderate
     - The model bench reads the edge profiles from a cycle at the
       static offset that the model predicts at each VTUNE, and the
       model places each pair's start and end where they were read
       (design notes, section 2.9). On the present design the model's
       code-16 spur at 2.4 V reads -98.22, -94.54 and -101.22 dBc at tt,
       ss and ff against -98.70, -94.96 and -101.17 dBc from the lock
       bench's pump current.
     - ``make lock-ends`` and ``make lock-worst`` at every corner
       (24 December 2026, design notes, section 3.3), not covered in CI.

6 Findings on the signed-off design
===================================

With every row met on the extracted core, the design and a clean-clone CI
run were read again at the corners, the crossings and the ends of the
VTUNE range (findings K1 to K6). The table below gives those that the
present design answers, with their fixes and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - K1
     - In lock at tt the mean phase error was -22, -10 and -46 ps at
       VTUNE 0.6, 1.5 and 2.4 V at code 16, with a peak of 46.4 ps at
       2.4 V against the lock row's 50 ps. ss and ff were not run at the
       ends.
     - serious
     - Steering pairs and compensation devices at half width (30 and
       10 um, 15 and 5 um), which halves the channel charge that the UP
       switch leaves on cpout at 2.4 V, the DOWN pass gate at 2.1/3.7 um
       for the 0.6 V end, the UP clear device at 17 um for the part common
       to every VTUNE, and the reset resistor at 3.3 um to keep the
       slow-hot on-time (design notes, section 2.10). The model's offset
       reads +1.19, 0.00 and -8.64 ps at tt, +0.11, -7.06 and -9.80 ps at
       ss and +1.70, +2.44 and -2.64 ps at ff (0.6, 1.5 and 2.4 V).
     - project rows offset_model_600, offset_model_1500 and
       offset_model_2400 in the CI run of commit 14329ef (24 December
       2026). ``make lock-ends`` at every corner (24 December 2026):
       mean within 10 ps, peak at most 9.42 ps.
   * - K2
     - At 2.4 V in lock at tt the spur read -89.3 dBc from the pump
       current against -96.3 dBc from the model, which read its edges at
       zero error while the loop sat 46 ps from it.
     - serious
     - The model bench reads the edges from a cycle at the static offset
       that the model predicts at each VTUNE, and places each pair's start
       and end where that cycle had them. At each end it also finds the
       trim code nearest the 3 % residual of the worse sign. The six
       worst-case lock runs lie within 1.6 dB of the model, and the worst
       of them (-93.79 dBc at ss and 2.4 V) within 1.2 dB of the model's
       worst spur at ss (-92.60 dBc).
     - ``make lock-worst`` at every corner (24 December 2026, design
       notes, section 3.3), and the pytest case of edges read at a known
       offset. Not covered in CI.
   * - K4
     - 57.2 degrees at the pairs' hand-over, fast, 3.0 V, -40 C.
     - moderate
     - Switch gates 80 mV apart hold the input gm within 3.4 %. The worst,
       61.0 degrees at 2.4 V, stays below 63.
     - buffer_phase_margin_fast_cold in CI
   * - K6
     - CI took 47 to 50 minutes on an idle machine and 284 CPU minutes,
       which a two-core machine would run past its 120-minute limit.
     - serious
     - The locked rows start the longest benches first. The tester
       reaches each point the second way from a warm start and keeps its
       decks loaded, the noise, supply and stability decks drop steps that
       no figure reads, and the compensation fault reruns the edges bench
       alone. The trim bench's run time fell from 117.3 to 52.1 minutes and
       the bench total from 262.1 to 158.7 minutes.
     - the clean-clone CI run of commit 14329ef (24 December 2026):
       25.3 minutes on eight cores and 178 CPU minutes, and that of commit
       c19509f: 27.1 minutes and 190 CPU minutes for the same figures, so
       the CPU target is met with no margin (README, section 6).
