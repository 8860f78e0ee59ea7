pfd timing at zero phase error
* ============================================================================
* pfd_timing.sp : pfd pulse widths, crossings and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
.param tref=4.904214559n tedge=100p tfirst=1n

vddd      vddd   0      {vdd}
vref      refs   0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv      divs   0      pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref      refs   ref    50
rdiv      divs   div    50

* Test is held high at the start, which sets both flip-flops, and its
* release fires one clean reset before the first clock edge.
vtest     test   0      pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

xpfd vddd 0 ref div test up upb dn dnb pfd

* ----------------------------------------------------------------------------
* Pump core as the switch-gate load
* ----------------------------------------------------------------------------
* The pump runs from its own supply so that vddd carries the pfd current
* alone. Its reference legs get the bias currents of code 16, and the big
* capacitors stand in for the quiet gate filters. Both outputs are held at
* 1.5 V.
vdda      vdda   0      {vdd}
vcpout    cpout  0      1.5
vdummy    dummy  0      1.5
iupref    pgate_raw  0          50u
idnref    vdda       ngate_raw  50u
ipcas     pcas       0          12.5u
incas     vdda       ncas       12.5u
rpgate    pgate_raw  pgate      1meg
cpgate    pgate      vdda       60p
rngate    ngate_raw  ngate      1meg
cngate    ngate      0          60p

xcp vdda 0 up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas cp_core

xwup      up     0      cparasitic c=12f
xwupb     upb    0      cparasitic c=12f
xwdn      dn     0      cparasitic c=12f
xwdnb     dnb    0      cparasitic c=12f

.options method=gear reltol=1e-4
.save v(vddd) i(vddd) i(vref) v(ref) v(up) v(upb) v(dn) v(dnb)

.control
let tref   = 4.904214559e-9
let tfirst = 1e-9
let tmeas  = tfirst+11*tref-0.5e-9
let tavg1  = tfirst+4*tref
let tavg2  = tfirst+14*tref
let tq1    = tfirst+11*tref-0.1e-9
let tq2    = tfirst+11*tref+1e-9
tran 2p 75n 0 5p
let vh = v(vddd)[0]/2

* test mode, before the release
meas tran test_up   find v(up)   at=0.25n
meas tran test_upb  find v(upb)  at=0.25n
meas tran test_dn   find v(dn)   at=0.25n
meas tran test_dnb  find v(dnb)  at=0.25n
meas tran test_idd  find i(vddd) at=0.25n

* switch-gate edges in cycle 12
meas tran up_on     when v(upb)=vh fall=1 td=$&tmeas
meas tran up_off    when v(upb)=vh rise=1 td=$&tmeas
meas tran dn_on     when v(dn)=vh  rise=1 td=$&tmeas
meas tran dn_off    when v(dn)=vh  fall=1 td=$&tmeas
meas tran dum_up_r  when v(up)=vh  rise=1 td=$&tmeas
meas tran dum_up_f  when v(up)=vh  fall=1 td=$&tmeas
meas tran dum_dn_f  when v(dnb)=vh fall=1 td=$&tmeas
meas tran dum_dn_r  when v(dnb)=vh rise=1 td=$&tmeas
meas tran xup_on    when v(up)=v(upb) cross=1 td=$&tmeas
meas tran xup_off   when v(up)=v(upb) cross=2 td=$&tmeas
meas tran xdn_on    when v(dn)=v(dnb) cross=1 td=$&tmeas
meas tran xdn_off   when v(dn)=v(dnb) cross=2 td=$&tmeas
meas tran vxup_on   find v(up) at=xup_on
meas tran vxup_off  find v(up) at=xup_off
meas tran vxdn_on   find v(dn) at=xdn_on
meas tran vxdn_off  find v(dn) at=xdn_off
meas tran ref_edge  when v(ref)=vh rise=1 td=$&tmeas

* supply over ten cycles, ref input charge over one rising edge
meas tran idd       avg i(vddd) from=$&tavg1 to=$&tavg2
meas tran qref      integ i(vref) from=$&tq1 to=$&tq2

* results
let w_up   = up_off-up_on
let w_dn   = dn_off-dn_on
let on_max = up_on gt dn_on ? up_on : dn_on
let off_mn = up_off lt dn_off ? up_off : dn_off
let t_on   = off_mn-on_max
let x_up   = xup_off-xup_on
let x_dn   = xdn_off-xdn_on
let out1   = t_on*1e12
let out2   = (w_up-w_dn)*1e12
let out3   = w_up*1e12
let out4   = w_dn*1e12
let out5   = (dum_up_f-dum_up_r)*1e12
let out6   = (dum_dn_r-dum_dn_f)*1e12
let out7   = x_up*1e12
let out8   = (x_up-x_dn)*1e12
let out9   = (up_on-dn_on)*1e12
let out10  = (up_on-ref_edge)*1e12
let out11  = -idd*1e6
let out12  = -qref/v(vddd)[0]*1e15
let out13  = -test_idd*1e6
echo "pfd.t_on_ps = $&out1"
echo "pfd.width_diff_ps = $&out2"
echo "pfd.width_up_ps = $&out3"
echo "pfd.width_dn_ps = $&out4"
echo "pfd.width_up_dummy_ps = $&out5"
echo "pfd.width_dn_dummy_ps = $&out6"
echo "pfd.width_cross_up_ps = $&out7"
echo "pfd.width_cross_diff_ps = $&out8"
echo "pfd.start_skew_ps = $&out9"
echo "pfd.delay_ps = $&out10"
echo "pfd.cross_up_on_v = $&vxup_on"
echo "pfd.cross_up_off_v = $&vxup_off"
echo "pfd.cross_dn_on_v = $&vxdn_on"
echo "pfd.cross_dn_off_v = $&vxdn_off"
echo "pfd.idd_ua = $&out11"
echo "pfd.cin_ref_ff = $&out12"
echo "pfd.test_up_v = $&test_up"
echo "pfd.test_upb_v = $&test_upb"
echo "pfd.test_dn_v = $&test_dn"
echo "pfd.test_dnb_v = $&test_dnb"
echo "pfd.idd_test_ua = $&out13"
.endc
.end
