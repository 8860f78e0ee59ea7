* pilotpump lock: macro in the customer's loop, 100 mV off lock
* ============================================================================
* lock.sp : phase error in lock with a behavioural VCO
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
.ic v(pump)={vtune0+0.1} v(zero)={vtune0+0.1} v(tune)={vtune0+0.1} v(theta)=0

* phase error in ps, reference leading positive, wrapped to one cycle
berror   error  0  v={-1e12*tref*(v(theta)-floor(v(theta)+0.5))}

.control
save v(error) v(tune) v(cpout) i(vsense)
let tref = 1/203.90625e6
let stop = 1.5e-6
let start = stop-50*tref
* Relax reltol to 1e-3 and cap the step at 80 ps for this run: on the
* extracted core at tt over the first 100 ns, the peak and mean phase error
* read within 0.05 ps of reltol 1e-4 with a 20 ps cap, in 43 % of the time.
* The whole run at reltol 1e-4 passes the 30 minute time-out.
option reltol=1e-3
tran 5p $&stop 0 80p
meas tran peakhigh max v(error) from=$&start to=$&stop
meas tran peaklow min v(error) from=$&start to=$&stop
meas tran mean avg v(error) from=$&start to=$&stop
meas tran vtune avg v(tune) from=$&start to=$&stop
let peak = max(abs(peakhigh), abs(peaklow))
echo "phase_error_ps = $&peak"
echo "mean_phase_error_ps = $&mean"
echo "vtune_v = $&vtune"

* waveform for the spur post step
set wr_singlescale
set wr_vecnames
wrdata lock_spur.txt i(vsense) v(tune)
.endc
.end
