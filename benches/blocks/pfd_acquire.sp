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
* operating point leaves in its flip-flops.
.param tref=4.904214559n tedge=100p tfirst=1n
.param tslow={tref/0.97} tfast={tref/1.03}

vddd      vddd   0      {vdd}
vload     vload  0      {vdd}
vmid      mid    0      1.5
vref      refs   0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
vdivs     divss  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tslow/2-tedge} {tslow})
vdivf     divfs  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tfast/2-tedge} {tfast})
vdivc     divcs  0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref      refs   ref    50
rdivs     divss  divs   50
rdivf     divfs  divf   50
rdivc     divcs  divc   50
vtest     test   0      pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vcold     cold   0      0

xslow vddd 0 ref divs test sup supb sdn sdnb pfd
xfast vddd 0 ref divf test fup fupb fdn fdnb pfd
xcold vddd 0 ref divc cold cup cupb cdn cdnb pfd

* ----------------------------------------------------------------------------
* Switch-gate loads
* ----------------------------------------------------------------------------
xls1      mid    sup    vload  vload  sg13_hv_pmos w=40u l=0.45u
xls2      mid    supb   vload  vload  sg13_hv_pmos w=40u l=0.45u
xls3      mid    sdn    0      0      sg13_hv_nmos w=16u l=0.45u
xls4      mid    sdnb   0      0      sg13_hv_nmos w=16u l=0.45u
xlf1      mid    fup    vload  vload  sg13_hv_pmos w=40u l=0.45u
xlf2      mid    fupb   vload  vload  sg13_hv_pmos w=40u l=0.45u
xlf3      mid    fdn    0      0      sg13_hv_nmos w=16u l=0.45u
xlf4      mid    fdnb   0      0      sg13_hv_nmos w=16u l=0.45u
xlc1      mid    cup    vload  vload  sg13_hv_pmos w=40u l=0.45u
xlc2      mid    cupb   vload  vload  sg13_hv_pmos w=40u l=0.45u
xlc3      mid    cdn    0      0      sg13_hv_nmos w=16u l=0.45u
xlc4      mid    cdnb   0      0      sg13_hv_nmos w=16u l=0.45u
xws1      sup    0      cparasitic c=10f
xws2      supb   0      cparasitic c=10f
xws3      sdn    0      cparasitic c=10f
xws4      sdnb   0      cparasitic c=10f
xwf1      fup    0      cparasitic c=10f
xwf2      fupb   0      cparasitic c=10f
xwf3      fdn    0      cparasitic c=10f
xwf4      fdnb   0      cparasitic c=10f
xwc1      cup    0      cparasitic c=10f
xwc2      cupb   0      cparasitic c=10f
xwc3      cdn    0      cparasitic c=10f
xwc4      cdnb   0      cparasitic c=10f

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
