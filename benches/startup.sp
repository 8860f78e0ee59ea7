* pilotpump startup: supply ramp in test mode, clocks stopped
* ============================================================================
* startup.sp : settling from a 1 us supply ramp at two codes
* ============================================================================
* Run at two codes whose net currents have opposite signs. The figure must
* not depend on the sign, which shows that the held output does not run to
* a rail.
.include $ROOT/netlist/pilotpump.sp
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Supply ramp, bias and pins follow it
* ----------------------------------------------------------------------------
.include $ROOT/benches/include/macro_fixture.sp
.param test_on = 1
.param rise_from = 0
.param ramp = 1u
.param code = 14
rref     ref     0       50
rdiv     div     0       50
vsense   cpout   held    0
vtune    held    0       1.5

.control
save i(vdda) i(vddd) i(vsense) v(xdut.dummy)
let stop = 2.5e-3
let band = 4e-6
set worst = 0
foreach code 14 18
  alterparam code = $code
  reset
  tran 100n $&stop 0 2u uic
  let last = length(time)-1
  let supply = i(vdda)+i(vddd)
  let supplyerror = abs(supply-supply[last])
  let neterror = abs(i(vsense)-i(vsense)[last])
  let buffererror = abs(v(xdut.dummy)-1.5)
  meas tran tsupply when supplyerror=band cross=last
  meas tran tnet when neterror=band cross=last
  meas tran tbuffer when buffererror=10e-3 cross=last
  let settle = max(max(tsupply, tnet), tbuffer)*1e6
  let net = i(vsense)[last]*1e6
  echo "settle_us_code$code = $&settle"
  echo "net_ua_code$code = $&net"
  if settle > $worst
    set worst = "$&settle"
  end
end
echo "settle_us = $worst"
.endc
.end
