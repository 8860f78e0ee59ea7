* pilotpump settle: net current after a trim code change
* ============================================================================
* settle.sp : gate filter settling after a tester code step
* ============================================================================
* The tester steps the code from 16 to 26 and must wait until the net
* current is within half its 1 uA resolution of the settled value.
.include $ROOT/netlist/pilotpump.sp
.include $ROOT/benches/include/macro_nodeset.sp
.option reltol=1e-4 method=gear
.param change = 100u

vsupply  supply  0       {vdd}
iiref    supply  iref    50u
riref    supply  iref    10meg
vtest    test    0       {vdd}
vtrim4   trim4   0       {vdd}
vtrim3   trim3   0       pwl(0 0 {change} 0 {change+10n} {vdd})
vtrim2   trim2   0       0
vtrim1   trim1   0       pwl(0 0 {change} 0 {change+10n} {vdd})
vtrim0   trim0   0       0
rref     ref     0       50
rdiv     div     0       50
xdut     supply supply 0 ref div test trim4 trim3 trim2 trim1 trim0 iref cpout pilotpump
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
