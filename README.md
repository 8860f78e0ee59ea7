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
``signoff/pilotpump.toml`` in the clean-clone CI run of commit f8249cb on
23 December 2026 (``bash .ci/run``, 33 minutes on eight cores). cp_core
and trim_dac are simulated from their extraction (capacitance only), and
pfd, replica_buffer and bias_gen from their schematics, a mix that signoff
reports as schematic. Every figure here is from that extracted core.
Corners are tt at 3.3 V and 27 C, ss at 3.0 V and -40 C with wcs passives,
and ff at 3.6 V and 85 C with bcs passives. A row over mismatch samples
gives the worst of its 30 samples.

| Row                                             | Limit          | tt      | ss      | ff      | Status  |
|-------------------------------------------------|----------------|---------|---------|---------|---------|
| trim residual (%)                               | at most 1      | 0.35    | 0.42    | 0.35    | met     |
| two ways to each tester point (uA)              | at most 0.05   | 0.00007 | 0.00005 | 0.00005 | met     |
| net current over VTUNE 0.6 to 2.4 V (%)         | at most 3      | 0.37    | 0.34    | 0.38    | met     |
| the same, each sample after its trim (%)        | at most 3      |         | 0.54    |         | met     |
| net current over VTUNE at ss, 3.0 V, 85 C (%)   | at most 3      |         | 0.38    |         | met     |
| average gain (nA/ps)                            | 77.52 to 85.64 | 78.85   | 79.36   | 78.53   | met     |
| local slope, reference leading (%)              | at most 10     | 3.93    | 3.06    | 6.07    | met     |
| local slope, reference lagging (%)              | at most 10     | 2.52    | 3.33    | 0.73    | met     |
| charge-pump noise floor (dBc/Hz)                | at most -110   | -112.02 | -112.25 | -111.85 | met     |
| noise floor at ss, 3.0 V and 85 C (dBc/Hz)      | at most -110   |         | -110.58 |         | met     |
| buffer phase margin (degrees)                   | at least 60    | 68.60   | 69.61   | 63.07   | met     |
| buffer offset after trim (mV)                   | at most 10     | 10.17   | 9.15    | 11.07   | missed  |
| supply current (mA)                             | at most 4.5    | 2.58    |         |         | met     |
| peak phase error in lock (ps)                   | at most 50     | 10.99   | 13.73   | 15.38   | met     |
| acquisition from VTUNE 0.6 V (us)               | at most 5      | 0.88    |         |         | met     |
| startup from a supply ramp (us)                 | at most 2000   | 52.9    | 89.1    | 30.3    | met     |
| net current settled after a code step (ms)      | at most 10     | 4.64    | 7.30    | 2.77    | met     |

The run ends in SIGNOFF OPEN, and one row besides those of the error and
noise model, which is not built yet, stands in ``signoff/pending``. The
buffer offset misses its 10 mV at tt and ff in one sample, sample 18, after
the three attempts of section 2.3 of the design notes. Every sample of
every row has its figure. At ss, no DC analysis reached three VTUNE points
of sample 15 at -40 C in this run (0.7, 0.9 and 1.1 V), and the trim bench
read them by a slow transient from the settled point at the tester's VTUNE
(section 2.5 of the design notes). The sample's range is 0.34 %. The
drawn cells' own configurations pass in the same CI run: cp_core's mirror
ratio is at most 0.39 % against 2 %, and trim_dac's step error at most
0.090 step against 0.25 over 30 samples at every corner. The project row
range_ramp, which compares the DC reads over VTUNE with slow ramps of the
VTUNE source (section 3), came after that run. In the second mismatch draw
of 30 samples at ss (signoff sim with ``--seed 2``, 23 December 2026) it
reads at most 0.021 uA against 0.05 uA.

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
(acquire, lock, gain, trim, range, startup, settle, noise, supply,
stability), and ``make signoff`` runs the whole sign-off.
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
samples, in the clean-clone CI run of commit 09d5dc2 on 23 December 2026,
with eight runs on eight cores. That run has the netlists and layout of the
run of section 2 and gave the same results table. A run's time is
taken from the times of the files in its folder, from its netlist to its
log.

| Bench     | Runs | Run time (min) | Longest run (min) |
|-----------|------|----------------|-------------------|
| trim      | 90   | 86.3           | 9.0               |
| lock      | 3    | 37.4           | 12.9              |
| gain      | 3    | 25.0           | 9.1               |
| noise     | 4    | 16.4           | 4.7               |
| acquire   | 1    | 9.9            | 9.9               |
| supply    | 1    | 6.9            | 6.9               |
| stability | 3    | 6.1            | 2.4               |
| startup   | 3    | 2.7            | 1.0               |
| range     | 4    | 1.4            | 0.4               |
| settle    | 3    | 1.1            | 0.4               |
| all       | 115  | 193.3          |                   |

The longest trim run is sample 15 at ss. Its VTUNE sweep down from 1.5 V
fails after 3 minutes of gmin and source stepping, and three of its points
take the transient read (section 2 above). A typical trim run takes 0.5 to
1 minute. The planted fault reruns the range bench at every corner in a
further 36 s, and trim_dac's own configuration runs its 90 step runs in
110 s. The whole CI run of 09d5dc2 took 31 minutes on eight cores,
208 minutes of CPU.

The extracted core costs about three times the schematic in a transient.
With a 20 ps cap, a 100 ns run of the lock bench at tt took 145 s, 107 s
per 15 reference cycles against 33 s on the schematic, and 117 s of it
went to loading devices. That run was made on the extraction of
22 December 2026, before trim_dac's cascodes were redrawn as a few wide
fingers, which halved its device count. The lock and acquire benches therefore run with a
relaxed tolerance and the gain bench with a 10 ps cap (section 2.5 of the
design notes).

7 Layout
--------

cp_core and trim_dac are drawn by the scripts ``layout/cp_core.py`` and
``layout/trim_dac.py``, which place the kit's PCells and strap them by
hand. Each 8:1 mirror of cp_core is one common-centroid array of its nine
units, with dummies at the row ends and source straps fed at the centre.
The DAC's reference, fixed and trim source fingers share one array, with
each bit placed symmetrically about its centre, and its cascodes are a few
wide fingers beside it. The table below gives each cell's area from the
signoff runs of the CI run of section 2, and the devices of its extraction.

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

