pilotpump
=========

pilotpump is a trimmed phase-frequency detector and charge-pump hard macro
for the 13.05 GHz local oscillator of a Ku-band block up-converter, on IHP
SG13G2 with sg13_hv devices (3.0 to 3.6 V, -40 to 85 C). It compares a
203.90625 MHz reference with the VCO divided by 64 and drives the customer's
third-order loop filter with a 400 uA pump. The pump steers its currents
rather than switching them: the UP and DOWN sources never switch off, and a
unity-gain replica buffer holds the dummy branch at the output voltage, so no
charge is shared with the filter when the pump switches. A 5-bit DAC on the
DOWN current is trimmed once in production.

1 Block diagram
---------------

The macro is five leaf subcircuits under the top level ``pilotpump``.

::

    ref, div --> pfd --up/upb/dn/dnb--> cp_core --cpout--> loop filter (customer)
                 ^test                   ^   ^ dummy          |
                                         |   +-- replica_buffer <--+
    iref -----> bias_gen --filtered gates, cascode currents--+
    trim[4:0] -> trim_dac --(DOWN reference)--> cp_core

| Leaf           | File                       | Contents                                                        |
|----------------|----------------------------|-----------------------------------------------------------------|
| pfd            | netlist/pfd.sp             | receivers, tri-state detector, reset delay, test gating, drivers |
| cp_core        | netlist/cp_core.sp         | 8:1 mirrors with their reference legs, cascodes, steering pairs |
| replica_buffer | netlist/replica_buffer.sp  | complementary folded cascode, class-AB output, dummy decoupling  |
| bias_gen       | netlist/bias_gen.sp        | iref diode, cascoded sinks, gate filters, power-on bypass        |
| trim_dac       | netlist/trim_dac.sp        | 92 % fixed source and five binary-weighted steered units         |

2 Results
---------

The table below gives the figures that the signoff run of
``signoff/pilotpump.toml`` in the clean-clone CI of 22 December 2026 had
printed when this was written, with cp_core and trim_dac simulated from
their extraction (capacitance only) and the other blocks from their
schematics. Corners are tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with
wcs passives, and ff at 3.6 V and 85 C with bcs passives. Every figure in
the table is extracted.

| Row                                             | Limit        | tt      | ss      | ff      |
|-------------------------------------------------|--------------|---------|---------|---------|
| trim residual, worst of 30 samples (%)          | at most 1    | 0.37    | 0.40    | 0.34    |
| two ways to each tester point, 30 samples (uA)  | at most 0.05 | 0.00005 | 0.00003 | 0.00005 |
| net current over VTUNE 0.6 to 2.4 V (%)         | at most 3    | 0.37    | 0.34    | 0.38    |
| net current over VTUNE at ss, 3.0 V, 85 C (%)   | at most 3    |         | 0.38    |         |
| charge-pump noise floor (dBc/Hz)                | at most -110 | -112.02 | -112.25 | -111.85 |
| noise floor at ss, 3.0 V and 85 C (dBc/Hz)      | at most -110 |         | -110.58 |         |
| buffer phase margin (degrees)                   | at least 60  | 68.60   | 69.61   | 63.07   |
| supply current (mA)                             | at most 4.5  | 2.58    |         |         |
| startup from a supply ramp (us)                 | at most 2000 | 52.9    | 89.1    | 30.3    |
| net current settled after a code step (ms)      | at most 10   | 4.64    | 7.30    | 2.77    |

That run is not complete and its verdict is not given here. The gain
bench printed no figure: at ss it found no initial operating point, which
the shared latch nodeset of ``benches/include/latch_nodeset.sp`` has
mended since, and at tt and ff it ran past its 30-minute time-out on the
extracted core. The lock and acquire benches were still running near their
time-outs. The rows without a figure here are listed in
``signoff/pending`` until a complete run signs them off. The rows of the
error and noise model are not built yet. The schematic figures of the
dead-zone rows after the pfd repair are in section 2.6 of
``doc/design_notes.rst``, and those of the buffer offset in section 2.3.

![Acquisition at typical](doc/acquire_tt.png)

The plot above is left by ``make demo``: VTUNE and the phase error of the
acquire bench at tt, on the schematic.

3 Production trim
-----------------

The trim sets the 5-bit DOWN code once, on the tester, in test mode. Test
mode holds UP and DOWN on together, the tester holds cpout at 1.5 V and
reads the net current there with 1 uA resolution, at 3.3 V and 27 C. The
procedure in ``pilotpump/trim.py`` reads code 16 and predicts the code from
the nominal step of 2 uA (0.5 % of Icp). It reads the predicted code and
then walks one code at a time toward zero current until the reading changes
sign, and keeps the better of the two codes that bracket zero. A DAC whose
steps are a little heavy or light therefore still ends on its best code. A
normal die needs two to four reads. A die is rejected with a message naming
its best code and its reads when the best reading is above 1 uA, at any
code, because the drift budget starts from half a step. A die is also
rejected when a step moves the reading away from zero, which only a broken
DAC does. A rejected die is never clipped into a pass.

Every code change reaches the pump through the DOWN gate filter, whose time
constant is 1.97 ms at the slow cold corner. The tester therefore waits
10 ms, five time constants, after every code change before it reads.

4 Running it
------------

The main job simulates the macro locking in the customer's loop at typical,
from VTUNE 0.6 V, and leaves ``doc/acquire_tt.png`` with VTUNE and the phase
error::

    make demo

The tests of the production trim and of the bench measurements::

    make test

``make BENCH CORNER=ss_3v0_m40c`` runs one bench at one corner
(acquire, lock, gain, trim, range, startup, settle, noise, supply,
stability), and ``make signoff`` runs the whole sign-off.
``make layout`` draws cp_core and trim_dac into ``build/gds``.
``make crossings`` runs each block's shortest bench at the corner
crossings of the architecture, and ``make mismatch`` runs the trim bench,
which also reads each trimmed sample's range over VTUNE, at the slow cold
corner with 200 samples and with a second draw of 30. Neither runs in CI,
and section 8 gives their results.
``make layout`` must run before any sign-off run, because cp_core and
trim_dac are simulated from their extraction.

5 Sign-off
----------

The project needs the ``signoff`` tool, installed on the machine, as its
sign-off. ``signoff run signoff/pilotpump.toml`` runs every bench at every
corner of the locked limits and judges each figure. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in ``signoff/pending``, which CI prints. The project
also needs ngspice and the IHP SG13G2 kit under ``$PDK_ROOT``. Python
packages (pytest, NumPy, Matplotlib) are installed from PyPI into
``build/venv`` by ``make venv``, which ``make test`` and ``make demo`` call.

Each drawn cell also has a configuration of its own, which checks its DRC
and LVS and holds one row on the cell alone. ``signoff/cp_core.toml``
holds the ratio of both mirrors, and ``signoff/trim_dac.toml`` the error
of every code from code 16 over 30 mismatch samples, both on the
extraction. CI runs every configuration under ``signoff/``.

6 Simulation time
-----------------

Each bench run is one ngspice thread. The table below gives the run time of
each bench, summed over its corners and samples, in the signoff run of
22 December 2026 with eight runs on eight cores. A run's time is taken from
the times of the files in its folder, from its netlist to its log.

| Bench     | Runs | Run time (min) | Longest run (min) |
|-----------|------|----------------|-------------------|
| acquire   | 1    | 10.0           | 10.0              |
| lock      | 3    | 32.8           | 11.1              |
| gain      | 3    | 20.1           | 7.8               |
| trim      | 90   | 25.1           | 3.3               |
| noise     | 4    | 5.9            | 1.8               |
| range     | 4    | 2.8            | 0.8               |
| supply    | 1    | 2.3            | 2.3               |
| stability | 3    | 1.9            | 0.7               |
| startup   | 3    | 0.9            | 0.3               |
| settle    | 3    | 0.4            | 0.2               |
| all       | 115  | 102.1          |                   |

The measured rate of a transient of the whole macro at tt is 33 s per 15
reference cycles with a 20 ps step cap (lock bench, 306 cycles in 664 s),
and 104 s per 15 cycles with the 3 ps cap of the gain bench (54 cycles in
376 s). Both are above the 20 s per 15 cycles that the architecture
planned. The planted fault reruns the range bench at every corner in a
further 95 s. The whole CI run took 18 minutes on eight cores.

On the extracted core, in the CI run of 22 December 2026 with eight runs
at a time and two runs of ``make crossings`` beside them, the trim bench
took 240 minutes of run time over its 90 runs (longest 19 minutes), and
the gain bench ran past its 30-minute time-out at tt and ff, so that run
is far above the 30-minute aim. Every finger of the drawn cells is a
device of its own in the extraction.

7 Layout
--------

cp_core and trim_dac are drawn by the scripts ``layout/cp_core.py`` and
``layout/trim_dac.py``, which place the kit's PCells and strap them by
hand. Each 8:1 mirror of cp_core is one common-centroid array of its nine
units, with dummies at the row ends and source straps fed at the centre.
The DAC's reference, fixed and trim fingers share one array, with each bit
placed symmetrically about its centre. The table below gives each cell's
area from the signoff runs of the CI run.

| Cell     | Area (um2) | Devices drawn |
|----------|------------|---------------|
| cp_core  | 22,750     | 30 after merging |
| trim_dac | 55,879     | 609 fingers, 57 after merging |

![cp_core](doc/cp_core_layout.png)

![trim_dac](doc/trim_dac_layout.png)

The pictures are rendered from the GDS by ``tools/render_layout.py``, for
example ``python tools/render_layout.py build/gds/cp_core.gds
doc/cp_core_layout.png``.

8 Crossings and mismatch
------------------------

``make crossings`` and ``make mismatch`` run outside CI. Section 3 of
``doc/design_notes.rst`` gives their figures, misses included.

