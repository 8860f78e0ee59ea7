* buffer_step : replica buffer recovery from 400 uA load steps
* ============================================================================
* buffer_step.sp : replica buffer recovery from 400 uA steps
* ============================================================================
.param vtune = 1.5
.param icp   = 400u
.param edge  = 50p

* ============================================================================
* Supplies and bias
* ============================================================================
vdda    vdda     0        {vdd}
vpump   vpump    0        {vdd}
vtune   cpout    0        {vtune}
ibias   ibias    0        20u

* ============================================================================
* Buffer as a follower
* ============================================================================
xbuf vdda 0 cpout out out ibias replica_buffer

* ============================================================================
* Dummy-node load, idle
* ============================================================================
iup     vpump    upsrc    {icp}
rup     vpump    upsrc    1meg
idn     dnsrc    0        {icp}
rdn     dnsrc    0        1meg
xupout  cpout    vpump upsrc  vpump  sg13_hv_pmos  w=60u l=0.45u ng=6
xupdum  out      0     upsrc  vpump  sg13_hv_pmos  w=60u l=0.45u ng=6
xdnout  cpout    0     dnsrc  0      sg13_hv_nmos  w=20u l=0.45u ng=2
xdndum  out      vpump dnsrc  0      sg13_hv_nmos  w=20u l=0.45u ng=2
xwire   out      0        cparasitic  c=20f   ; 100 um dummy route

* Icp drawn from out (buffer sources), released, pushed in (buffer sinks),
* released, 10 ns apart
istep   out      0        pwl(0 0 2n 0 {2n+edge} {icp} 12n {icp} {12n+edge} 0
+                             22n 0 {22n+edge} {-icp} 32n {-icp} {32n+edge} 0)

.options method=gear reltol=1e-4

.control
save v(out) v(cpout)
tran 5p 42n 0 5p
let err = abs(v(out) - v(cpout))

meas tran peak_source max err from=2n  to=12n
meas tran peak_free1  max err from=12n to=22n
meas tran peak_sink   max err from=22n to=32n
meas tran peak_free2  max err from=32n to=42n
meas tran end_source  when err=5m cross=last from=2n  to=12n
meas tran end_free1   when err=5m cross=last from=12n to=22n
meas tran end_sink    when err=5m cross=last from=22n to=32n
meas tran end_free2   when err=5m cross=last from=32n to=42n
meas tran held_source find err at=11.9n
meas tran held_sink   find err at=31.9n

let rec_source = (end_source - 2n)  * 1e9
let rec_free1  = (end_free1  - 12n) * 1e9
let rec_sink   = (end_sink   - 22n) * 1e9
let rec_free2  = (end_free2  - 32n) * 1e9
let recovery   = max(max(rec_source, rec_free1), max(rec_sink, rec_free2))
let peak_mv    = max(max(peak_source, peak_free1), max(peak_sink, peak_free2)) * 1e3
let held_mv    = max(held_source, held_sink) * 1e3
echo "buffer.recovery_ns = $&recovery"
echo "buffer.recovery_source_ns = $&rec_source"
echo "buffer.recovery_sink_ns = $&rec_sink"
echo "buffer.peak_mv = $&peak_mv"
echo "buffer.held_error_mv = $&held_mv"
.endc
.end
