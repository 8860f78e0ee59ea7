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
``signoff/pilotpump.toml`` in the clean-clone CI run of commit bb790be on
23 December 2026 (``bash .ci/run``, 50 minutes on eight cores). cp_core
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
| average gain (nA/ps)                            | 77.52 to 85.64 | 79.18   | 79.80   | 79.76   | met     |
| local slope, reference leading (%)              | at most 10     | 1.11    | 0.16    | 8.19    | met     |
| local slope, reference lagging (%)              | at most 10     | 1.28    | 2.04    | 1.51    | met     |
| charge-pump noise floor (dBc/Hz)                | at most -110   | -112.02 | -112.25 | -111.85 | met     |
| buffer phase margin (degrees)                   | at least 60    | 68.60   | 69.61   | 63.07   | met     |
| buffer offset after trim (mV)                   | at most 10     | 7.92    | 7.52    | 8.23    | met     |
| reference spur, model (dBc)                     | at most -75    | -93.2   | -90.9   | -94.8   | met     |
| largest edge-charge doublet, model (fC)         | at most 50     | 24.9    | 29.6    | 23.3    | met     |
| model against the transistor curve (uA)         | at most 2      | 0.29    | 0.28    | 0.36    | met     |
| supply current (mA)                             | at most 4.5    | 2.60    |         |         | met     |
| peak phase error in lock (ps)                   | at most 50     | 8.65    | 10.25   | 8.45    | met     |
| acquisition from VTUNE 0.6 V (us)               | at most 5      | 0.89    |         |         | met     |
| startup from a supply ramp (us)                 | at most 2000   | 52.9    | 89.1    | 30.3    | met     |
| net current settled after a code step (ms)      | at most 10     | 4.64    | 7.30    | 2.77    | met     |

Every row of the specification was met in that run, and so were the
project rows, the nine goals that compare the model's code-16 spur and
static offset with the lock and gain benches and those two benches with
each other, and the three planted faults. All three configurations ended
in SIGNOFF PASS, signoff/pending is empty, and CI exited 0. The edge-charge
doublet row holds the charge that the two steering pairs leave uncancelled
to the 50 fC of the spur budget (architecture, section 4.5).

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
cycles a phase on its transistor curve, ``make lock-ends`` runs the lock
bench at typical with the VCO centred at VTUNE 0.6 and 2.4 V, and ``make
datasheet RUN=... NOTE=...`` draws the datasheet's plots from the folders
of a sign-off run.

The model bench (``benches/model_bench.py``) simulates block runs at each
corner with cpout held at 0.6, 1.5 and 2.4 V: a cycle at zero phase error
and cycles with UP or DOWN leading by 2 ns, then test-mode .noise. From
them ``pilotpump/model.py`` takes the pump currents, the on-time and the
width difference, timed where each output switch's gate crosses half the
supply, the edge charges and S_i. It predicts the spur at the worst
residual, the code-16 spur, the static phase offset, the largest
edge-charge doublet and the in-band floor.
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

Each bench run is one ngspice thread. The table below gives the run time of
each bench of ``signoff/pilotpump.toml``, summed over its corners and
samples, in the clean-clone CI run of commit bb790be on 23 December 2026,
with eight runs on eight cores. A run's time is taken from the times of the
files in its folder, from its first file to its last.

| Bench     | Runs | Run time (min) | Longest run (min) |
|-----------|------|----------------|-------------------|
| trim      | 90   | 117.3          | 6.0               |
| lock      | 3    | 40.9           | 14.1              |
| gain      | 3    | 28.3           | 10.1              |
| model     | 3    | 24.7           | 9.1               |
| noise     | 4    | 20.1           | 5.8               |
| acquire   | 1    | 10.5           | 10.5              |
| supply    | 1    | 7.4            | 7.4               |
| stability | 3    | 6.7            | 2.6               |
| startup   | 3    | 2.7            | 0.9               |
| range     | 4    | 2.4            | 0.7               |
| settle    | 3    | 1.2            | 0.4               |
| all       | 118  | 262.1          |                   |

The whole CI run took 50 minutes, against the 30 minutes that CI aims at.
Of these the spec check of ``signoff/pilotpump.toml`` took 37.7 minutes
and its planted faults 9.8 minutes, most of them the model bench at three
corners for compensation_gate. The model bench took 492, 541 and 438 s of
ngspice CPU at tt, ss and ff. signoff starts the runs in the order of the
specification's rows, so the lock bench, the longest run, starts only
after the 90 trim runs and the gain, noise, stability, model and supply
runs, 21 to 24 minutes into the spec check, and its last run ends it. The
trim runs at ss spend most of their time in the tester's cold starts at
-40 C, about 10 s each and several a sample, which the second way of
reaching each point needs. Cutting the CI time to 30 minutes needs the
trim runs or the lock bench shortened, and is still to be done.

``make model-check`` took 697 s of CPU at tt and moved no curve point by
more than 0.011 uA (design notes, section 2.9).

The CI runs of commits e93baaf and 859cb3f took 104 and 97 minutes while
other long runs shared the machine, and the model bench took 950 to 1149 s
of CPU a corner in them. A signoff run of commit 3555827 on the same day,
beside up to four other runs, took 51 minutes.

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

