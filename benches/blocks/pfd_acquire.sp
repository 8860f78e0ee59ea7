pfd behaviour with frequency error and without an initial reset
* ============================================================================
* pfd_acquire.sp : pfd under frequency error and cold start
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
* Three detectors share the supply. The first sees div 3 % slow and the
* second div 3 % fast, so the phase error runs through more than one full
* cycle (cycle slips) in the 40 reference periods. The third sees zero
* error but never gets the test pulse, so it starts from whatever state the
* operating point leaves in its flip-flops. Each detector has its own 50 ohm
* from the reference source, so the inputs do not load one another.
.param tref=4.904214559n tedge=100p tfirst=1n
.param tslow={tref/0.97} tfast={tref/1.03}

vddd      vddd   0      {vdd}
vref      refs   0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
vdivs     divss  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tslow/2-tedge} {tslow})
vdivf     divfs  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tfast/2-tedge} {tfast})
vdivc     divcs  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rrefs     refs   refs_in 50
rreff     refs   reff_in 50
rrefc     refs   refc_in 50
rdivs     divss  divs   50
rdivf     divfs  divf   50
rdivc     divcs  divc   50
vtest     test   0      pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vcold     cold   0      0

xslow vddd 0 refs_in divs test sup supb sdn sdnb pfd
xfast vddd 0 reff_in divf test fup fupb fdn fdnb pfd
xcold vddd 0 refc_in divc cold cup cupb cdn cdnb pfd

* ----------------------------------------------------------------------------
* Pump cores as the switch-gate loads
* ----------------------------------------------------------------------------
* Each detector drives its own pump core, biased as in the timing bench,
* with both outputs held at 1.5 V.
vdda      vdda   0      {vdd}
vcpout    cpout  0      1.5
vdummy    dummy  0      1.5

iupref_s  spraw  0      50u
idnref_s  vdda   snraw  50u
ipcas_s   spcas  0      12.5u
incas_s   vdda   sncas  12.5u
rpgate_s  spraw  spgate 1meg
cpgate_s  spgate vdda   60p
rngate_s  snraw  sngate 1meg
cngate_s  sngate 0      60p
xcps vdda 0 sup supb sdn sdnb cpout dummy spraw spgate snraw sngate spcas sncas cp_core

iupref_f  fpraw  0      50u
idnref_f  vdda   fnraw  50u
ipcas_f   fpcas  0      12.5u
incas_f   vdda   fncas  12.5u
rpgate_f  fpraw  fpgate 1meg
cpgate_f  fpgate vdda   60p
rngate_f  fnraw  fngate 1meg
cngate_f  fngate 0      60p
xcpf vdda 0 fup fupb fdn fdnb cpout dummy fpraw fpgate fnraw fngate fpcas fncas cp_core

iupref_c  cpraw  0      50u
idnref_c  vdda   cnraw  50u
ipcas_c   cpcas  0      12.5u
incas_c   vdda   cncas  12.5u
rpgate_c  cpraw  cpgate 1meg
cpgate_c  cpgate vdda   60p
rngate_c  cnraw  cngate 1meg
cngate_c  cngate 0      60p
xcpc vdda 0 cup cupb cdn cdnb cpout dummy cpraw cpgate cnraw cngate cpcas cncas cp_core

xws1      sup    0      cparasitic c=12f
xws2      supb   0      cparasitic c=12f
xws3      sdn    0      cparasitic c=12f
xws4      sdnb   0      cparasitic c=12f
xwf1      fup    0      cparasitic c=12f
xwf2      fupb   0      cparasitic c=12f
xwf3      fdn    0      cparasitic c=12f
xwf4      fdnb   0      cparasitic c=12f
xwc1      cup    0      cparasitic c=12f
xwc2      cupb   0      cparasitic c=12f
xwc3      cdn    0      cparasitic c=12f
xwc4      cdnb   0      cparasitic c=12f

.options method=gear reltol=1e-4
.save v(vddd) v(supb) v(sdn) v(fupb) v(fdn) v(cupb) v(cdn)

.control
let tref  = 4.904214559e-9
let tstop = 1e-9+40*tref
let t1    = 1e-9+4*tref
let tc    = 1e-9+4*tref-0.5e-9
tran 2p $&tstop 0 5p
let vdd  = v(vddd)[0]
let vh   = vdd/2

* mean on-fraction of each output after the first four cycles
meas tran s_up avg v(supb) from=$&t1 to=$&tstop
meas tran s_dn avg v(sdn)  from=$&t1 to=$&tstop
meas tran f_up avg v(fupb) from=$&t1 to=$&tstop
meas tran f_dn avg v(fdn)  from=$&t1 to=$&tstop
let slow_up = 1-s_up/vdd
let slow_dn = s_dn/vdd
let fast_up = 1-f_up/vdd
let fast_dn = f_dn/vdd

* pulse counts: every div edge must end in a reset, so each output must
* keep returning to its off state
let ts   = time ge t1
let sup  = (v(supb) lt vh)*ts
let sdn  = (v(sdn) gt vh)*ts
let fup  = (v(fupb) lt vh)*ts
let fdn  = (v(fdn) gt vh)*ts
let n    = length(ts)
let s_up_n = mean((sup[1,n-1]-sup[0,n-2]) gt 0)*(n-1)
let s_dn_n = mean((sdn[1,n-1]-sdn[0,n-2]) gt 0)*(n-1)
let f_up_n = mean((fup[1,n-1]-fup[0,n-2]) gt 0)*(n-1)
let f_dn_n = mean((fdn[1,n-1]-fdn[0,n-2]) gt 0)*(n-1)

* cold start: t_on in cycle 5
meas tran c_on1 when v(cupb)=vh fall=1 td=$&tc
meas tran c_off1 when v(cupb)=vh rise=1 td=$&tc
meas tran c_on2 when v(cdn)=vh rise=1 td=$&tc
meas tran c_off2 when v(cdn)=vh fall=1 td=$&tc
let on_max = c_on1 gt c_on2 ? c_on1 : c_on2
let off_mn = c_off1 lt c_off2 ? c_off1 : c_off2
let cold_on = (off_mn-on_max)*1e12
let cold_diff = ((c_off1-c_on1)-(c_off2-c_on2))*1e12

echo "pfd.slow_up_fraction = $&slow_up"
echo "pfd.slow_dn_fraction = $&slow_dn"
echo "pfd.fast_up_fraction = $&fast_up"
echo "pfd.fast_dn_fraction = $&fast_dn"
echo "pfd.slow_up_pulses = $&s_up_n"
echo "pfd.slow_dn_pulses = $&s_dn_n"
echo "pfd.fast_up_pulses = $&f_up_n"
echo "pfd.fast_dn_pulses = $&f_dn_n"
echo "pfd.cold_t_on_ps = $&cold_on"
echo "pfd.cold_width_diff_ps = $&cold_diff"
.endc
.end
