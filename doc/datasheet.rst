.. ============================================================================
.. datasheet.rst : pilotpump PFD and charge pump datasheet
.. ============================================================================

=====================================================
pilotpump trimmed phase detector and charge pump
=====================================================

1 Description
=============

pilotpump is a tri-state phase-frequency detector and a 400 uA cascoded
current-steering charge pump for the 13.05 GHz local oscillator of a Ku-band
block up-converter on IHP SG13G2 (sg13_hv devices, 3.0 to 3.6 V, -40 to
85 C). The UP and DOWN sources never switch off. Each is steered by a switch
pair either to cpout or to a dummy node, which a unity-gain replica buffer
holds at the cpout voltage, so the source drains do not move when the pump
switches. A half-width compensation device on cpout beside each steering
pair takes back the channel charge of its output switch. A 5-bit DAC on the
DOWN current is trimmed once in production.

::

    ref, div --> pfd --up/upb/dn/dnb--> cp_core --cpout--> loop filter
                 ^test                    ^  ^ dummy          |
                                          |  +--- replica_buffer <--+
    iref -----> bias_gen --UP reference, filtered gates, cascode currents
    trim[4:0] -> trim_dac --DOWN reference--> cp_core

2 Pins
======

The pins of the top level ``pilotpump`` are listed below. Logic pins swing
from 0 to the supply.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V for the pump, buffer, bias and DAC
   * - vddd
     - supply
     - 3.0 to 3.6 V for the phase detector
   * - vss
     - ground
     - ground and substrate tie
   * - ref, div
     - input
     - 203.90625 MHz reference and VCO divided by 64
   * - test
     - input
     - static, high holds UP and DOWN on together
   * - trim[4:0]
     - input
     - static DOWN code, 0.5 % of Icp a step, code 16 nominal
   * - iref
     - input
     - 50 uA sunk by the macro, Icp is 8 x iref
   * - cpout
     - output
     - pump output, VTUNE 0.6 to 2.4 V

3 Operating conditions
======================

The macro is specified from 3.0 to 3.6 V on both supplies and from -40 to
85 C, with iref at 50 uA within 2 %, clocks through 50 ohm with 100 ps
edges, and the customer's filter of section 7 on cpout.

4 Electrical characteristics
============================

The table below gives each figure over the three sign-off corners (tt at
3.3 V and 27 C, ss at 3.0 V and -40 C with wcs passives, ff at 3.6 V and
85 C with bcs passives), from the signoff run of ``signoff/pilotpump.toml``
in the clean-clone CI run of commit 2dd1f11 on 24 December 2026. cp_core
and trim_dac are simulated from their extraction, the other blocks from
their schematic. "Transistors" marks a figure simulated on that netlist,
"model" one from the error and noise model with parameters from block runs
at the same corner. Mismatch rows give the worst of 30 samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
   * - Net current after trim at VTUNE 1.5 V (% of Icp)
     - 0.0013
     - 0.36
     - 0.41
     - at most 1
     - transistors
   * - Net current after trim over VTUNE 0.6 to 2.4 V (% of Icp)
     - 0.31
     - 0.34
     - 0.35
     - at most 3
     - transistors
   * - Average gain (nA/ps)
     - 80.83
     - 80.84
     - 81.38
     - 77.52 to 85.64
     - transistors
   * - Local slope from 5 to 25 ps, leading (%)
     - 2.64
     - 4.62
     - 4.62
     - at most 10
     - transistors
   * - Local slope from 5 to 25 ps, lagging (%)
     - 1.34
     - 1.34
     - 2.82
     - at most 10
     - transistors
   * - Charge-pump share of the in-band floor (dBc/Hz)
     - -112.29
     - -112.09
     - -111.95
     - at most -110
     - transistors (.noise estimate)
   * - In-band floor, model (dBc/Hz)
     - -112.16
     - -112.00
     - -111.90
     -
     - model
   * - Reference spur at the worst residual (dBc)
     - -98.3
     - -95.8
     - -92.6
     - at most -75 (stretch -80)
     - model
   * - Largest edge-charge doublet (fC)
     - 9.0
     - 10.4
     - 13.7
     - at most 50
     - model
   * - Model against the transistor curve (uA)
     - 0.14
     - 0.16
     - 0.21
     - at most 2
     - model and transistors
   * - Static phase offset at VTUNE 0.6 V (ps)
     - 0.11
     - 1.19
     - 1.70
     - -30 to 30
     - model
   * - Static phase offset at VTUNE 1.5 V (ps)
     - -7.06
     - 0.00
     - 2.44
     - -30 to 30
     - model
   * - Static phase offset at VTUNE 2.4 V (ps)
     - -9.85
     - -8.64
     - -2.64
     - -30 to 30
     - model
   * - Peak phase error in lock (ps)
     - 0.44
     - 0.44
     - 6.75
     - at most 50
     - transistors
   * - Buffer phase margin (degrees)
     - 65.1
     - 68.7
     - 69.8
     - at least 60
     - transistors
   * - Buffer offset after trim (mV)
     - 0.64
     - 6.59
     - 6.96
     - at most 10
     - transistors
   * - Supply current at 3.3 V, 27 C (mA)
     -
     - 2.55
     -
     - at most 4.5
     - transistors
   * - Acquisition from VTUNE 0.6 V (us)
     -
     - 0.93
     -
     - at most 5
     - transistors
   * - Start-up from a supply ramp (us)
     - 30.3
     - 52.9
     - 89.1
     - at most 2000
     - transistors

The plot below shows the average current against phase error of the model
and of the transistors (cpout held at 1.5 V), and the dead-zone region.

.. image:: current_phase.png

The spur of the model against the trim residual at each VTUNE is shown
below, with the edges read at the static offset at each VTUNE. The worst
case is VTUNE 2.4 V with +3 % of Icp at every corner, and ss is the worst
corner.

In lock the static phase offset stays within 10 ps of zero over the VTUNE
range. The lock bench with the VCO centred at VTUNE 0.6 and 2.4 V
(``make lock-ends``, outside CI, on the design before the replica
buffer's reference taps) read a mean phase error of +0.65 to
+1.46 ps at 0.6 V and -1.18 to -9.19 ps at 2.4 V over the three corners,
and a peak of at most 9.42 ps (section 3.3 of the design notes).

.. image:: spur_residual.png

5 Production trim and the tester's wait
=======================================

The tester holds cpout at 1.5 V in test mode at 3.3 V and 27 C and reads
the net current with 1 uA resolution. It reads code 16, predicts the code
from the nominal 2 uA step, and walks toward zero until the reading changes
sign, keeping the better bracketing code. A die whose best reading is above
1 uA is rejected. The tester waits 10 ms after every code change, five time
constants of the slowest gate filter. The plots below show the net current
of the 30 mismatch samples before and after trim, the trimmed die over
VTUNE and the DAC transfer of the samples.

.. image:: trim_samples.png

.. image:: net_vtune.png

.. image:: dac_transfer.png

6 Test mode
===========

With test high both flip-flops are set and the reset is blocked, so UP and
DOWN stay on together and cpout carries the net current. The clocks may
run or stop. Test mode is used for the trim and for the noise estimate.

7 Application loop
==================

The macro is designed for a 400 uA pump, Kvco of 400 MHz/V, N = 64 and a
third-order filter (C1 6 pF, R2 5 kohm with C2 60 pF, R3 3 kohm into C3
5 pF). The model (``pilotpump/model.py``) gives a crossover of 1.57 MHz,
39.6 degrees of phase margin, 3.7 dB of peaking and 6.73 ohm from pump
current to varactor voltage at 203.9 MHz (pytest cases of ``make test``).

8 Layout and area
=================

cp_core (22750 um2) and trim_dac (50998 um2) are drawn from the PDK's PCells
with common-centroid mirror arrays and dummies. The pictures are in the
README, section 7.

9 Verification
==============

Three faults are planted by the sign-off: the DOWN dummy switch's gate on
dn (range row), the UP compensation device's gate on upb (edge-charge
doublet row) and a mirror drain strap in the layout (LVS of cp_core). In
the CI run of section 4 the first and the third were caught, and the
second did not run, because its build failed when KLayout could not open
the kit's ptap1 PCell source. The CI run of commit 3ec3dfc, with the same
figures, caught all three (46.40 to 46.54 % against 3 %, 78.1 to 81.1 fC
against 50 fC, and LVS). The buffer's phase margin is read over the
whole VTUNE range, with 25 mV steps over the input pairs' hand-over, in
all three steering states. A project row holds it at fast process and
-40 C at 3.0 and 3.6 V, where the input pairs' transconductance is
highest: 61.56 and 65.13 degrees in that run. Section 3.1 of the design
notes gives the crossings of the corners on the present design, where the
thinnest phase margin is 61.0 degrees with slow transistors and bcs
passives. ``make lock-ends`` and ``make lock-worst`` run the lock bench at
both VTUNE ends at every corner, outside CI, and section 3.3 of the design
notes gives their figures.
