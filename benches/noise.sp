* pilotpump noise: charge-pump share of the in-band floor
* ============================================================================
* noise.sp : on-time from a transient, then test-mode .noise
* ============================================================================
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.include $ROOT/benches/include/latch_nodeset.sp
.include $ROOT/benches/include/customer_loop.sp
.option reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Macro, code 16
* ----------------------------------------------------------------------------
.include $ROOT/benches/include/macro_fixture.sp
xref     ref    clock_50ohm  delay=0
xdiv     div    clock_50ohm  delay=0

* ----------------------------------------------------------------------------
* Output: filter for the on-time run, tester source for .noise
* ----------------------------------------------------------------------------
* The two 1 ohm / 1 Gohm links swap the filter for the held source between
* the runs. The open link adds 4e-15 A/rtHz, far below the pump's noise.
vsense   cpout   sensed  0
rfilter  sensed  pump    1
xfilter  pump    zero    tune  customer_filter
rhold    sensed  held    1g
vtune    held    0       dc 1.5 ac 1
hsense   current 0       vsense 1
.ic v(pump)=1.5 v(zero)=1.5 v(tune)=1.5

.control
let tref = 1/203.90625e6
let supply = @vdda[dc]
let stop = 7*tref

* on-time at zero phase error
* UP steers to cpout while upb is low, DOWN while dn is high
* Cap the step at 10 ps and stop after the seventh cycle, which holds the
* sixth pulses that are read: on the extracted core the on-time read within
* 0.3 ps of a 2 ps cap over eight cycles at every corner, in a third of the
* time.
save v(xdut.upb) v(xdut.dn)
tran 2p $&stop 0 10p
let vhalf = supply/2
meas tran upstart when v(xdut.upb)=vhalf fall=6
meas tran upend when v(xdut.upb)=vhalf rise=6
meas tran dnstart when v(xdut.dn)=vhalf rise=6
meas tran dnend when v(xdut.dn)=vhalf fall=6
let ton = (upend-upstart+dnend-dnstart)/2
let d = ton/tref
let tonps = ton*1e12
let widthdiff = (upend-upstart-dnend+dnstart)*1e12
echo "t_on_ps = $&tonps"
echo "d = $&d"
echo "width_diff_ps = $&widthdiff"
set duty = "$&d"

* test mode, cpout held
* The last argument of noise keeps each device's contribution in the plot.
save all
alter vtest dc = $&supply
alter rfilter = 1g
alter rhold = 1
set worst = -1000
set worstvt = 0
foreach millivolts 600 1500 2400
  let vt = $millivolts/1000
  alter vtune dc = $&vt
  op
  let vop = v(cpout)
  echo "op_vtune_$millivolts = $&vop"
  noise v(current) vtune lin 1 100k 100k 1
  print all > noise_$millivolts
  let si = onoise_spectrum^2
  let floor = 10*log10($duty*si*(2*pi*64/400e-6)^2/2)
  echo "si_$millivolts = $&si"
  echo "floor_$millivolts = $&floor"
  if floor > $worst
    set worst = "$&floor"
    set worstvt = $millivolts
  end
end
echo "floor_dbc = $worst"
echo "worst_vtune_mv = $worstvt"
.endc
.end
