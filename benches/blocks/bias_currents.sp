bias_currents
* ============================================================================
* bias_currents.sp : bias and trim currents against code
* ============================================================================

* ----------------------------------------------------------------------------
* Pump core stand-in
* ----------------------------------------------------------------------------
* Reference legs, eight source units a side and the cascode-bias diodes,
* sized as in the pump core. Both sides drive cpout, as in test mode.
.subckt pump_model vdda vss cpout pgate_raw pgate ngate_raw ngate pcas ncas ibias
xupref     uprefmid   pgate_raw  vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xuprefcas  pgate_raw  pcas       uprefmid  vdda  sg13_hv_pmos  w=40u  l=0.45u ng=2
xup1       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup2       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup3       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup4       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup5       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup6       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup7       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xup8       upmid      pgate      vdda      vdda  sg13_hv_pmos  w=120u l=2u    ng=6
xupcas     cpout      pcas       upmid     vdda  sg13_hv_pmos  w=320u l=0.45u ng=16
xdnref     dnrefmid   ngate_raw  vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdnrefcas  ngate_raw  ncas       dnrefmid  vss   sg13_hv_nmos  w=20u  l=0.45u ng=1
xdn1       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn2       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn3       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn4       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn5       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn6       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn7       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdn8       dnmid      ngate      vss       vss   sg13_hv_nmos  w=100u l=3u    ng=4
xdncas     cpout      ncas       dnmid     vss   sg13_hv_nmos  w=160u l=0.45u ng=8
xpcasdiode pcas       pcas       vdda      vdda  sg13_hv_pmos  w=6.5u l=2u
xncasdiode ncas       ncas       vss       vss   sg13_hv_nmos  w=2.5u l=2u
xbufdiode  ibias      ibias      vdda      vdda  sg13_hv_pmos  w=28u  l=2u    ng=2
.ends pump_model

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdda       vdda       0          {vdd}
vsensesup  vdda       vddbias    0
iiref      vdda       iref       dc 50u ac 1
riref      vdda       iref       10meg

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
xbias vddbias 0 iref biasup pgate ngate_raw ngate biaspcas biasncas biasibias dacref daccas bias_gen
xdac vddbias 0 trim4 trim3 trim2 trim1 trim0 dacref dacout daccas trim_dac
xcore vdda 0 cpout pgate_raw pgate ngate_raw ngate pcas ncas ibias pump_model

* ----------------------------------------------------------------------------
* Current sense
* ----------------------------------------------------------------------------
vsenseup   pgate_raw  biasup     0
vsensedn   dacout     ngate_raw  0
vsensepcas pcas       biaspcas   0
vsensencas biasncas   ncas       0
vsenseibs  ibias      biasibias  0
vcpout     cpout      0          1.5
hnet       netnoise   0          vcpout  1

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
vtrim4     trim4      0          0
vtrim3     trim3      0          0
vtrim2     trim2      0          0
vtrim1     trim1      0          0
vtrim0     trim0      0          0

.control
op
let supply = v(vdda)
set home = $curplot
let down = vector(32)

* DOWN reference at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor(($code - 16*bit4)/8)
  let bit2 = floor(($code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor(($code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = $code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level4 = {$home}.supply*bit4
  let level3 = {$home}.supply*bit3
  let level2 = {$home}.supply*bit2
  let level1 = {$home}.supply*bit1
  let level0 = {$home}.supply*bit0
  alter vtrim4 dc = level4
  alter vtrim3 dc = level3
  alter vtrim2 dc = level2
  alter vtrim1 dc = level1
  alter vtrim0 dc = level0
  op
  let {$home}.down[$code] = i(vsensedn)
  destroy $curplot
end

* Other outputs at code 16
alter vtrim4 dc = supply
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
op
let upref   = i(vsenseup)
let pcasout = i(vsensepcas)
let ncasout = i(vsensencas)
let ibsout  = i(vsenseibs)
* own supply, iref, and the currents sunk from the pump and buffer diodes
let idd     = i(vsensesup) + 50u + upref + pcasout + ibsout
let ratio   = ({$home}.down[16]/upref - 1)*100

* Steps in units of the nominal step
let nominal = 0.005*upref
let step    = ({$home}.down[1,31] - {$home}.down[0,30])/nominal
let stepmin = minimum(step)
let stepmax = maximum(step)
let span    = ({$home}.down[31] - {$home}.down[0])/upref*100

let up_ua      = upref*1e6
let code0_ua   = {$home}.down[0]*1e6
let code16_ua  = {$home}.down[16]*1e6
let code31_ua  = {$home}.down[31]*1e6
let pcas_ua    = pcasout*1e6
let ncas_ua    = ncasout*1e6
let ibias_ua   = ibsout*1e6
let supply_ua  = idd*1e6
echo "bias.up_ref_ua = $&up_ua"
echo "bias.down_code0_ua = $&code0_ua"
echo "bias.down_code16_ua = $&code16_ua"
echo "bias.down_code31_ua = $&code31_ua"
echo "bias.down_up_code16_pct = $&ratio"
echo "bias.trim_span_pct = $&span"
echo "bias.step_min = $&stepmin"
echo "bias.step_max = $&stepmax"
echo "bias.pcas_ua = $&pcas_ua"
echo "bias.ncas_ua = $&ncas_ua"
echo "bias.ibias_ua = $&ibias_ua"
echo "bias.supply_ua = $&supply_ua"

* Gate filter time constants at code 16
ac dec 50 1 10k
let upgain = abs(v(pgate)/v(pgate_raw))
let dngain = abs(v(ngate)/v(ngate_raw))
meas ac upcorner when upgain=0.7071 fall=1
meas ac dncorner when dngain=0.7071 fall=1
let tau_up_us = 1e6/(2*pi*upcorner)
let tau_dn_us = 1e6/(2*pi*dncorner)
echo "bias.tau_up_us = $&tau_up_us"
echo "bias.tau_dn_us = $&tau_dn_us"

* Filter resistor noise in the net output current at 100 kHz
noise v(netnoise) iiref lin 1 100k 100k 1
let upfilter = onoise_n.xbias.xrfiltup.nr1^2
let dnfilter = onoise_n.xbias.xrfiltdn.nr1^2
echo "bias.filter_noise_up = $&upfilter"
echo "bias.filter_noise_down = $&dnfilter"
.endc
.end
