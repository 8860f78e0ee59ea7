* pilotpump supply: mean supply current in lock
* ============================================================================
* supply.sp : supply and bias current with 204 MHz clocks
* ============================================================================
* Taken from a transient, because a failed operating point can leave the
* flip-flops metastable and misstate the idle current.
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.include $ROOT/benches/include/latch_nodeset.sp
.include $ROOT/benches/include/customer_loop.sp
.option reltol=1e-4 method=gear

.include $ROOT/benches/include/macro_fixture.sp
xref     ref    clock_50ohm  delay=0
xdiv     div    clock_50ohm  delay=0
vsense   cpout  pump  0
xfilter  pump   zero  tune  customer_filter
.ic v(pump)=1.5 v(zero)=1.5 v(tune)=1.5

.control
save i(vdda) i(vddd)
let tref = 1/203.90625e6
let start = 5*tref
let stop = 15*tref
* Cap the step at 20 ps: on the extracted core at tt the mean supply current
* read 0.012 % above a 2 ps cap in a quarter of the time.
tran 2p $&stop 0 20p
meas tran analog avg i(vdda) from=$&start to=$&stop
meas tran digital avg i(vddd) from=$&start to=$&stop
let idd = -(analog+digital)*1e3
let idda = -analog*1e3
let iddd = -digital*1e3
echo "idd_ma = $&idd"
echo "idda_ma = $&idda"
echo "iddd_ma = $&iddd"
.endc
.end
