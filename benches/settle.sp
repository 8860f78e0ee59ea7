* pilotpump settle: net current after a trim code change
* ============================================================================
* settle.sp : gate filter settling after a tester code step
* ============================================================================
* The tester steps the code from 16 to 26 and must wait until the net
* current is within half its 1 uA resolution of the settled value.
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.option reltol=1e-4 method=gear

.include $ROOT/benches/include/macro_fixture.sp
.param test_on = 1
.param new_code = 26
.param change = 100u
rref     ref     0       50
rdiv     div     0       50
vsense   cpout   held    0
vtune    held    0       1.5

.control
save i(vsense)
let change = 100e-6
let stop = change+15e-3
tran 1u $&stop 0 10u
let last = length(time)-1
let final = i(vsense)[last]
let error = abs(i(vsense)-final)
meas tran tsettled when error=0.5e-6 cross=last
meas tran readat500us find i(vsense) at=600e-6
let settlems = (tsettled-change)*1e3
let finalua = final*1e6
let readua = readat500us*1e6
echo "code_step_ms = $&settlems"
echo "final_ua = $&finalua"
echo "read_after_500us_ua = $&readua"
.endc
.end
