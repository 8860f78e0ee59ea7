bias_startup
* ============================================================================
* bias_startup.sp : start-up of the bias and gate filters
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
.param tramp=1u vstart=0 tstep=1
vdda       vdda       0          dc {vdd} pwl(0 {vstart} {tramp} {vdd})
iiref      vdda       iref       50u
riref      vdda       iref       10meg

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
xbias vdda 0 iref pgate_raw pgate ngate_raw ngate pcas ncas ibias dacref daccas bias_gen
xdac vdda 0 vdda 0 0 0 trim0 dacref ngate_raw daccas trim_dac
xcore vdda 0 cpout pgate_raw pgate ngate_raw ngate pcas ncas ibias pump_model

* ----------------------------------------------------------------------------
* Output held as in test mode
* ----------------------------------------------------------------------------
vcpout     cpout      0          1.5

* ----------------------------------------------------------------------------
* Trim code 16, stepped to 17 at tstep
* ----------------------------------------------------------------------------
vtrim0     trim0      0          pwl(0 0 {tstep} 0 {tstep+10n} {vdd})

.options method=gear reltol=1e-4 noinit
.control
save v(pgate) v(ngate) v(pgate_raw) v(ngate_raw) v(xbias.hold) i(vcpout) i(vdda)

* steady state at full supply
op
let netfinal    = i(vcpout)
let supplyfinal = -i(vdda) + 50u
set home = $curplot

* 1 us and 1 ms supply ramps
foreach ramp fast slow
  strcmp isfast $ramp fast
  if $isfast = 0
    alterparam tramp = 1u
  else
    alterparam tramp = 1m
  end
  reset
  tran 0.2u 2.5m 0 1u

  let net       = i(vcpout)
  let supply    = -i(vdda) + 50u
  let neterr    = abs(net - {$home}.netfinal)
  let supplyerr = abs(supply - {$home}.supplyfinal)
  let updiff    = v(pgate) - v(pgate_raw)
  let dndiff    = v(ngate) - v(ngate_raw)
  meas tran netsettle    when neterr=4u    cross=last
  meas tran supplysettle when supplyerr=4u cross=last
  meas tran release      when v(xbias.hold)=1.5 fall=last
  let before = release - 1u
  let after  = release + 5u
  meas tran upbefore find updiff at=before
  meas tran upafter  find updiff at=after
  meas tran dnbefore find dndiff at=before
  meas tran dnafter  find dndiff at=after

  let settle_us  = netsettle*1e6
  let supply_us  = supplysettle*1e6
  let release_us = release*1e6
  let upstep_uv  = (upafter - upbefore)*1e6
  let dnstep_uv  = (dnafter - dnbefore)*1e6
  let end_ua     = neterr[length(neterr)-1]*1e6
  echo "bias.net_settle_us_$ramp = $&settle_us"
  echo "bias.supply_settle_us_$ramp = $&supply_us"
  echo "bias.release_us_$ramp = $&release_us"
  echo "bias.up_gate_step_uv_$ramp = $&upstep_uv"
  echo "bias.down_gate_step_uv_$ramp = $&dnstep_uv"
  echo "bias.net_error_end_ua_$ramp = $&end_ua"
end

* code step 16 to 17 at full supply
alterparam vstart = {vdd}
alterparam tstep = 20u
reset
tran 5u 12m 0 20u
let net   = i(vcpout)
let start = net[0]
let delta = net[length(net)-1] - start
let part  = (net - start)/delta
meas tran settle63 when part=0.632 cross=last
meas tran settle99 when part=0.99  cross=last
let tau_us   = (settle63 - 20u)*1e6
let t99_us   = (settle99 - 20u)*1e6
let delta_ua = delta*1e6
echo "bias.trim_step_ua = $&delta_ua"
echo "bias.trim_step_tau_us = $&tau_us"
echo "bias.trim_step_settle99_us = $&t99_us"
.endc
.end
