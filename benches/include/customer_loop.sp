* ============================================================================
* customer_loop.sp : loop filter, clock sources and behavioural VCO
* ============================================================================
* Everything here lies outside the macro: the customer's filter, the
* tester's 50 ohm clock sources and the VCO with its divide-by-64.

.param fref     = 203.90625meg
.param tref     = {1/fref}
.param kvco     = 400meg
.param ndiv     = 64
.param vtune0   = 1.5
.param icp      = 400u       $ pump current, 8 x iref
.param r2       = 5k
.param edge     = 100p

* ----------------------------------------------------------------------------
* Loop filter, third order
* ----------------------------------------------------------------------------
.subckt customer_filter pump zero tune
c1   pump  0     6p
r2   pump  zero  {r2}
c2   zero  0     60p
r3   pump  tune  3k
c3   tune  0     5p
.ends customer_filter

* ----------------------------------------------------------------------------
* Clock through 50 ohm, 100 ps edges, rising edge at delay
* ----------------------------------------------------------------------------
.subckt clock_50ohm out delay=0
vclock  open  0    pulse(0 {vdd} {delay+tref-edge/2} {edge} {edge} {tref/2-edge} {tref})
rsource open  out  50
.ends clock_50ohm

* ----------------------------------------------------------------------------
* VCO and divider in the phase domain
* ----------------------------------------------------------------------------
* theta is the divided phase less the reference phase, in cycles, so the
* integrator holds a small number and keeps its precision over a long run.
* The divided clock is drawn from its phase with the same 100 ps edge as the
* reference (a tanh of the sine, 10 to 90 % in 100 ps).
.param sharpness = {2*atanh(0.8)/(2*3.14159265358979*fref*edge)}

.subckt vco_by64 tune theta out
bfreq    0      theta  i={kvco/ndiv*(v(tune)-vtune0)}
ctheta   theta  0      1
rleak    theta  0      1e15
bclock   open   0      v={vdd/2*(1+tanh(sharpness*sin(2*3.14159265358979*(fref*time+v(theta)-0.25))))}
rsource  open   out    50
.ends vco_by64

.subckt reference_by_phase out
bclock   open   0      v={vdd/2*(1+tanh(sharpness*sin(2*3.14159265358979*(fref*time-0.25))))}
rsource  open   out    50
.ends reference_by_phase
