* buffer_loop : replica buffer loop gain by Tian's injection
* ============================================================================
* buffer_loop.sp : replica buffer loop gain and phase margin
* ============================================================================
* load 0 is idle, 1 has the buffer sourcing Icp, -1 sinking it
.param vtune = 1.5
.param load  = 0
.param icp   = 400u

* ============================================================================
* Supplies and bias
* ============================================================================
vdda    vdda     0        {vdd}
vpump   vpump    0        {vdd}
vtune   cpout    0        {vtune}
ibias   ibias    0        20u

* ============================================================================
* Buffer, loop broken between out and inn
* ============================================================================
xbuf vdda 0 cpout inn out ibias replica_buffer
vinj    inn      out      dc 0 ac 1
iinj    0        inn      dc 0 ac 0

* ============================================================================
* Dummy-node load
* ============================================================================
* Ideal pump sources with 1 Mohm output resistance feed the real steering
* pairs. The cpout side of each pair is held by vtune.
iup     vpump    upsrc    {icp}
rup     vpump    upsrc    1meg
idn     dnsrc    0        {icp}
rdn     dnsrc    0        1meg
vup     up       0        {load > 0 ? vdd : 0}
vupb    upb      0        {load > 0 ? 0 : vdd}
vdn     dn       0        {load < 0 ? vdd : 0}
vdnb    dnb      0        {load < 0 ? 0 : vdd}
xupout  cpout    upb   upsrc  vpump  sg13_hv_pmos  w=60u l=0.45u ng=6
xupdum  out      up    upsrc  vpump  sg13_hv_pmos  w=60u l=0.45u ng=6
xdnout  cpout    dn    dnsrc  0      sg13_hv_nmos  w=20u l=0.45u ng=2
xdndum  out      dnb   dnsrc  0      sg13_hv_nmos  w=20u l=0.45u ng=2
xwire   out      0        cparasitic  c=20f   ; 100 um dummy route

.options method=gear reltol=1e-4

.control
op
let offset_mv = (v(out) - v(cpout)) * 1e3
let idd_ua    = -i(vdda) * 1e6
echo "buffer.offset_mv = $&offset_mv"
echo "buffer.idd_ua = $&idd_ua"

* voltage injection, then current injection
ac dec 40 1k 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g

let va = ac1.v(inn)
let ia = ac1.i(vinj)
let vb = ac2.v(inn)
let ib = ac2.i(vinj)
let loop = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0 fall = 1
meas ac phase_ugf find loop_ph at = ugf
meas ac dc_gain find loop_db at = 1e3
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "buffer.pm_deg = $&pm"
echo "buffer.ugf_mhz = $&ugf_mhz"
echo "buffer.dc_gain_db = $&dc_gain"
.endc
.end
