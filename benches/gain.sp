* pilotpump gain: average pump current against phase error
* ============================================================================
* gain.sp : pump gain, dead zone and zero-error intercept
* ============================================================================
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.include $ROOT/benches/include/latch_nodeset.sp
.include $ROOT/benches/include/customer_loop.sp
.param phase = 0
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Macro with the customer's filter, code 16
* ----------------------------------------------------------------------------
.include $ROOT/benches/include/macro_fixture.sp
xref     ref    clock_50ohm  delay=0
xdiv     div    clock_50ohm  delay={phase}
vsense   cpout  pump  0
xfilter  pump   zero  tune  customer_filter

* Start the filter where a steady phase error holds it, with the pump node
* R2 times the nominal average current above the zero node, so that the
* average is not read during the filter's 30 ns climb from a flat start.
.param settled = {1.5+phase*icp/tref*r2}
.ic v(pump)={settled} v(zero)=1.5 v(tune)={settled}

* ----------------------------------------------------------------------------
* Six phase errors, average over cycles 3 to 9
* ----------------------------------------------------------------------------
* Positive phase means the reference leads. Cap the step at 10 ps: on the
* extracted core at tt, the difference between the 5 and 25 ps points reads
* within 0.15 % of a 1 ps cap with caps of 3, 10 and 20 ps, and 10 ps takes
* a fifth of the time of 1 ps. Cycles 3 to 9 and 5 to 15 agree within
* 0.01 uA at 5 and 25 ps.
.control
save i(vsense) v(xdut.up) v(xdut.upb) v(xdut.dn) v(xdut.dnb)
let tref = 1/203.90625e6
let start = 3*tref
let stop = 9*tref
let phases = vector(6)
let phases[0] = -500e-12
let phases[1] = -25e-12
let phases[2] = -5e-12
let phases[3] = 5e-12
let phases[4] = 25e-12
let phases[5] = 500e-12
let average = vector(6)
let run = 0
while run < 6
  let p = phases[run]
  alterparam phase = $&p
  reset
  tran 1p $&stop 0 10p
  meas tran charge integ i(vsense) from=$&start to=$&stop
  let average[run] = charge/(stop-start)
  if run = 5
    meas tran tcross when v(xdut.up)=v(xdut.upb) rise=3
    meas tran upcross find v(xdut.up) at=tcross
    meas tran tdcross when v(xdut.dn)=v(xdut.dnb) rise=3
    meas tran dncross find v(xdut.dn) at=tdcross
  end
  let run = run + 1
end

let slope = (average[5]-average[0])/1000e-12
let lead = (average[4]-average[3])/20e-12
let lag = (average[1]-average[2])/(-20e-12)
let leadpct = 100*abs(lead/slope-1)
let lagpct = 100*abs(lag/slope-1)
let intercept = -(average[2]+average[3])/2/((average[3]-average[2])/10e-12)
let slopena = slope*1e-3
let iminus500 = average[0]*1e6
let iminus25 = average[1]*1e6
let iminus5 = average[2]*1e6
let iplus5 = average[3]*1e6
let iplus25 = average[4]*1e6
let iplus500 = average[5]*1e6
let interceptps = intercept*1e12

echo "slope_na_ps = $&slopena"
echo "local_lead_pct = $&leadpct"
echo "local_lag_pct = $&lagpct"
echo "intercept_ps = $&interceptps"
echo "i_m500ps_ua = $&iminus500"
echo "i_m25ps_ua = $&iminus25"
echo "i_m5ps_ua = $&iminus5"
echo "i_p5ps_ua = $&iplus5"
echo "i_p25ps_ua = $&iplus25"
echo "i_p500ps_ua = $&iplus500"
echo "up_cross_v = $&upcross"
echo "dn_cross_v = $&dncross"
.endc
.end
