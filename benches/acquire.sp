* pilotpump acquire: lock from VTUNE 0.6 V
* ============================================================================
* acquire.sp : frequency and phase acquisition in the customer's loop
* ============================================================================
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.include $ROOT/benches/include/latch_nodeset.sp
.include $ROOT/benches/include/customer_loop.sp
.option reltol=1e-4 method=gear

.include $ROOT/benches/include/macro_fixture.sp
xref     ref    reference_by_phase
xvco     tune   theta  div  vco_by64
vsense   cpout  pump  0
xfilter  pump   zero  tune  customer_filter
.ic v(pump)=0.6 v(zero)=0.6 v(tune)=0.6 v(theta)=0 v(inside)=0

* ----------------------------------------------------------------------------
* Lock detector
* ----------------------------------------------------------------------------
* inside counts seconds spent within 50 ps, and is emptied in about 10 ps
* whenever the phase error leaves the window.
berror   error   0       v={-1e12*tref*(v(theta)-floor(v(theta)+0.5))}
bcount   0       inside  i={abs(v(error)) < 50 ? 1 : -1e11*v(inside)}
cinside  inside  0       1
rinside  inside  0       1e15

.control
save v(error) v(tune) v(inside)
let tref = 1/203.90625e6
let window = 50*tref
let cap = 5.25e-6
stop when v(inside) > $&window
* Relax reltol and cap the step as in the lock bench.
option reltol=1e-3
tran 5p $&cap 0 80p
let last = length(time)-1
let reached = v(inside)[last]
let finish = time[last]
if reached > window
  let lockus = (finish-window)*1e6
  echo "locked = 1"
else
  let lockus = finish*1e6
  echo "locked = 0"
end
echo "lock_us = $&lockus"
let runus = finish*1e6
wrdata acquire_waveform.txt v(tune) v(error)
echo "run_us = $&runus"
.endc
.end
