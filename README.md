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
``signoff/pilotpump.toml`` in the clean-clone CI run of commit 2dd1f11 on
24 December 2026 (``bash .ci/run``, 34 minutes on eight cores). cp_core
and trim_dac are simulated from their extraction (capacitance only), and
pfd, replica_buffer and bias_gen from their schematics, a mix that signoff
reports as schematic. Corners are tt at 3.3 V and 27 C, ss at 3.0 V and
-40 C with wcs passives, and ff at 3.6 V and 85 C with bcs passives. A row
over mismatch samples gives the worst of its 30 samples. The datasheet
(``doc/datasheet.rst``) gives the same figures with their plots.

| Row                                             | Limit          | tt      | ss      | ff      | Status  |
|-------------------------------------------------|----------------|---------|---------|---------|---------|
| trim residual (%)                               | at most 1      | 0.36    | 0.35    | 0.41    | met     |
| net current over VTUNE 0.6 to 2.4 V (%)         | at most 3      | 0.34    | 0.31    | 0.35    | met     |
| the same, each sample after its trim (%)        | at most 3      |         | 0.54    |         | met     |
| average gain (nA/ps)                            | 77.52 to 85.64 | 80.84   | 81.38   | 80.83   | met     |
| local slope, reference leading (%)              | at most 10     | 4.62    | 2.64    | 3.48    | met     |
| local slope, reference lagging (%)              | at most 10     | 1.34    | 2.37    | 2.82    | met     |
| charge-pump noise floor (dBc/Hz)                | at most -110   | -112.09 | -112.29 | -111.95 | met     |
| buffer phase margin (degrees)                   | at least 60    | 68.72   | 69.80   | 65.07   | met     |
| the same at -40 C, 3.0 and 3.6 V (degrees)      | at least 60    |         |         | 61.56, 65.13 | met |
| buffer offset after trim (mV)                   | at most 10     | 6.59    | 6.29    | 6.96    | met     |
| reference spur, model (dBc)                     | at most -75    | -95.8   | -92.6   | -98.3   | met     |
| largest edge-charge doublet, model (fC)         | at most 50     | 10.4    | 13.7    | 9.0     | met     |
| static offset at VTUNE 0.6 V, model (ps)        | -30 to 30      | 1.19    | 0.11    | 1.70    | met     |
| static offset at VTUNE 1.5 V, model (ps)        | -30 to 30      | 0.00    | -7.06   | 2.44    | met     |
| static offset at VTUNE 2.4 V, model (ps)        | -30 to 30      | -8.64   | -9.85   | -2.64   | met     |
| model against the transistor curve (uA)         | at most 2      | 0.16    | 0.14    | 0.21    | met     |
| supply current (mA)                             | at most 4.5    | 2.55    |         |         | met     |
| peak phase error in lock (ps)                   | at most 50     | 0.44    | 6.75    | 2.86    | met     |
| acquisition from VTUNE 0.6 V (us)               | at most 5      | 0.93    |         |         | met     |
| startup from a supply ramp (us)                 | at most 2000   | 52.9    | 89.1    | 30.3    | met     |
| net current settled after a code step (ms)      | at most 10     | 4.64    | 7.30    | 2.77    | met     |

Every row of the specification was met in that run, and so were the
project rows and the nine goals that compare the model's code-16 spur and
static offset with the lock and gain benches and those two benches with
each other. The buffer's phase margin is read over the whole VTUNE range,
with 25 mV steps over the input pairs' hand-over, and its worst point lies
at VTUNE 2.4 V at every corner. The planted faults dummy_switch_gate and
cp_core's strap were caught, but the build of compensation_gate failed
there, when KLayout could not open the kit's ptap1 PCell source, which is
in place. That run therefore ended in SIGNOFF FAIL for pilotpump. The
clean-clone CI run of commit 3ec3dfc, which changes only documents and
plots, gave the same values.csv, caught all three faults
(dummy_switch_gate by the range row at 46.40 to 46.54 %, compensation_gate
by the doublet row at 78.1 to 81.1 fC, the strap by LVS), ended in SIGNOFF
PASS for all three configurations with signoff/pending empty, and exited 0
after 34.5 minutes and 247 CPU minutes. The static
offset rows hold the model's offset at each VTUNE within the 30 ps of the
offset budget (architecture, section 4.5), and the lock runs at the ends
of the VTUNE range, which CI does not run, are recorded in section 3.3 of
the design notes. The replica buffer's reference divider has two more
resistors than before, which changes the order of the mismatch draws, so
the 30 samples of each corner are not those of earlier runs.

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
(acquire, lock, model, edges, gain, trim, range, startup, settle, noise,
supply, stability), and ``make signoff`` runs the whole sign-off. ``make
model-check`` runs the model bench with three settling and two measured
cycles a phase on its transistor curve. ``make lock-ends`` runs the lock
bench at every corner with the VCO centred at VTUNE 0.6 and 2.4 V, and
``make lock-worst`` runs it there at the trim code whose residual the
model finds worst (``MODEL_RUN=`` names a folder of model bench runs to
take the codes from). ``make datasheet RUN=... NOTE=...`` draws the
datasheet's plots from the folders of a sign-off run.

The model bench (``benches/model_bench.py``) simulates block runs at each
corner with cpout held at 0.6, 1.5 and 2.4 V: a cycle at zero phase error
and cycles with UP or DOWN leading by 2 ns, then test-mode .noise. From
them ``pilotpump/model.py`` takes the pump currents, the on-time and the
width difference, timed where each output switch's gate crosses half the
supply, and S_i. A second transient at each VTUNE then runs at the static
offset that the model predicts there, and the edge charges are read from
that cycle, so that the model works at the loop's own operating point.
The model predicts the spur at the worst residual, the code-16 spur and
the static offset at each VTUNE, and the in-band floor. At each VTUNE end
it also reads, by test-mode operating points, the trim code whose
residual lies nearest to the 3 % of the sign that it finds worse, and
gives its spur there. It then compares the model with the transistors'
average current at ten phase errors from -500 to +500 ps. The edges
bench (``benches/model_bench.py edges``) runs the block transients alone
and gives the largest edge-charge doublet, which the edge_doublet row and
its planted fault read.
The stability bench (``benches/stability.py``) reads the replica buffer's
loop by Middlebrook's double injection, idle, sourcing and sinking the
steered current, on a 0.1 V grid of VTUNE from 0.6 to 2.4 V and in 25 mV
steps within 0.1 V of the input pairs' hand-over, which a DC sweep of
both pairs' transconductance finds first.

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
samples, in the clean-clone CI run of commit 2dd1f11 on 24 December 2026,
with eight runs on eight cores. A run's time is taken from the times of the
files in its folder, from its first file to its last.

| Bench     | Runs | Run time (min) | Longest run (min) |
|-----------|------|----------------|-------------------|
| trim      | 90   | 87.4           | 9.2               |
| lock      | 3    | 43.2           | 15.6              |
| gain      | 3    | 29.3           | 10.6              |
| model     | 3    | 25.7           | 10.1              |
| acquire   | 1    | 11.8           | 11.8              |
| noise     | 4    | 8.4            | 2.6               |
| edges     | 3    | 8.2            | 2.9               |
| stability | 5    | 8.0            | 2.2               |
| startup   | 3    | 2.9            | 1.1               |
| range     | 4    | 2.2            | 0.7               |
| supply    | 1    | 2.1            | 2.1               |
| settle    | 3    | 1.3            | 0.5               |
| all       | 123  | 230.4          |                   |

The whole CI run took 33.6 minutes and 249 minutes of CPU (246.8 user and
2.4 system, read by ``/usr/bin/time`` around ``bash .ci/run``), against
the 35 minutes and 180 CPU minutes that the architecture sets (section
4.7). The CPU target is missed. The CI run of commit 14329ef took 178
CPU minutes. Against it, the benches that did not change ran 27 to 32 %
longer in this run (lock, gain, model, acquire), and the trim bench 68 %
longer on its new mismatch draws. The former stability deck, run alone
at tt on the same day, took 111 s against the 78 s of its longest run in
the CI run of commit 14329ef. The stability bench reads 26 VTUNE points in
three states at each corner where the former deck read three points, and
its five runs (three corners and the two supplies of
buffer_phase_margin_fast_cold) took 8.0 minutes against the former deck's
3.7 minutes for three. The locked rows start the longest benches first,
so the lock runs start at once. A machine with two cores would need about
two hours.

7 Layout
--------

cp_core and trim_dac are drawn by the scripts ``layout/cp_core.py`` and
``layout/trim_dac.py``, which place the kit's PCells and strap them by
hand. Each 8:1 mirror of cp_core is one common-centroid array of its nine
units, with dummies at the row ends and source straps fed at the centre.
The DAC's reference, fixed and trim source fingers share one array, with
each bit placed symmetrically about its centre, and its cascodes are a few
wide fingers beside it. The steering pairs and the compensation devices
are five-micrometre fingers beside the cascodes. The table below gives
each cell's area and the devices of its extraction from the signoff runs
of the CI run of commit 14329ef.

| Cell     | Area (um2) | Devices drawn                  |
|----------|------------|--------------------------------|
| cp_core  | 22,750     | 161 fingers, 32 after merging  |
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

