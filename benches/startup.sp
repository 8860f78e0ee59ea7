* pilotpump startup: supply ramp in test mode, clocks stopped
* ============================================================================
* startup.sp : settling from a 1 us supply ramp at two codes
* ============================================================================
* Run at two codes whose net currents have opposite signs. The figure must
* not depend on the sign, which shows that the held output does not run to
* a rail.
.include $ROOT/netlist/pilotpump.sp
.param code = 14
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Supply ramp, bias and pins follow it
* ----------------------------------------------------------------------------
vsupply  supply  0       pwl(0 0 1u {vdd})
iiref    supply  iref    pwl(0 0 1u 50u)
riref    supply  iref    10meg
btest    test    0       v=v(supply)
btrim4   trim4   0       v=v(supply)*(floor(code/16)-2*floor(code/32))
btrim3   trim3   0       v=v(supply)*(floor(code/8)-2*floor(code/16))
btrim2   trim2   0       v=v(supply)*(floor(code/4)-2*floor(code/8))
btrim1   trim1   0       v=v(supply)*(floor(code/2)-2*floor(code/4))
btrim0   trim0   0       v=v(supply)*(code-2*floor(code/2))
rref     ref     0       50
rdiv     div     0       50
xdut     supply supply 0 ref div test trim4 trim3 trim2 trim1 trim0 iref cpout pilotpump
vsense   cpout   held    0
vtune    held    0       1.5

.control
save i(vsupply) i(vsense) v(xdut.dummy)
let stop = 2.5e-3
let band = 4e-6
set worst = 0
foreach code 14 18
  alterparam code = $code
  reset
  tran 100n $&stop 0 2u uic
  let last = length(time)-1
  let supplyerror = abs(i(vsupply)-i(vsupply)[last])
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
