.. ============================================================================
.. design_notes.rst : departures from the plan and design failures
.. ============================================================================

======================
pilotpump design notes
======================

1 Departures from the architecture
==================================

1.1 Reference legs in the pump core
-----------------------------------

The 50 uA reference leg of each 8:1 mirror (one source unit and its cascode)
is placed in cp_core, in the same array as the eight output units. The
architecture put these diodes in bias_gen, which is never drawn, so the
mirrors could not have been laid out common-centroid. bias_gen now sinks the
UP reference current from ``pgate_raw`` and runs the UP filter from it to
``pgate``. trim_dac sources the DOWN reference current into ``ngate_raw``,
and bias_gen runs the DOWN filter from it to ``ngate``.

1.2 Cascode biases from diodes in the core
------------------------------------------

The cascode gates ``pcas`` and ``ncas`` are set by one diode each inside
cp_core, fed with 12.5 uA from bias_gen. Each diode is sized so that its
extra overdrive over the cascode leaves the sources 0.25 to 0.3 V, just above
their saturation voltage, at every corner. That range was read on the
schematic of the first cut, before the layout, and the sign-off runs of the
present design do not print it. Keeping the diodes beside the cascodes lets
them track process and temperature.

1.3 Trim DAC cascode pin
------------------------

bias_gen and trim_dac share one more pin than the architecture shows,
``daccas``. bias_gen sinks 12.5 uA from it and trim_dac's PMOS stack there sets
the gate of the DAC cascodes.

1.4 Gate filters and the tester's wait
--------------------------------------

Each gate filter is an 18.2 Mohm rhigh resistor into eight 7.6 pF cmim
capacitors, 68 pF with the source gates. C x RC is 4.5e-14 F s at the fast
hot corner, where rhigh is 25 % low at bcs and a further 13 % low at 85 C,
and 8.2e-14 F s at typical. The time constant is 1.24 ms at typical and
1.97 ms at the slow cold corner, longer than the 0.7 ms that the architecture
gives as an example. The production tester therefore waits 10 ms after every
code change.

The UP filter resistor has its body terminal on vdda, as it is drawn over an
n-well tied to vdda. With the body on vss, its capacitance to substrate moved
``pgate`` by 3.7 mV for every volt of supply rise after the bypass released.

1.5 Bypass at power-up
----------------------

A switch across each filter resistor is held on at power-up. It is released
97 us (typical) after a supply-ready detector, two PMOS diodes in series
against a 75 % sink, finds the supply above 2.27 to 2.68 V. The delay
comes from a 12.8 Mohm rhigh resistor into 7.6 pF of cmim, followed by an
inverter of single long devices (1/20 um). The threshold range was read on the
schematic of the first cut, and the sign-off runs of the present design do
not print it.

1.6 On-time and width difference
--------------------------------

The on-time at zero phase error runs longer than the architecture's window
of 250 to 450 ps at slow process and 85 C, so that the dead-zone rows hold
at the fast corner (sections 2.4 and 2.6). The noise bench of the
clean-clone CI run of commit f8249cb (23 December 2026), with cp_core and
trim_dac simulated from their extraction, gives the figures in the table
below, with S_i at the worst VTUNE, 0.6 V, at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_on (ps)
     - d
     - Width difference, UP less DOWN (ps)
     - S_i at 100 kHz (A^2/Hz)
     - Floor (dBc/Hz)
   * - tt, 3.3 V, 27 C
     - 398
     - 0.081
     - -7.27
     - 1.53e-22
     - -112.02
   * - ss, 3.0 V, -40 C
     - 429
     - 0.087
     - -2.65
     - 1.35e-22
     - -112.25
   * - ff, 3.6 V, 85 C
     - 375
     - 0.076
     - -11.36
     - 1.69e-22
     - -111.85
   * - ss, 3.0 V, 85 C
     - 507
     - 0.103
     - 0.31
     - 1.68e-22
     - -110.58

The noise row holds at the longest on-time, because S_i there stays below
the 2.16e-22 A^2/Hz that the architecture budgets at d = 0.092.

The width difference is measured at the switch gates. It is within the
5 ps of the architecture's static-offset budget at ss, -40 C and at ss,
85 C, but not at tt (-7.27 ps) or at ff (-11.36 ps). The charge that the
pulses move is what the static offset depends on. In the same CI run the
gain bench's zero-error intercept is -11.07, -13.76 and -16.15 ps (tt, ss,
ff), and the lock bench reads a peak phase error of 10.99, 13.73 and
15.38 ps and a mean of -10.86, -13.65 and -15.19 ps, against the 50 ps
row. On the schematic of the final pfd, before the layout (signoff sim,
22 December 2026), the intercept was 0.25, -2.67 and -3.16 ps and the lock
bench at tt read a peak phase error of 0.62 ps and a mean of -0.49 ps.

1.7 Pump core layout
--------------------

cp_core is drawn by ``layout/cp_core.py`` (``make layout``) from the PDK's
pmosHV, nmosHV, cmim, ntap1 and ptap1 PCells and strapped by hand on Metal1
to Metal3. The cell is 22750 um2. The picture below is made by
``tools/render_layout.py``.

.. image:: cp_core_layout.png
   :width: 400

Each mirror is one array of rows. A row is one PCell of 22 fingers in one
diffusion: a dummy pair at each end, four output pairs, the reference pair
and four more output pairs. The two fingers of a pair share a drain column,
and every finger has a finger of the same length on both sides. The UP array
has three rows of 20 um fingers and the DOWN array two rows of 25 um
fingers, so each unit is one finger pair in every row. The reference pairs
stand in the centre column, which puts the centroids of the reference and of
the outputs on the array centre in x and y. Dummies have gate, source and
drain on the supply.

The source strap of each row is Metal2, 9.2 um (UP) and 11.2 um (DOWN)
wide, fed at the row centre by a 6 um Metal3 trunk that carries the whole
array current. With 103 mohm per square for Metal2, the mean output source
sits about 4.5 uV (UP) and 9 uV (DOWN) from the reference source, against the
50 uV of the architecture. These are hand estimates, because the extraction
holds capacitance only.

Each steering pair is one PCell whose drain columns alternate between
``cpout`` and ``dummy`` pair by pair, three pairs a side in the UP switch and
one in the DOWN switch. The two fingers beside a drain column always belong
to one device, so a finger-by-finger interleave would need broken diffusion
and a longer tail. The output half takes its gates from a poly bar above the
row and the dummy half from one below. The cascode's drain columns and the
switch's source columns share one Metal2 strap, under 25 um long.

ptap1 strips run between the DOWN rows and tie to vss only. ntap1 strips,
1 um wide, run between the UP rows and tie to vdda, because the PDK's
latch-up rule LU.a asks for an n-well tie within 20 um of every PMOS.

The table below gives the capacitance that Magic extracts on the nodes of
the two stacks (``signoff extract``, build/extracted/cp_core.spice), beside
the wire loads that the schematic carried before. Most of it couples a node
to the other terminals of its own devices, because the source and drain
columns of a multi-finger device run side by side over the whole finger.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted (fF)
     - Of it to vdda and vss (fF)
     - Former wire load (fF)
   * - uptail
     - 49.2
     - 1.8
     - none
   * - dntail
     - 23.8
     - 1.1
     - none
   * - upmid
     - 219
     - 94
     - 24
   * - dnmid
     - 172
     - 69
     - 24
   * - pgate
     - 354
     - 261
     - 30
   * - ngate
     - 393
     - 303
     - 30

The schematic had no wire load on the tail nodes, so the architecture's tail
budget of 1.5 times that load cannot be applied as written. Against the
24 fF of the mid nodes (36 fF), dntail meets it and uptail does not. Of the
49 fF on uptail, 25 fF couples to the source columns of the 16-finger
cascode (``upmid``), 7 fF to its gates (``pcas``) and 12 fF to the switch
drains. The gain and noise benches of the macro on this extraction, with
trim_dac from its own extraction and the other blocks as schematics, give
the figures in the table below (clean-clone CI run of commit f8249cb,
23 December 2026). The lock figures of the same run are given in
section 1.6. Every row of the macro that has a bench holds in that run at
every corner, except the buffer offset (section 2.3).

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope (nA/ps)
     - Local slope, leading (%)
     - Local slope, lagging (%)
     - Intercept (ps)
     - Noise floor (dBc/Hz)
   * - tt, 3.3 V, 27 C
     - 78.85
     - 3.93
     - 2.52
     - -11.07
     - -112.02
   * - ss, 3.0 V, -40 C
     - 79.36
     - 3.06
     - 3.33
     - -13.76
     - -112.25
   * - ff, 3.6 V, 85 C
     - 78.53
     - 6.07
     - 0.73
     - -16.15
     - -111.85

The effect of the extraction alone was measured on the first cut, before
the pfd changes of section 2.6, with cp_core extracted and every other
block, trim_dac included, as a schematic (``signoff sim``, one corner a
run, 22 December 2026). Against the schematic signoff run of that day, the
dead zone was about halved, the slope was about 1 % lower and the
zero-error intercept moved by 10 to 13 ps and changed sign at every corner.
The peak phase error in lock went from 9.6 to 3.2 ps at typical and from
6.6 to 5.2 ps at the slow corner. Transient benches ran 40 to 50 % longer
on that extraction (lock 16 to 17 minutes a corner, gain 9 to 11), because
every finger is a device of its own.

The cell's own configuration, ``signoff/cp_core.toml``, runs DRC, LVS and
one row on the extraction, mirror_ratio (``benches/cp_core/mirror.sp``). Its
run in the CI run of commit f8249cb gives the worst ratio errors in the
table below, each over cpout and dummy held at 0.6, 1.5 and 2.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - UP mirror (%)
     - DOWN mirror (%)
   * - tt, 3.3 V, 27 C
     - 0.026
     - 0.364
   * - ss, 3.0 V, -40 C
     - 0.026
     - 0.308
   * - ff, 3.6 V, 85 C
     - 0.039
     - 0.390

1.8 Charge compensation on cpout
--------------------------------

Each output switch takes part of its channel charge from cpout when it
turns on and returns it at the reset. The charge grows with the switch's
overdrive, so at VTUNE 2.4 V the UP switch dominates and at 0.6 V the DOWN
switch, and the two no longer cancel. On the extraction at tt the model
bench of the time read 72 fC of uncancelled edge charge at 2.4 V (pairs
switched 2 ns apart) against the 50 fC of the architecture's spur budget
(section 4.5), and a worst spur of -79.9 dBc. cp_core now carries beside
each steering pair a device of half its output switch's width with drain
and source on cpout, driven from the opposite input (xupcomp, 30/0.45 um on
up, xdncomp, 10/0.45 um on dnb). It turns off as the switch turns on and
gives back the charge that the switch takes. On the schematic at tt
(signoff sim with ``--schematic``, 23 December 2026) the worst spur moved
from -76.2 to -82.9 dBc, and to -78.8 dBc with quarter-width devices.
Scaling the up and dnb drivers by 1.5 for the extra load raised the
lagging local slope from 3.4 to 7.2 %, so the drivers were kept. In the CI
run of commit e93baaf the charge with both pairs switching together is at
most 30 fC (reset at 2.4 V, tt) and the worst spur is -89.2 dBc. The
leading local slope at ff rose from 6.07 to 8.67 % against 10 %, and the
worst buffer offset fell from 11.07 to 8.23 mV.

Both pairs and both compensation devices were later halved (30 and 10 um
pairs, 15/0.45 um on up and 5/0.45 um on dnb) to hold the static offset
over the VTUNE range (section 2.10).

2 Design failures
=================

Each failure below was met in simulation. The cause is given first, then
the fix.

2.1 cp_core
-----------

- PMOS cascode out of saturation at slow process, 3.0 V, 85 C and VTUNE
  2.4 V. A 120/0.6 um cascode needed 0.33 V and had 0.2 V. The cascodes were
  widened to 320/0.45 um (PMOS) and 160/0.45 um (NMOS) and the switches to
  60 and 20 um, which leaves every device of both stacks in saturation there
  with ideal biases.
- Sources in triode with the first cascode-bias diodes (3 um PMOS, 2 um
  NMOS): the NMOS source had 0.19 V against 0.19 V of saturation voltage.
  The diodes were resized to 6.5 and 2.5 um.

2.2 bias_gen and trim_dac
-------------------------

- The DAC cascode bias sat at 0.40 V at slow process, because the PMOS
  cascodes in the vdda well gain about 0.5 V of source-gate voltage from body
  effect. The DAC diode got its own cascode and the bias mirror runs at low
  overdrive. On the schematic of the first cut ``daccas`` then read 0.84 V
  at slow process.
- The first supply-ready detector tripped at about 1.3 V, on one PMOS
  source-gate voltage. On a 1 ms ramp the bypass released at 1.6 V and the
  net current was still 73 uA off at 2.5 ms.
- The second detector, a cascoded sink against a 75 % threshold, tripped at
  about 1.75 V, because such sinks keep 75 % of their current down to 0.4 V.
  Two PMOS diodes in series now set the threshold, at 2.27 to 2.68 V on
  the schematic of the first cut.
- The UP filter resistor's capacitance to substrate pulled ``pgate`` after
  the release (see 1.4). Its body terminal moved to vdda.
- The Schmitt trigger drew 140 uA of crowbar current. Longer devices cut it
  to about 12 uA.
- A trim-step transient with 1 to 10 us edges stopped with "timestep too
  small" at node iref. The bias bench uses 10 ns trim edges.
- The Schmitt trigger on the delay node folded the DC solution path, and in
  some mismatch samples gmin stepping lost the operating point of the whole
  macro. Its feedback devices were removed, which leaves a stacked
  inverter of long devices.

2.3 replica_buffer
------------------

- Direct Miller compensation into the output gates gave 37 degrees and
  8.7 ns of ringing, with the output and folding poles near the crossover.
  The Miller current is returned through the cascodes.
- Cascode compensation at 40 uA oscillated near 330 MHz after a step while
  the AC phase margin read 70 degrees. The Miller current cut the cascodes
  off. They now carry 140 uA, with a smaller Miller capacitor and a larger
  decoupling capacitor.
- At VTUNE 0.6 and 2.4 V only one input pair conducts, which halved the
  bandwidth (recovery 6 to 10 ns). A current switch hands the tail from one
  pair to the other, and both pairs run in moderate inversion.
- An output resonance left a ringing tail above 5 mV. A 60 ohm rppd resistor
  damps the decoupling capacitor.
- Bias nodes were kicked by 20 to 70 mV. 0.6 pF bypass capacitors hold them.
- Input gm is 1.6 times higher cold than hot. A temperature-tracking tail was
  tried and dropped, because the slow and fast resistor corners cancel its
  benefit. The sizes balance hot recovery against cold phase margin.
- The class-AB output current ranged from 140 to 340 uA and took the fast
  corner at 2.4 V over its 0.8 mA budget. The class-AB stack densities were
  matched, a 1/64 tracking sink was added, and seven source units a side are
  used.
- Top cascodes in triode at the fast corner and the tail source out of
  saturation at slow process and 2.4 V. The output devices and bias diodes
  were resized and the switch widened to 80 um.
- With the NMOS pair's tail taken from the PMOS tail node, a low output
  starved the NMOS pair, and gmin stepping from a zero start followed that
  false branch. A quarter-size replica of the PMOS pair, driven from inp
  alone and fed by its own 20 uA source, now hands the same share of its
  tail to the NMOS pair. A 10 uA replica starved in the same way.
- The 3.75 pF capacitor behind 60 ohm let dummy move at each steering step.
  Dummy is now held by 12 pF of plain cmim and 10 pF behind 90 ohm, both to
  vss. Returned to inp, the arrays tracked closer, but the buffer's lag then
  moved charge into cpout, and the gain bench read 5 % more slope.
- The buffer offset between dummy and cpout read 8.5 mV sigma over 30
  samples at typical, against the 10 mV of the architecture for every
  sample. Turning the mismatch off in groups (the kit's mm_ok switch, in a
  scratch copy) gave 6.5 mV sigma from the bottom mirror (xmirl, xmirr,
  32/0.5 um at 180 uA) alone and 2.1 mV from every other device. Three
  mirror sizes were tried, each at the same W/L so that the fold nodes keep
  their headroom.

  1. 128/2 um gave 2.4 mV sigma over 25 samples at typical, but its gate
     capacitance put a pole near 100 MHz and the phase margin fell to
     64.2 degrees at typical and 61.5 degrees at the fast corner.
  2. 96/1.5 um gave 2.6 mV sigma over 21 samples at typical, with 68.4,
     68.8 and 63.1 degrees (tt, ss, ff). At the fast corner and VTUNE
     2.4 V, where only the NMOS input pair conducts, sample 21 still read
     12.5 mV (3.96 mV sigma there).
  3. The same mirror with the NMOS pair at 80/1 um in place of 40/0.5 um
     brought the worst of 30 samples to 6.15 mV at the fast corner and
     5.87 mV at the slow corner.

  The third is kept. A 32/2 um mirror with a longer ncas diode was also
  tried for headroom, and left the right cascode with 0.14 V across it.
- On the extracted core, in the CI run of commit a7ca346 on 22 December 2026,
  the trim bench read the offset after trim at VTUNE 0.6, 1.5 and 2.4 V over
  30 samples at every corner. The worst is sample 18 at every corner:
  10.17 mV (tt), 9.15 mV (ss) and 11.07 mV (ff), at VTUNE 0.6 V, against
  10 mV. The spread is 2.9 to 3.3 mV sigma at 0.6 and 1.5 V, where the NMOS
  pair leads, and 1.8 mV at 2.4 V. The extracted cells change the order of
  the random draws, so these 30 samples are not those of the schematic runs
  above. Turning mismatch off by groups on sample 18 (mm_ok, scratch copy)
  gave figures that cannot add up: each of four unrelated groups (steering,
  tails, class-AB stacks, bias) alone took the offset from 9.88 mV to under
  1.4 mV at typical and VTUNE 1.0 V, which points to the switch changing the
  draws of every later device. After the three attempts above, the row stays
  open in signoff/pending with this figure. A fourth attempt needs about
  2.4 mV sigma, from the top sources as well as the pair and the mirror,
  while the fast corner keeps its phase margin above 60 degrees
  (63.07 degrees in the CI run of commit f8249cb).
- The phase margin fell below 60 degrees where the input pairs hand over,
  at fast process and -40 C: 57.15 degrees at 3.0 V (VTUNE 1.825 V, idle)
  and 59.28 degrees at 3.6 V (2.125 V, sourcing), in runs of the stability
  bench over the whole VTUNE range before the change (``signoff sim`` at
  ff_3v6_85c with ``--at temp=-40``, 24 December 2026). The bench had read
  VTUNE 0.6, 1.5 and 2.4 V only, and none of them lies on the hand-over.
  Both pairs run in moderate inversion, where gm/Id rises as the current
  falls. With the pair switch and the replica switch on one gate at
  vdda/2, equal shares gave 22 to 25 % more input gm than one pair alone,
  and the unity-gain frequency rose from 68 to 89 MHz. Three changes were
  tried on the input gm, read by a DC sweep of both pairs' gm at eight
  corners and crossings.

  1. The replica switch at 10, 7 and 5 um in place of 20 um. The NMOS
     pair's share grew more slowly rather than later. At 10 um the rise
     fell to 0.7 to 7 %, but the gm dipped by up to 15 %, and at 3.6 V the
     NMOS pair had not taken the whole tail at 2.4 V (515 against 607 uS
     at ff).
  2. The replica switch's gate alone 40 to 120 mV above vdda/2. At 80 mV
     the rise was 3.5 % at most, with 566 uS left at 2.4 V at ff.
  3. The two gates 40 mV either side of vdda/2 at 3.3 V, from two 7.3 kohm
     taps of the reference divider. The rise is 3.4 % at most and the dip
     8 % at most, with 575 uS at 2.4 V at ff. 50 mV either side removed
     the rise and dipped 12 %.

  The third is kept. The worst margin of every corner and crossing now lies
  at VTUNE 2.4 V, idle, where only the NMOS pair conducts (section 3.1).
  There the loop reads about 10 degrees less than with the PMOS pair alone
  at nearly the same unity-gain frequency (61.6 degrees at 66.9 MHz
  against 72.2 degrees at 68.1 MHz at VTUNE 1.4 V, ff, 3.0 V, -40 C, idle,
  in ``make crossings`` of section 3.1), so the NMOS pair's path through
  the top cascodes sets the margin. It was not traced further, and the 63 degrees that the
  review of the signed-off design asks at every corner and crossing
  (finding K4) is not reached at 2.4 V with fast transistors cold or slow
  transistors with bcs passives.
- The operating point failed in a few of 54 loop cases of the first cut
  without a nodeset on dummy. The replica tail above removed the false
  branch behind those failures. The macro benches still start dummy at
  1.5 V with a nodeset.

2.4 pfd
-------

- A transistor-dominated reset delay varied by a factor of 2.0 between slow
  process at 3.0 V and 85 C and fast process at 3.6 V and -40 C, so the 250
  to 450 ps window could not be met there. The delay now takes most of its
  time from an rppd resistor into gate capacitance.
- A three-PMOS set stack gave a 276 ps state-node rise and corner-dependent
  width distortion. The set stack has two devices, and the flip-flops are
  disarmed from the slow delay node so that the set stack is off before the
  reset rises.
- A transmission gate driving the final driver gave 130 to 230 ps edges and
  crossings near half supply. Separate skewed drivers now produce the
  make-before-break crossings.
- The UP and DOWN on-time difference moved by up to 27 ps between slow and
  fast process, because the UP driver sees the PMOS gate load and the DOWN
  driver the NMOS gate load. The topology with the smallest drift (about
  4 ps) was kept and centred.
- Excess local gain near zero phase error, read by the dead-zone rows. The
  first full gain run at typical gave a local slope 14.0 % (reference
  leading) and 11.7 % (lagging) above the average slope, against 10 %.
  Splitting the output current by switch showed the cause. While the
  switch gates cross, the tail node of each steering pair rises by about
  0.2 V and then discharges into cpout over some 100 ps, so the current
  overshoots Icp early in every pulse. With a 340 ps on-time the pulses end
  before that overshoot has decayed, and each extra picosecond of width
  carries about 13 % more charge than Icp gives. Three attempts were made.

  1. Reset copies of both flip-flops, so that the reset gate no longer loads
     the state nodes, brought the excess from about 30 % to 15 %.
  2. Larger holding capacitors on dummy (2 pF, then 12 pF plain and 10 pF
     damped) brought it to 14.0 % and 11.7 %.
  3. Faster final drivers (2 to 3.5 times wider) and drivers skewed for more
     overlap at the crossing made it worse, 16 to 31 %, in a block deck of
     pfd and cp_core with cpout and dummy held at 1.5 V (not kept). Sharper
     gate edges raise the tail node further during the crossing.

  The fix lengthens the reset delay resistor from 1.9 to 3.2 um, about
  1.8 kohm, so that the overshoot has decayed before the pulses end. t_on
  rises from 340 to 392 ps at typical. The signoff run of 22 December 2026
  (schematic) reads 8.1 % and 6.3 % at tt, 6.8 % and 5.1 % at ss, and
  9.3 % and 7.1 % at ff (leading and lagging). The cost in noise and the
  on-time window are given in section 1.6.

2.5 Benches
-----------

- The production tester's reads at a corner's own temperature sometimes
  found no operating point from a cold start. Each read now starts from the
  solution at 27 C and reaches its temperature by a DC temperature sweep.
- The lock bench found no initial operating point at ss_3v0_m40c. The
  first cut covered this with a 10 Tohm shunt on every node. Without the
  shunt, the failing start ends with "trouble with node iref" and every
  node at NaN, and no node of the macro lacks a DC path (every internal
  node reaches a channel, a diode or a resistor). The cause is the two
  state latches of the pfd. With both clocks low and test low, each state
  node is held only by its keeper, and the latch has a stable state at
  either rail. Newton from a zero start sits between them, near the
  metastable point, where the Jacobian is close to singular at 3.0 V. In
  silicon the latch leaves that point within picoseconds, and any state it
  takes is cleared by the reset within one reference cycle, so it is a
  problem of the simulator only. The lock bench now starts both latches
  cleared with a nodeset on their state nodes and carries no shunt. The run
  of the lock bench at ss_3v0_m40c after the change, on the schematic
  before the pfd changes of section 2.6 and the layout, read a peak phase
  error of 7.06 ps, against 6.59 ps with the shunt.
- A tester read at slow process, 3.0 V and -40 C gave +3.63 uA at code 14
  for mismatch sample 1, between +0.77 uA at code 13 and -3.29 uA at code
  15, 4.9 uA off the DAC law. The DC solution was false, not the circuit.
  A replay of that read through the tester's session with ngspice's
  default abstol and vntol left pgate 0.96 mV below pgate_raw and ngate
  0.40 mV below ngate_raw, although only leakage flows in their 18.2 Mohm
  filter resistors at DC, and 1 mV on a source gate is about 5 uA. With
  abstol 1e-15 and vntol 1e-9 the same replay gives -1.2379 uA with both
  filters within 1 uV, on the DAC law. Tight tolerances were not the whole
  cure. A trim run of the first 46 of 200 samples at ss_3v0_m40c
  (schematic, stopped there) found two more false points with them:
  sample 11 read code 16 2.46 steps off the law at -40 C, and sample 4
  read +0.21 uA by the tester's operating point at 27 C but +4.21 uA when
  27 C was reached from 37 C. Both had a filtered gate about 1 mV from its
  raw gate. A dump of every node of sample 4 in both solutions showed the
  other difference, the node between the two series PMOS devices of the
  power-on inverter in bias_gen: 2.13 V in one solution and 0.01 V in the
  other. Once por is high both devices are off and the node floats, in
  silicon as in simulation. The inverter now uses one 1/20 um device on
  each side, which limits the crowbar current as the stacks did. With the
  node gone, sample 11 follows the DAC law (worst departure 0.11 step over
  48 samples). Sample 4 still reached the false point from 37 C, with the
  filtered gates 0.97 mV and 0.33 mV off and por 0.26 mV below its
  resistor's other end, all three behind rhigh resistors. A 6 ms
  transient started from the tester's point stayed there, and operating
  points at 17, 37, 85 and -40 C all have the gates within 6 uV of their
  raw gates, so the point reached from 37 C is the false one. The tester therefore rejects any point whose filtered gates
  sit more than 20 uV from their raw gates and reaches it again from
  another start. The trim bench prints the net current at code 16 and the
  codes around the chosen one, with each code's departure from the DAC law.
- A second way of reaching each tester point is run on every sample. The
  tester reads at 27 C by an operating point, and at a corner by a
  two-point temperature sweep from 27 C. The second way is a sweep in
  steps of 5 C or less (from 37 C down for a tester point). For sample 2
  at ss_3v0_m40c, code 14 read 4.206 uA by a plain operating point and
  4.374 uA by the sweep. The plain operating point had been taken at 27 C,
  because the tester's reset restores 27 C, and at -40 C both ways give
  4.374 uA. With the false-point check, the trim run of 48 samples at
  ss_3v0_m40c (schematic) reads the same current both ways at code 16 and
  the trimmed code, at the tester and at the corner, for every sample
  (tester_reach 0.00000 uA against 0.05). The project row tester_reach
  holds every sample of every corner to 0.05 uA.
- In the clean-clone CI run with the extracted core, the gain bench at
  ss_3v0_m40c found no initial operating point (every node NaN, "trouble
  with node iref"), the same singular start as the lock bench's, and
  printed no usable figure. The nodeset that clears the phase detector's
  latches now sits in one include, benches/include/latch_nodeset.sp, used
  by every clocked bench (acquire, gain, lock, noise, supply). With it the
  gain bench at ss_3v0_m40c finds its operating point by dynamic gmin
  stepping.
- Moving the benches onto one fixture include first gave a false tester
  read. The trim pins carried their levels in PWL sources (for the code
  step of the settle bench), and a plain operating point that fails its
  gmin and source stepping falls back to a transient operating point,
  which uses each source's time-zero value. The read at code 13 of sample
  1 at typical came back as the code-16 current. Each pin's level now sits
  in a plain DC source, with its ramp and code step in a second source in
  series.
- The first cut kept block decks under benches/blocks. They ran only under
  a local harness that set the supply and the models, and the buffer loop,
  pfd gain, pfd acquisition and bias startup decks measured what the
  stability, gain, acquire and startup benches measure on the macro. They
  were removed.
- The gain bench ran past its 30 minute time-out in CI at every corner. Its
  six transients of 15 cycles with a 1 ps step took 28 minutes of CPU at
  typical. A 3 ps step over cycles 3 to 9 gives the same 5 to 25 ps
  difference within 0.2 % and takes about 6 minutes.
- The lock bench took more than 15 CPU minutes at typical with ngspice's
  default 5 ps step cap, above the architecture's 15 minute limit a run. A
  20 ps cap gives the same peak and mean phase error within 0.01 ps and
  takes about 10 minutes.
- On the extracted core, before trim_dac's cascodes were redrawn, the
  gain bench took 24.6 CPU minutes at typical, and the lock bench at
  typical passed its 30 minute time-out. A 100 ns
  run of the lock bench spent 117 of its 145 s loading devices, over 8179
  time points, half of them at the 20 ps cap between the clock edges. The
  gain bench now caps its step at 10 ps. On the extraction at typical, the
  difference between its 5 and 25 ps points reads 1.6402 uA with a 1 ps
  cap, 1.6422 with 3 ps, 1.6379 with 10 ps and 1.6407 with 20 ps, and a
  run takes 7.3 minutes at typical on an idle machine (at most 10.4 in a
  CI run with eight runs at a time). A tighter truncation tolerance (trtol 1) moved the
  difference by 0.6 %, so the default is kept. The lock and acquire benches
  run at reltol 1e-3 with an 80 ps cap. Over the first 100 ns at typical
  the peak and mean phase error read 254.25 and -140.30 ps, against 254.23
  and -140.34 ps at reltol 1e-4 with a 20 ps cap, in 62 s against 145 s.
  Over the whole 1.5 us at typical the peak and mean phase error in lock
  read 10.99 and -10.86 ps, against 11.68 and -11.56 ps at reltol 1e-4
  with a 20 ps cap (a plain ngspice run of 36 minutes), a difference of
  0.7 ps against the 50 ps row. The whole lock run takes 13 to 15 minutes
  at each corner in the CI run of commit f8249cb.
- On the extracted core every read of the tester took 6 to 11 s of gmin
  stepping from a cold start, and at ss_3v0_m40c sample 2 a VTUNE sweep at
  -40 C found no operating point from a cold start at all. The tester now
  keeps the first solution at each supply and temperature as a nodeset and
  starts every later read there, in about 1 s. The nodeset leaves out the
  DAC's switch nodes, which follow the code: a guess taken at code 16 sent
  a read at code 15 into 31 s of failed gmin stepping. The second way
  still starts cold.
- The second way first stepped from 27.5 C to 85 C in steps of 4.79 C.
  ngspice adds the step to the temperature at each point, so the sweep
  stopped one point short, at 80.2 C, and sample 1 at ff_3v6_85c read
  9 nA apart between the two ways. The second way now steps exactly 5 C
  from a start a whole number of steps away, and every sweep checks its
  number of points.
- In the first CI run with the VTUNE sweep in the trim bench, the sweep
  down from 1.5 V of ss_3v0_m40c sample 15 stopped at 0.92 V. Continuation
  in 10 mV steps stopped at the same place, and ngspice's fallback, a 10 us
  transient, went on from a point with the power-on delay discharged
  (por at 0.20 V behind its 12.8 Mohm resistor), and read +14.6 uA below
  0.9 V. Continuation up from 0.6 V stopped at 0.70 V and went on at
  +14.8 uA with por 0.28 mV below its source. A cold start at 0.85 V
  reached by temperature from 27.5 C reads +0.23 uA with every filter
  settled, on the trend of the points above, but every start tried at
  0.7 V ended on a false point. Whether the circuit has a second state
  there at -40 C, or ngspice does not find its one state, is open. A point
  that the sweep does not reach, or reaches with a filter or the power-on
  delay unsettled, is now read on its own, from the solution kept at the
  condition or by steps of 5 C from a cold start. The power-on delay is
  checked with the gate filters at every point. A point that no way
  reaches is printed as such, and the sample's range figure is not given.
- That left sample 15 without a range figure, so the question was settled
  by a transient (sample 15 replayed outside signoff with the header and
  netlist of the signoff run, whose reads it repeats to the last digit).
  From the DC point at VTUNE 1.5 V and code 17, VTUNE was ramped to 0.6 V
  over 2 ms, held for 0.8 ms, ramped back over 2 ms and held for 1 ms. Every
  node moved smoothly both ways, por stayed at its source and the net
  current went from -0.84 uA through +0.26 uA at 0.92 V to +1.00 uA and
  back, with no step and no difference between the two directions beyond
  the gate filters' lag. The circuit has one state there, and the DC
  failures are ngspice's. The only lag is the DOWN gate filter's, about
  50 uV at a ramp of 0.45 V/ms, from about 6.5 fF between the pump output
  and ngate.
- A point that no DC analysis reaches is now read by a transient, as the
  tester would read it. The transient starts from the DC point at the
  tester's VTUNE, with every node of the macro set there by .ic, moves
  VTUNE in 1 ms and reads after the tester's 10 ms wait. The filters and
  the power-on delay must be settled at its first and last points, and the
  current may move at most 0.01 uA over its last millisecond. The first
  version started from the transient's own operating point, which at
  -40 C ended with pgate 3.1 mV below its raw gate, and the next DC read
  started from that false state. On sample 15 the transient read gives
  +0.791, +0.339, -0.045 and -0.833 uA at 0.6, 0.8, 1.0 and 1.5 V, where
  the DC point reads +0.783, +0.330, -0.053 and -0.840 uA. The two
  analyses differ by 7 to 9 nA at each point, also at 1.5 V with no ramp,
  and the filtered gates end about 1 uV from their DC values. DC reads of
  one point differ as much between starting states: 1.1 V read -0.228 uA
  in the signoff run and -0.220 uA when its DC point followed a transient
  read. Both are far inside the 0.05 uA of tester_reach. At 0.7 and
  0.9 V, which no DC analysis reached, the transient reads +0.553 and
  +0.141 uA, on the trend. The sample's largest net current after trim
  over VTUNE 0.6 to 2.4 V is 1.353 uA (0.34 %), at 2.4 V.
- The range is also read the way the tester's source moves. After the DC
  sweep, two ramps of the VTUNE source start from the settled point at the
  tester's VTUNE, with every node set there by .ic, and run to 0.6 V and
  to 2.4 V. The net current is read as each ramp passes each point, and
  the filters and the power-on delay must be settled at the end of each
  ramp. At 200 V/s the DOWN gate filter lagged its raw gate by 29 uV at
  0.6 V, about 0.1 uA, so the ramps run at 10 V/s. The trim bench prints
  both ways at every point, and the project row range_ramp holds their
  largest difference, over the points that a DC analysis reached, within
  0.05 uA. On sample 15 (the replay above) the ramp reads 8 to 11 nA
  above the DC points below 1.5 V and at most 4 nA away above it, and
  within 1 nA of the transient reads at 0.7, 0.9 and 1.1 V. In the second
  mismatch draw of 30 samples at ss_3v0_m40c (signoff sim with
  ``--seed 2``, 23 December 2026) the difference is 0.009 to 0.021 uA,
  largest on the ramp down, and every sample has both ways at every point.
  The two ramps add about 10 s to a trim run.
- The buffer offset bench opened a session of its own for each of its 90
  samples. The trim bench now reads the offset, with the net current over
  VTUNE, on the trimmed die in its own session, and the offset bench is
  gone.

- The trim bench took 117 of the 262 CPU minutes of the CI run of commit
  bb790be, most of it in cold starts. The second way of reaching each
  tester point now starts warm, from the solution kept at the other
  condition (the tester's for a corner point, the corner's for a tester
  point), and reaches the point by steps of exactly 5 C down from 110 C
  or more at the point's own supply. Starts from -40 to 85 C after a
  supply step took 5 to 13 s of gmin stepping, or failed, while starts
  at 110 and 135 C took about 1 s. At typical, where there is one
  condition, one solution is taken at 87 C and kept for both codes,
  because at 112 C leakage holds pgate 28 uV from its raw gate, past the
  20 uV check. A failed warm start falls back to a cold one. The decks
  stay loaded and ngspice's setcirc moves between them, a deck on which
  an analysis failed is loaded again before its next use, and a read
  already made is not repeated. Over the same 90 samples the bench then
  took 0.55 of its former CPU (run outside signoff under
  ``/usr/bin/time`` on the same netlists, 24 December 2026), and every
  figure moved by less than 0.0005 uA. What remains is set by parts that
  every read needs: two cold starts at the tester and the corner (10 to
  15 s), six deck loads (7 s) and the two ramps (4.4 s). A ramp step of
  1 ms in place of 0.5 ms moved the ramp reads by 0.005 uA, so it was
  kept.

- Reading the buffer loop over the whole VTUNE range with the operating
  points of the former stability deck would have cost about 12 s a point
  and state (two AC analyses), because every AC analysis solves its operating
  point again, with about 1400 iterations of gmin stepping from a zero
  start. The stability bench now takes each point's nodesets from a DC
  sweep of VTUNE at the same voltage, reloads them by reset before the
  point, and runs KLU over 5 to 500 MHz, which brings an AC analysis to
  about 15 iterations and the bench to about 90 s at tt for 26 points in
  three states. Two shortcuts failed. Nodesets from a point 0.1 V away
  sent the points near 1.3 and 1.4 V at tt back to gmin stepping. In one
  deck holding four copies of the loop, Sparse's reordering took 4.6 s an
  operating point.
- At ss_3v0_m40c no DC method reached the idle point at VTUNE 1.1 V, even
  from nodesets on all 4239 nodes of the sweep's solution there, and
  ngspice's 10 us transient fallback left por 2.8 V below charge. The
  sweep itself stepped through a false point at 0.975 V, from either
  direction, and left pgate 3.1 mV below pgate_raw from there on. The
  bench now starts each filtered node at its raw node and puts 1 pS from
  every node to ground in the AC deck. That point then holds por 0.3 mV
  and pgate 3.1 mV from their raw nodes, and the loop gain of every point
  of that run agreed with the run without the shunt to the 10 digits that
  wrdata writes. Each operating point is checked for the buffer holding
  dummy within 50 mV and each filter within 10 mV of its raw node.

2.6 Dead-zone margin and the slow-hot floor
-------------------------------------------

After the fix of section 2.4 the dead-zone rows held with little margin at
the fast corner, 9.30 % (reference leading) and 7.09 % (lagging) against
10 %. Layout adds capacitance on the steering tail nodes, which raises both.
The slow corner at 85 C, where t_on is longest (508 ps), left the noise
floor at -110.53 dBc/Hz against -110.

The current of each output switch was measured with a 0 V source in series
with its drain, in a scratch copy of cp_core, during a zero-error transient
of the whole macro at typical. Two disturbances appear in every pulse.

- At the start of an UP pulse the dummy gate rises while the output gate is
  still falling, so both PMOS switches conduct weakly at the crossing
  (0.92 V) and uptail rises from 1.70 to 1.90 V. That charge drains into
  cpout through the output switch with a time constant of about 100 ps. The
  UP current is 36 % above its settled value 150 ps into the pulse and
  still 9 % above it at 250 ps, late in the pulse, where the local slope is
  read.
- Each gate edge couples charge into cpout through the switch's
  gate-drain capacitance. The charge does not depend on the phase error, but
  a slow edge spreads it over the pulse, where it adds to the local slope.

dntail falls by 0.18 V at the start of a DOWN pulse and settles within about
100 ps, so the lagging row has more margin.

Each attempt was judged first in a shortened copy of the gain bench at ff
(four transients at -25, -5, 5 and 25 ps averaged over cycles 3 to 7, local
slope against Icp/Tref = 81.6 nA/ps). That deck reads 2.5 to 3 points below
the gain bench (6.80 and 4.62 % against 9.30 and 7.09 % on the first cut).
The table below gives its figures, with t_on from the same deck. Driver
widths are given as NMOS/PMOS.

.. list-table::
   :header-rows: 1

   * - Change from the first cut
     - Leading (%)
     - Lagging (%)
     - t_on (ps)
   * - none
     - 6.80
     - 4.62
     - 367
   * - dummy drivers slower to turn their switch off, output drivers faster
       on and slower off (up 8/4 um, upb 7/8 um, dn 2.5/13 um, dnb 1.5/15 um)
     - 13.48
     - 9.56
     - 416
   * - the same, milder (up 8/6 um, upb 7/9 um, dn 2.8/13 um, dnb 1.8/15 um)
     - 10.02
     - 7.71
     - 405
   * - faster dummy drivers (up 8/14 um, dnb 4/15 um)
     - 9.26
     - 6.54
     - 366
   * - faster dummy and output drivers
     - 8.71
     - 7.27
     - 362
   * - faster output drivers (upb 7/15 um, dn 4.7/13 um)
     - 5.98
     - 5.07
     - 364
   * - faster UP output driver only (upb 7/15 um)
     - 5.91
     - 4.15
     - 368
   * - UP output driver 9/19 um
     - 6.39
     - 3.88
     - 368
   * - upb 7/15 um and a softer DOWN output driver (dn 2.9/8 um)
     - 5.74
     - 3.89
     - 369
   * - the same with a 3.5 um reset resistor
     - 4.25
     - 3.05
     - 380
   * - the same, dummy rise weaker (up 5.7/6.5 um)
     - 5.72
     - 3.74
     - 380
   * - the same, UP output fall faster (upb 9/15 um)
     - 4.14
     - 3.13
     - 387
   * - the same, DOWN pass gate 1.5/5.5 um (kept)
     - 4.21
     - 2.91
     - 376

Slower switch-gate edges halved the tail excursion (uptail 1.64 to 1.79 V
against 1.68 to 2.02 V at typical), but made both rows worse, because the
coupled gate charge then arrives during the pulse. Faster output gates with
unchanged dummy drivers were the only changes that helped the leading row.

The dummy gate was also driven from a NOR of ``state_up_b`` and ``upb`` (a
NAND of ``state_dn`` and ``dn`` for DOWN), so that each dummy turns off only
once its output switch conducts. The macro then found no operating point at
typical (gmin and source stepping both failed), and the gating was dropped.

The steering pairs were resized in a scratch copy of cp_core, with the four
final drivers scaled alike. cp_core is unchanged. The figures are from the
shortened deck at ff.

.. list-table::
   :header-rows: 1

   * - Steering pairs, PMOS and NMOS
     - Reset resistor
     - Leading (%)
     - Lagging (%)
     - t_on (ps)
   * - 60 and 20 um (kept then)
     - 3.5 um
     - 4.25
     - 3.05
     - 380
   * - 90 and 30 um
     - 3.5 um
     - 10.73
     - 6.85
     - 380
   * - 90 and 30 um
     - 2.8 um
     - 15.77
     - 11.29
     - 352
   * - 45 and 15 um
     - 3.5 um
     - 3.40
     - 2.38
     - 381
   * - 45 and 15 um
     - 3.0 um
     - 4.85
     - 3.78
     - 362

The narrower pairs would allow about 18 ps less on-time at ff for the same
margin, but their larger drop was not checked against the headroom rows,
which set the present widths (section 2.1).

The on-time was split into the stages of the reset loop, each from the
half-supply crossing of its input to that of its output, in a zero-error
transient of the macro. The table below gives the stages with the kept
drivers and the 3.5 um resistor.

.. list-table::
   :header-rows: 1

   * - Stage
     - ff, 3.6 V, 85 C (ps)
     - ss, 3.0 V, 85 C (ps)
   * - ref_b to state_up
     - 80
     - 122
   * - ref_b to rstate_up
     - 124
     - 186
   * - rstate_up to reset_gate
     - 19
     - 50
   * - reset_gate to reset_delay
     - 111
     - 121
   * - reset_delay to reset
     - 128
     - 166
   * - reset to state_up
     - 53
     - 82
   * - t_on at the switch gates
     - 380
     - 516

Only the resistor stage is nearly flat, and it still moves with the
resistor corners (bcs at ff, wcs at ss). The transistor stages take 1.5
times as long at slow-hot as at ff. Two resizings of the reset path were
tried. A wider reset gate (16 um stack devices, 60 um test device) loaded
the reset copies and widened the spread (383 ps at ff, 526 ps at slow-hot).
A reset driver of twice the width put more capacitance on the delay node
and gave 452 and 586 ps, a ratio of 1.30 against 1.36. Scaled back to
380 ps at ff with a shorter resistor, that is still about 508 ps at
slow-hot, so neither was kept. With the S_i of the schematic runs of
22 December 2026, a floor of -111 dBc/Hz at slow-hot needs t_on under about
455 ps there. With 380 ps or more at ff for the dead-zone rows, that needs
transistor stages of about half the delays in the table above, or a delay
that lengthens with supply, such as a capacitor charged from a bias
current. The pfd has no bias pin, so the slow-hot aim is not met
(-110.58 dBc/Hz in the CI run of commit f8249cb).

The kept fix changes the pfd only. The UP output driver is 7/15 um (was
5.1/11.1 um), so that the output switch conducts before the dummy turns
off and its edges finish early. The DOWN output driver is 2.9/8 um (was
3.45/9.6 um), which gives the lagging row more margin. The reset resistor is
3.5 um long (about 2.0 kohm, was 3.2 um). The DOWN pass gate is 1.5/5.5 um
(was 1.8/4.6 um), which delays the start and advances the end of the DOWN
pulse and brings the width difference back toward zero. The pass gate,
the UP clear device and the resistor were changed again later to hold
the static offset over the VTUNE range (section 2.10). The figures of the
gain and noise benches (signoff sim, schematic, 22 December 2026) are
given in the table below, for the kept drivers with the 3.5 um resistor and
for the final pfd.

.. list-table::
   :header-rows: 1

   * - Design
     - tt leading, lagging (%)
     - ss leading, lagging (%)
     - ff leading, lagging (%)
     - Floor at ss, 3.0 V, 85 C (dBc/Hz)
   * - first cut
     - 8.10, 6.27
     - 6.84, 5.08
     - 9.30, 7.09
     - -110.53
   * - kept drivers, 3.5 um resistor
     - 6.58, 5.28
     - 5.49, 4.87
     - 7.26, 6.06
     - -110.47
   * - final pfd
     - 6.71, 5.49
     - 5.74, 4.70
     - 7.35, 6.03
     - -110.53

In the same runs the final pfd gave a gain slope of 79.52, 80.09 and
79.25 nA/ps (tt, ss, ff) and a zero-error intercept of 0.25, -2.67 and
-3.16 ps. With 20 fF added from uptail and from dntail to vss in a scratch
copy of cp_core, the gain bench at ff read 8.15 % and 6.14 % (the kept
drivers with the 3.5 um resistor read 8.25 and 6.14 %). The figures of the
final pfd on the extracted core are those of sections 1.6 and 1.7.

The noise of the slow-hot floor was also attacked at its sources. In a run
of 22 December 2026, before the trim_dac cascodes were redrawn
(section 2.7), the device shares of the noise bench at ss, 3.0 V, 85 C and
VTUNE 0.6 V put the ncas diode of cp_core first (7.7 %), and the devices
that feed it in bias_gen (xncassrc, xhelpsink, xhelpdiode) at 2.5 % each,
because the DOWN source is close to the edge of saturation there and the
cascode gate noise reaches the output. In the CI run of commit f8249cb, on
the extraction, the ncas diode is still first there at 7.90 %, and those
three devices give 1.71 to 1.78 % each. A diode of 10/8 um in place
of 2.5/2 um, in a scratch copy with the final pfd and trim_dac extracted,
brought its share to 2.8 % and the floor to -110.66 dBc/Hz, still short
of -111. It was not kept, because the drawn core would have to be redrawn
for 0.13 dB. The floor holds the -110 dBc/Hz limit with the margin given in
the README's results, and the -111 dBc/Hz aim stays open.

2.7 trim_dac layout
-------------------

- The first draw had one well or substrate tie at each end of a row.
  KLayout's latch-up rules found 488 places of p+ active in the n-well more
  than 20 um from a well tie (LU.a) and 10 places of n+ active more than
  20 um from a substrate tie (LU.b). A tie now sits between every two
  source fingers, after every three to seven cascode fingers and before each
  bit's four NMOS switches.
- Port pins 0.4 um wide on 0.3 um tracks broke Pin.f_M2 in 12 places. Each
  pin now lies inside its track.
- With a channel of tracks above every row the cell took 77,495 um2. Rows
  now share a channel in pairs, the upper row mirrored and shifted (4 um in
  the source array, 0.62 um in the cascode array) so that no two Metal1
  risers meet, and the tracks are 0.55 um apart. The cell took 53,946 um2.
- In the first paired draw, the p+ implants of neighbouring bands touched
  with a 0.06 um notch (pSD.b, 80 places), the n-well enclosed the top row's
  well ties by 0.6 um (NW.e1, 20 places, with NBL.b beside them) and two
  spines with a single via were below the Metal3 area rule (M3.d). Bands
  are now 1.2 um apart, the well reaches the top of its block and every
  spine runs 0.3 um past its last via.
- In that draw the lone middle row of each array had its channel on one
  side only, so the rows above the centre sat 6.1 um (source array) further
  from it than the rows below, and the shift of every other row put half of
  the point-symmetric pairs 2 um off the centre. In the source array the
  centroid of bit 3 lay 5.0 um from that of bit 1. An empty channel now lies
  below each middle row and the shifts mirror about it, so every group's
  centroid is on the array's centre, measured on the drawn GDS. The cell
  took 55,879 um2.
- That draw had every cascode as 2/2 um unit fingers in an array of its
  own, with a dummy ring. Its extraction held 609 devices, and a cold DC
  start of the whole macro took about 11 s, so the CI run's trim bench
  needed 240 minutes of run time. Matching gains nothing there, because a
  cascode's error moves its source's drain by millivolts, which a 12 um
  source hardly sees. The cascodes are now a few wide fingers at the same
  current density (ten of 20 um for the diode, ten of 18.4 um for the fixed
  source, one finger per bit) and the cascode bias six fingers of 25 um.
  The extraction holds 334 devices, a cold start takes about 5.5 s, and the
  cell takes 50,998 um2. Each well tie is as tall as its row, since a tie
  at the foot of a 20 um finger leaves the finger's top out of LU.a reach.
- In the first redraw the two rows of the cascode band had eight and ten
  fingers, and the end tie of the shorter row ran its riser across a gate
  riser of the longer one, shorting ``daccas`` to ``vdda`` (LVS). Both rows
  now have ten fingers. The narrower cascode block also brought the source
  array's spines over those of the switch block on Metal3 (M3.b, and three
  bit outputs merged). The source array now starts right of the switch
  block's spines.

2.8 cp_core layout
------------------

- The first layout had n-well ties only above the UP array and below the UP
  stack. The PDK's latch-up rule LU.a (an n-well tie within 20 um of every
  PMOS) failed at five places, among them the reference cascode, the UP
  cascode and the centre of the lowest UP row. ntap1 strips now run between
  the rows, which raised the UP row pitch from 23.4 to 25.2 um.
- LVS found ``vss`` shorted to ``ngate_raw``. The via stack that ties the
  bottom plate of the ``ncas`` capacitor to the ptap1 strip above the DOWN
  array touched, on Metal2, the ``ngate_raw`` line of the upper DOWN row. The
  stack was moved 0.7 um up.

2.9 Error model
---------------

- Edge charges read with each pair switching alone predicted a code-16
  spur of -96.1 dBc at tt, while a cycle at the static offset with the
  filter had a current fundamental of 0.18 uA (-118.6 dBc), and 0.21 uA
  with cpout held. A pair switching alone makes the buffer take 400 uA at
  dummy, which does not happen in lock. The model now takes the start and
  reset charges in 20 ps bins from a cycle at zero error, and the lone
  reads are printed for diagnosis only.
- Stepping VTUNE inside one transient coupled the cpout step into the
  1 ms gate filters and put the model's offset at +53.7 ps against
  -10.2 ps from the gain bench. Each VTUNE now has a transient of its own
  from its operating point, and the zero cycle follows three cycles at
  zero error, clear of the cascode-bias kick of a 2 ns pulse.
- With the filter started flat from .ic the transistor curve sat 2.0 to
  2.2 uA below the model at 500 ps. With cpout held (schematic, tt) the
  same points read 41.5 uA against 39.7 uA with the filter, so the model
  bench's curve holds cpout at 1.5 V. The cause was taken to be the
  filter's start, in which the pump node climbs by the average current
  times R2 over the first 30 ns. The gain bench now starts the filter
  where a steady phase error holds it. In signoff sim runs of the gain
  bench on 23 December 2026 that moved the slope from 78.38, 78.74 and
  78.78 nA/ps to 79.18, 79.80 and 79.76 nA/ps at tt, ss and ff, and the
  leading local slope at ff from 8.67 to 8.19 %. With C1 doubled in a
  scratch copy the slope at tt read 79.59 nA/ps, so charge shared with C1
  is not the cause either. The remaining 2.8 nA/ps at tt, 3.4 % of the
  held curve's 82.4 nA/ps, is not explained.
- The model bench timed each pair where its two gate lines crossed, and
  the noise bench where the output switch's gate crosses half the supply.
  The model's on-time was 37 ps shorter and its floor 0.35 dB lower than
  the noise bench's at tt. The model bench now times the pairs at the
  gates as well. In a signoff sim run of the model bench at tt on
  23 December 2026 the on-time at VTUNE 1.5 V moved from 361 to 398 ps,
  the model's floor from -112.37 to -111.92 dBc/Hz against -112.02 from
  the noise bench, the worst spur from -92.4 to -93.2 dBc and the static
  offset by 0.04 ps. The code-16 spur moved from -116.5 to -100.9 dBc.
  Below about -100 dBc the spur rests on a few fC placed within 20 ps,
  which the two timings place differently, and the spur goal's floor
  (architecture, section 5.3) takes that in.
- The planted fault compensation_gate was aimed at the ref_spur row. In
  signoff sim runs of a faulted copy on 23 December 2026 it read -74.87,
  -74.20 and -75.14 dBc at tt, ss and ff with the pairs timed at their
  gate lines' crossing, and -75.89 and -75.49 dBc at tt and ss with the
  pairs timed at the gates, where it would no longer be caught. The fault now fails the edge_doublet row, which holds the
  model's largest doublet to the 50 fC of the spur budget (architecture,
  section 4.5). In the CI run of commit bb790be it read 155.9 to
  163.6 fC over the corners, against 23.3 to 29.6 fC for the design.
- ``make lock-ends`` runs the lock bench at tt with the VCO centred at
  VTUNE 0.6 and 2.4 V. On 23 December 2026 the mean phase error read
  -22.27 and -46.26 ps and the peak 23.12 and 46.38 ps. From the block
  runs of the model bench's run at tt of the same day, pilotpump.model
  gives a static offset of -24.53 and -48.78 ps there, 2.2 ps from the
  loop as at 1.5 V. At 2.4 V the spur read -89.30 dBc from the pump
  current and -89.58 dBc from the VTUNE ripple, while the model gives
  -96.29 dBc at code 16. The model takes its edge profiles from a cycle
  at zero error, while the loop at 2.4 V sits 46 ps from it, so that the
  start edges of the two pairs no longer coincide. This is open (design
  review, finding M7).
- ``make model-check`` runs the model bench with three settling and two
  measured cycles a phase on the transistor curve. At tt on 23 December
  2026 (commit bb790be) its ten points lay within 0.011 uA of the CI run's
  one settling and one measured cycle, and the curve error read 0.291 uA
  against 0.288 uA, in 697 s of CPU.
- The deck title "average current against phase error" matched the word
  error in the failure check, and two clock sources whose breakpoints
  differed by a rounding error stopped a transient with timestep too
  small. The title is skipped by the check, and both clocks are drawn by
  one function.
- The model took its edges from a cycle at zero error and assumed that
  both pairs end together, with the whole width difference at the start.
  At 2.4 V on the design of commit bb790be the loop sat 46 ps from zero,
  the two starts coincided within 5 ps and DOWN ended 33 ps before UP,
  and the model's code-16 spur read 7 dB below the lock bench's. The
  model bench now runs a second short transient at each VTUNE at the
  offset that the zero cycle predicts, reads the edges from its last
  cycle and moves the phase by a secant step until the model's offset
  lies within 0.5 ps of the phase read (at most four reads). The model
  places each pair's start and end where that cycle had them. On the
  design of commit bb790be (``signoff sim`` runs of 24 December 2026) the
  spur at 2.4 V and +3 % then read -88.11 dBc at tt against -88.58 dBc
  from the lock bench at the same code. The net charge of one cycle
  scatters by about 0.1 fC at ss, which sets the 0.5 ps tolerance.
- The worst residual at each VTUNE end is also read as a trim code. The
  model picks the worse sign of a 3 % residual, and test-mode operating
  points, checked for settled gate filters, find the code whose residual
  lies nearest to it. ``make lock-worst`` runs the lock bench there.
- The edge_doublet row reads the edges bench, which is the model bench's
  block runs alone (``benches/model_bench.py edges``, 127 s of CPU at tt),
  so that its planted fault reruns the block transients and nothing
  more. The model bench runs the same transients again for its own
  figures, since benches share no results.

2.10 Static offset over the VTUNE range
---------------------------------------

In lock at tt the design of commit bb790be sat at a mean phase error of
-22, -10 and -46 ps with the VCO centred at VTUNE 0.6, 1.5 and 2.4 V, and
the model bench's block runs gave -24.5, -10.8 and -48.8 ps at tt,
-27.1, -10.4 and -49.1 ps at ss and -22.0, -9.7 and -38.4 ps at ff. The
architecture (section 4.5) holds the offset within 30 ps at all three
points at every corner.

The causes were found by changing cp_core and the pfd in scratch copies
of the extracted netlist of a ``signoff sim`` run, with the model bench's
block runs of that day (edges read at zero error) at tt. The table below
gives the model's static offset at 0.6, 1.5 and 2.4 V for each change.

.. list-table::
   :header-rows: 1

   * - Change from the design of commit bb790be
     - 0.6 V (ps)
     - 1.5 V (ps)
     - 2.4 V (ps)
   * - none
     - -24.5
     - -10.8
     - -48.8
   * - both compensation devices removed
     - -42.5
     - -11.0
     - -40.7
   * - UP compensation device removed
     - -28.7
     - -20.1
     - -40.8
   * - DOWN compensation device removed
     - -38.4
     - -1.7
     - -48.8
   * - a 30 um PMOS on dummy driven from upb
     - -25.3
     - -14.9
     - -34.4
   * - a 10 um NMOS on dummy driven from dn
     - -44.2
     - -7.2
     - -48.4
   * - both steering pairs and compensation devices at 3/4 width
     - -26.9
     - -13.4
     - -33.5
   * - the same at 1/2 width
     - -26.5
     - -16.3
     - -20.7
   * - the UP pair and its compensation device alone at 1/2 width
     - -26.4
     - -19.3
     - -21.1
   * - 1/2 width, DOWN compensation device back at 10 um
     - -26.8
     - -21.8
     - -21.8
   * - 1/2 width, a 5 um NMOS on dummy driven from dnb
     - -26.4
     - -21.9
     - -22.1
   * - 1/2 width, DOWN pass gate 1.8/4.6 um
     - -18.5
     - -15.1
     - -22.6
   * - 1/2 width, DOWN pass gate 2.1/3.7 um
     - -12.3
     - -14.1
     - -23.5
   * - the same, UP clear device 20 um
     - +14.5
     - +12.3
     - +3.3
   * - the same, DOWN clear device 10 um
     - +18.2
     - +15.5
     - +5.1

Three things set the offset. The 2.4 V end follows the UP switch, which
is in deep triode there with about 1.5 V of overdrive. Its channel charge
leaves it unequally at turn-on and turn-off, so a net charge is left on
cpout every cycle, and it grows with the switch's width and overdrive.
Halving the UP pair moved the 2.4 V end by 28 ps and the other two points
by less than 9 ps, and the compensation devices, whose gate loads shift
the steering instants, moved it by at most 15 ps. The 0.6 V end follows
the DOWN switch's gate edges. The DOWN pass gate moves it by 14 ps with
little change elsewhere, while extra load on dnb did not move it. A
common part, about 4 fC at every point, is set by the UP and DOWN pulse
ends, and a wider UP clear device removes it with a shift of about 4.4 ps
per micrometre at every VTUNE.

The kept design has steering pairs of 30 um (UP) and 10 um (DOWN) and
compensation devices of 15 and 5 um, all as five-micrometre fingers in
the same drawing, the DOWN pass gate at 2.1/3.7 um (was 1.5/5.5 um) and
the UP clear device at 17 um (was 14 um). The UP switch then drops about
110 mV at 2.4 V and the DOWN switch 70 mV at 0.6 V, against 56 and 33 mV
before, and the range at slow process, 3.0 V and 85 C read 0.376 %
against 0.377 % in a scratch run of the range bench. The on-time grew by
3.6 ps at ss and 5.8 ps at slow process, 3.0 V and 85 C, which took the
slow-hot floor from -110.58 to -110.52 dBc/Hz, so the reset resistor was
shortened from 3.5 to 3.3 um. The slow-hot floor then read -110.59 dBc/Hz
in a ``signoff sim`` run of the noise bench (24 December 2026).

In ``signoff sim`` runs of the model bench on the drawn cell (24 December
2026), with the edges read at the offset, the static offset is +1.2, 0.0
and -8.6 ps at tt, +0.1, -7.1 and -9.8 ps at ss and +1.7, +2.4 and
-2.6 ps at ff (0.6, 1.5 and 2.4 V), and the CI run of commit 14329ef
reads the same. The lock runs at both ends are given in section 3.3.

None of the figures that the change could spoil was given back. In the
CI run of commit 14329ef against that of commit bb790be, the largest
edge-charge doublet is 13.7 fC (was 29.6), the worst reference spur
-92.6 dBc (was -90.9), the largest local slope 4.62 % leading at tt (was
8.19 % at ff, while tt read 1.11 %), the average gain 80.83 to
81.39 nA/ps (was 79.18 to 79.80), and the noise floor -111.95 dBc/Hz at
worst and -110.59 dBc/Hz at slow process, 3.0 V and 85 C (were -111.85
and -110.58). The half-supply crossings of upb and dn no longer measure
the pulse widths that matter: the UP width less the DOWN width read
there is -31 to -34 ps at 1.5 V, while the static offset, which is
what that budget stands for, is at most 10 ps. The architecture's 5 ps budget for
the width difference is therefore replaced by the static offset itself,
which the project rows offset_model_600, offset_model_1500 and
offset_model_2400 hold within 30 ps at every corner.

3 Crossings and mismatch
========================

3.1 Crossings
-------------

``make crossings`` runs the shortest bench of each block at the corner
crossings of the architecture (section 5.1): noise (pfd and the pump),
range (cp_core, trim_dac and the tester), stability (replica_buffer) and
startup (bias_gen). cp_core and trim_dac are simulated from their
extraction, and the tester reads as in section 2.5. The stability bench
reads the buffer loop over the whole VTUNE range, with 25 mV steps over
the input pairs' hand-over, in all three steering states. The table below
gives the figures of the run of 24 December 2026 on the design of commit
2dd1f11 (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_on (ps)
     - Floor (dBc/Hz)
     - Net current over VTUNE (%)
     - Buffer phase margin (degrees)
     - Startup (us)
   * - ff, 3.0 V, 85 C, bcs passives
     - 415
     - -111.41
     - 0.31
     - 62.4
     - 31.4
   * - ff, 3.6 V, -40 C, bcs passives
     - 310
     - -113.53
     - 0.39
     - 65.1
     - 40.9
   * - ss, 3.6 V, 85 C, wcs passives
     - 442
     - -111.17
     - 0.42
     - 71.3
     - 62.3
   * - ss, 3.0 V, -40 C, bcs passives
     - 393
     - -112.34
     - 0.31
     - 61.0
     - 44.7
   * - ff, 3.6 V, 85 C, wcs passives
     - 398
     - -111.91
     - 0.35
     - 72.5
     - 60.3

Every row holds at every crossing. The same run read the project row
buffer_phase_margin_fast_cold, which CI also runs, at fast process and
-40 C: 61.6 degrees at 3.0 V and 65.1 degrees at 3.6 V. The crossing with
slow transistors and bcs passives also ran the slow-hot rows at 85 C:
0.37 % over VTUNE and -110.58 dBc/Hz, with t_on 473 ps.

The buffer's phase margin is closest to its limit. At every crossing its
worst point lies at VTUNE 2.4 V, idle (2.3 V with slow transistors at
3.6 V and 85 C), where only the NMOS input pair conducts, and the
hand-over no longer raises the input gm by more than 3.4 % (section 2.3).
The thinnest margins are 61.0 degrees with slow transistors and bcs
passives and 61.6 degrees with fast transistors at 3.0 V and -40 C, below
the 63 degrees that finding K4 of the review of the signed-off design
asks.

The on-time of 310 ps at fast process, 3.6 V and -40 C is the shortest
seen. There the tail overshoot of section 2.4 has the least time to decay,
so ``make crossings`` also runs the gain bench at that crossing. The table
below gives its run of 24 December 2026 (``signoff sim`` of the gain bench
at ff_3v6_85c with ``--at temp=-40``, same design), beside the fast corner
of the CI run in section 2 of the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 3.6 V, -40 C
     - ff, 3.6 V, 85 C
     - Limit
   * - Average slope (nA/ps)
     - 80.70
     - 80.83
     - 77.52 to 85.64
   * - Local slope, reference leading (%)
     - 1.48
     - 3.49
     - at most 10
   * - Local slope, reference lagging (%)
     - 2.01
     - 2.82
     - at most 10
   * - Zero-error intercept (ps)
     - -1.58
     - 2.54
     -

Both dead-zone rows hold with wide margins at the cold crossing, so it did
not become a project row.

3.2 Mismatch
------------

``make mismatch`` runs the trim bench at ss_3v0_m40c with 200 samples and
with a second draw of 30 (``--seed 2``), with cp_core and trim_dac
simulated from their extraction as in sign-off. The trim bench reads each
trimmed sample's range over VTUNE and its buffer offset as well, so the
target gives the range of every sample without the range bench. The
table below gives the run of 23 December 2026 (``make mismatch JOBS=5``,
commit 44d49b4). Pre-trim error is given as the mean and three sigma at
the corner, VTUNE 1.5 V and code 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - 200 samples
     - Second draw, 30 samples
   * - Codes chosen (count of dies)
     - 13 (2), 14 (14), 15 (56), 16 (88), 17 (25), 18 (12), 19 (3)
     - 14 (2), 15 (8), 16 (10), 17 (8), 18 (2)
   * - Dies rejected
     - none
     - none
   * - Pre-trim error, mean and three sigma (%)
     - -0.19, -1.94 to +1.56
     - -0.10, -1.76 to +1.55
   * - Worst residual after trim (%)
     - 0.44 (sample 143, code 15)
     - 0.41 (sample 20004, code 15)
   * - Residual, mean and sigma (%)
     - 0.16, 0.11
     - 0.17, 0.11
   * - Worst net current over VTUNE 0.6 to 2.4 V (%)
     - 0.60 (sample 104, code 18)
     - 0.54 (sample 20004, code 15)
   * - Worst buffer offset (mV)
     - 9.15 (sample 18, code 16)
     - 6.72 (sample 20002, code 17)
   * - Worst departure from the DAC law (step)
     - 0.116 (sample 139, code 15)
     - 0.076 (sample 20013, code 15)
   * - Largest difference between the two ways (uA)
     - 0.00007
     - 0.00006

Every sample of both draws has every figure. In 10 of the 200 samples
(15, 51, 97, 116, 119, 143, 151, 152, 162 and 183) one to three VTUNE
points at -40 C were reached by no DC analysis and were read by the
transient of section 2.5. None of the second draw needed it. The worst
buffer offset of the 200 samples is sample 18 again, below the 10 mV at
this corner, while the same sample misses it at tt and ff in the CI run
(section 2.3). From the first sample's netlist to the last sample's log,
the 200 samples took 54 minutes on five cores and the second draw 6.

Before the tester's mend, a first run of the trim bench on the schematic
with 200 samples was stopped after 46 samples, because its figures showed
the false tester points of section 2.5 (sample 11 read code 16 2.46 steps
off the DAC law at -40 C and 1.31 % after trim, sample 4 read 4.0 uA apart
by its two ways at 27 C).

3.3 Lock runs at the VTUNE ends
-------------------------------

``make lock-ends`` runs the lock bench with the VCO centred at VTUNE 0.6
and 2.4 V at every corner, at code 16. The table below gives its run of
24 December 2026 on the design of commit 14329ef (cp_core and trim_dac
from their extraction), beside the model bench's figures of the same day
at the same VTUNE. Spurs are given from the pump current's fundamental and
from the VTUNE ripple over the last 20 cycles. The replica buffer's
reference taps of section 2.3 came later, and the ends were not run again
with them.

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - Mean phase error (ps)
     - Peak phase error (ps)
     - Spur, current (dBc)
     - Spur, ripple (dBc)
     - Model offset (ps)
     - Model spur (dBc)
   * - tt, 0.6 V
     - +1.46
     - 1.83
     - -104.59
     - -105.04
     - +1.19
     - -106.02
   * - tt, 2.4 V
     - -6.03
     - 6.62
     - -98.70
     - -99.46
     - -8.64
     - -98.22
   * - ss, 0.6 V
     - +0.65
     - 0.78
     - -103.04
     - -105.75
     - +0.11
     - -104.53
   * - ss, 2.4 V
     - -9.19
     - 9.42
     - -94.96
     - -95.29
     - -9.80
     - -94.54
   * - ff, 0.6 V
     - +1.30
     - 1.57
     - -105.36
     - -107.82
     - +1.70
     - -107.32
   * - ff, 2.4 V
     - -1.18
     - 1.31
     - -101.17
     - -101.68
     - -2.64
     - -101.22

Every mean lies within 10 ps of zero and every peak within 10 ps, against
the 30 ps of the offset budget and the 50 ps of the lock row. The model's
offset lies within 2.6 ps of the loop's, and its spur within 0.5 dB of the
current's where the spur is above -100 dBc. At 0.6 V both are below
-100 dBc, where the architecture (section 5.3) no longer compares them.

``make lock-worst`` runs the lock bench at each end at the trim code
whose residual lies nearest 3 % of the sign that the model finds worse
there (code 22, about -2.9 %, at 0.6 V and code 9, about +3.2 %, at
2.4 V). The table below gives its run of 24 December 2026 on the same
design, with the model's
spur at the residual that the code gives.

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - Code, residual (%)
     - Spur, current (dBc)
     - Spur, ripple (dBc)
     - Mean phase error (ps)
     - Model spur (dBc)
     - Current less model (dB)
   * - tt, 0.6 V
     - 22, -2.880
     - -101.23
     - -101.42
     - +10.43
     - -101.64
     - +0.41
   * - tt, 2.4 V
     - 9, +3.193
     - -97.20
     - -97.82
     - -18.03
     - -95.69
     - -1.51
   * - ss, 0.6 V
     - 22, -2.829
     - -100.16
     - -102.22
     - +10.28
     - -100.12
     - -0.04
   * - ss, 2.4 V
     - 9, +3.213
     - -93.79
     - -94.47
     - -22.89
     - -92.49
     - -1.30
   * - ff, 0.6 V
     - 22, -2.910
     - -102.96
     - -104.30
     - +10.21
     - -102.86
     - -0.10
   * - ff, 2.4 V
     - 9, +3.188
     - -99.35
     - -100.24
     - -12.08
     - -98.21
     - -1.14

Each case lies within 1.6 dB of the model. The worst of the six is
-93.79 dBc at ss and 2.4 V. The model's worst spur at ss, the figure that
the reference-spur row signs, read -92.60 dBc in the model bench run of
the same day (2.4 V, +3 %), 1.2 dB above it.
