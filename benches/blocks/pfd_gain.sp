pfd on-time difference against phase error
* ============================================================================
* pfd_gain.sp : pfd net on-time at seven phase errors
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
.param tref=4.904214559n tedge=100p tfirst=1n phase=0

vddd      vddd   0      {vdd}
vref      refs   0      pulse(0 {vdd} {tfirst+0.5n} {tedge} {tedge} {tref/2-tedge} {tref})
vdiv      divs   0      pulse(0 {vdd} {tfirst+0.5n+phase} {tedge} {tedge} {tref/2-tedge} {tref})
rref      refs   ref    50
rdiv      divs   div    50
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
.save v(vddd) v(up) v(upb) v(dn) v(dnb)

.control
* positive phase error: ref leads div
let phases = (-500, -25, -5, 0, 5, 25, 500)
let net    = vector(7)
let netx   = vector(7)
let tmeas  = 1e-9+0.5e-9+5*4.904214559e-9-0.8e-9
let k = 0
foreach ph -500p -25p -5p 0 5p 25p 500p
  alterparam phase = $ph
  reset
  tran 1p 34n 0 2p
  let vh = v(vddd)[0]/2
  meas tran up_on   when v(upb)=vh fall=1 td=$&tmeas
  meas tran up_off  when v(upb)=vh rise=1 td=$&tmeas
  meas tran dn_on   when v(dn)=vh  rise=1 td=$&tmeas
  meas tran dn_off  when v(dn)=vh  fall=1 td=$&tmeas
  meas tran xup_on  when v(up)=v(upb) cross=1 td=$&tmeas
  meas tran xup_off when v(up)=v(upb) cross=2 td=$&tmeas
  meas tran xdn_on  when v(dn)=v(dnb) cross=1 td=$&tmeas
  meas tran xdn_off when v(dn)=v(dnb) cross=2 td=$&tmeas
  let net[$&k]  = ((up_off-up_on)-(dn_off-dn_on))*1e12
  let netx[$&k] = ((xup_off-xup_on)-(xdn_off-xdn_on))*1e12
  let k = k+1
end

* results, net on-time is UP width minus DOWN width at the switch gates
let avg_slope  = (net[6]-net[0])/1000
let lead_slope = (net[5]-net[4])/20
let lag_slope  = (net[2]-net[1])/20
let lead_ratio = lead_slope/avg_slope
let lag_ratio  = lag_slope/avg_slope
let avgx       = (netx[6]-netx[0])/1000
let leadx      = (netx[5]-netx[4])/20/avgx
let lagx       = (netx[2]-netx[1])/20/avgx
let out0 = net[0]
let out1 = net[1]
let out2 = net[2]
let out3 = net[3]
let out4 = net[4]
let out5 = net[5]
let out6 = net[6]
let outx = netx[3]
echo "pfd.net_m500_ps = $&out0"
echo "pfd.net_m25_ps = $&out1"
echo "pfd.net_m5_ps = $&out2"
echo "pfd.net_0_ps = $&out3"
echo "pfd.net_p5_ps = $&out4"
echo "pfd.net_p25_ps = $&out5"
echo "pfd.net_p500_ps = $&out6"
echo "pfd.slope_avg = $&avg_slope"
echo "pfd.slope_lead_ratio = $&lead_ratio"
echo "pfd.slope_lag_ratio = $&lag_ratio"
echo "pfd.cross_net_0_ps = $&outx"
echo "pfd.cross_slope_avg = $&avgx"
echo "pfd.cross_slope_lead_ratio = $&leadx"
echo "pfd.cross_slope_lag_ratio = $&lagx"
.endc
.end
