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

The table below gives the figures of the signoff run of
``signoff/pilotpump.toml`` in the clean-clone CI run of commit e93baaf on
23 December 2026 (``bash .ci/run``, 104 minutes on eight cores). cp_core
and trim_dac are simulated from their extraction (capacitance only), and
pfd, replica_buffer and bias_gen from their schematics, a mix that signoff
reports as schematic. Corners are tt at 3.3 V and 27 C, ss at 3.0 V and
-40 C with wcs passives, and ff at 3.6 V and 85 C with bcs passives. A row
over mismatch samples gives the worst of its 30 samples. The datasheet
(``doc/datasheet.rst``) gives the same figures with their plots.

| Row                                             | Limit          | tt      | ss      | ff      | Status  |
|-------------------------------------------------|----------------|---------|---------|---------|---------|
| trim residual (%)                               | at most 1      | 0.36    | 0.46    | 0.41    | met     |
| net current over VTUNE 0.6 to 2.4 V (%)         | at most 3      | 0.37    | 0.34    | 0.38    | met     |
| the same, each sample after its trim (%)        | at most 3      |         | 0.58    |         | met     |
| average gain (nA/ps)                            | 77.52 to 85.64 | 78.38   | 78.74   | 78.78   | met     |
| local slope, reference leading (%)              | at most 10     | 1.99    | 0.33    | 8.67    | met     |
| local slope, reference lagging (%)              | at most 10     | 0.46    | 2.79    | 2.15    | met     |
| charge-pump noise floor (dBc/Hz)                | at most -110   | -112.02 | -112.25 | -111.85 | met     |
| buffer phase margin (degrees)                   | at least 60    | 68.60   | 69.61   | 63.07   | met     |
| buffer offset after trim (mV)                   | at most 10     | 7.92    | 7.52    | 8.23    | met     |
| reference spur, model (dBc)                     | at most -75    | -92.4   | -89.2   | -95.1   | met     |
| model against the transistor curve (uA)         | at most 2      | 0.30    | 0.29    | 0.38    | met     |
| supply current (mA)                             | at most 4.5    | 2.60    |         |         | met     |
| peak phase error in lock (ps)                   | at most 50     | 8.65    | 10.25   | 8.45    | met     |
| acquisition from VTUNE 0.6 V (us)               | at most 5      | 0.89    |         |         | met     |
| startup from a supply ramp (us)                 | at most 2000   | 52.9    | 89.1    | 30.3    | met     |
| net current settled after a code step (ms)      | at most 10     | 4.64    | 7.30    | 2.77    | met     |

Every row of
the specification was met in that run, and so were the project rows, the
goals that compare the model's code-16 spur and static offset with the
lock and gain benches, and the three planted faults. That run ended in
SIGNOFF FAIL only because signoff/pending still held the buffer-offset row
of an earlier design, which the compensation devices of section 1.8 of the
design notes brought to 8.23 mV. With the row removed, signoff/pending is
empty, and the clean-clone CI run of commit 859cb3f (23 December 2026,
97 minutes on eight cores) gave every figure of the table unchanged and
ended in SIGNOFF PASS for all three configurations, with exit 0.

![Acquisition at typical](doc/acquire_tt.png)

The plot above shows VTUNE and the phase error of the acquire bench at tt
in the CI run of section 2, drawn by ``tools/plot_acquire.py`` from the
waveform that the bench writes. ``make demo`` runs the same bench and
draws the same plot.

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

The trim bench (``benches/trim_bench.py``) runs this procedure on a
simulated tester for each mismatch sample, then reads the trimmed die at
the corner: the residual at VTUNE 1.5 V, the net current and the buffer
offset over VTUNE 0.6 to 2.4 V, and every tester point a second way. The
range over VTUNE is read twice, by DC analysis and along slow ramps of
the VTUNE source from the settled point at the tester's VTUNE, as the
tester's source moves, and the project row range_ramp holds the two
within 0.05 uA.

4 Running it
------------

The main job simulates the macro locking in the customer's loop at typical,
from VTUNE 0.6 V, and leaves ``doc/acquire_tt.png`` with VTUNE and the phase
error::

    make demo

The tests of the production trim and of the bench measurements::

    make test

``make BENCH CORNER=ss_3v0_m40c`` runs one bench at one corner
(acquire, lock, model, gain, trim, range, startup, settle, noise, supply,
stability), and ``make signoff`` runs the whole sign-off. ``make
model-check`` runs the model bench with three settling and two measured
cycles a phase on its transistor curve, and ``make datasheet RUN=... NOTE=...``
draws the datasheet's plots from the folders of a sign-off run.

The model bench (``benches/model_bench.py``) simulates block runs at each
corner with cpout held at 0.6, 1.5 and 2.4 V: a cycle at zero phase error
and cycles with UP or DOWN leading by 2 ns, then test-mode .noise. From
them ``pilotpump/model.py`` takes the pump currents, the on-time, the width
difference, the edge charges and S_i, and predicts the spur at the worst
residual, the code-16 spur, the static phase offset and the in-band floor.
It then compares the model with the transistors' average current at ten
phase errors from -500 to +500 ps.
``make layout`` draws cp_core and trim_dac into ``build/gds``.
``make crossings`` runs each block's shortest bench at the corner
crossings of the architecture, and the gain bench at fast process, 3.6 V
and -40 C, where the on-time is shortest. ``make mismatch`` runs the trim
bench, which also reads each trimmed sample's range over VTUNE, at the slow
cold corner with 200 samples and with a second draw of 30. Neither runs in
CI, and section 8 gives their results.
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

Each bench run is one ngspice thread. The clean-clone CI run of commit
e93baaf took 104 minutes on eight cores and 637 minutes of CPU, and that
of commit 859cb3f 97 minutes and 582 minutes of CPU, against the 30
minutes that CI aims at and 31 minutes for commit 09d5dc2. The
model bench took 1004, 1149 and 950 s of ngspice CPU at tt, ss and ff, and
the planted fault compensation_gate reruns it at every corner. The lock
bench at tt took 13 minutes alone in the run of 09d5dc2 and 28 minutes
beside seven other runs on 23 December 2026, so its run, the acquire run
and the model bench may take 45 minutes each. A longer run of the model
bench (``make model-check``) passed signoff's 30 minute limit on a loaded
machine and gave no figure. Cutting the run time, for example by giving
the planted fault only the block runs, is still to be done.

7 Layout
--------

cp_core and trim_dac are drawn by the scripts ``layout/cp_core.py`` and
``layout/trim_dac.py``, which place the kit's PCells and strap them by
hand. Each 8:1 mirror of cp_core is one common-centroid array of its nine
units, with dummies at the row ends and source straps fed at the centre.
The DAC's reference, fixed and trim source fingers share one array, with
each bit placed symmetrically about its centre, and its cascodes are a few
wide fingers beside it. The table below gives each cell's area from the
signoff runs of the CI run of commit 09d5dc2, before cp_core gained its
two compensation devices (area unchanged), and the devices of its extraction.

| Cell     | Area (um2) | Devices drawn                  |
|----------|------------|--------------------------------|
| cp_core  | 22,750     | 157 fingers, 30 after merging  |
| trim_dac | 50,998     | 334 fingers, 57 after merging  |

![cp_core](doc/cp_core_layout.png)

![trim_dac](doc/trim_dac_layout.png)

The pictures are rendered from the GDS by ``tools/render_layout.py``, for
example ``python tools/render_layout.py build/gds/cp_core.gds
doc/cp_core_layout.png``.

8 Crossings and mismatch
------------------------

``make crossings`` and ``make mismatch`` run outside CI. Section 3 of
the design notes gives their figures, misses included.

