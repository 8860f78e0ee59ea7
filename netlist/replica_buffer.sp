* ============================================================================
* replica_buffer.sp : unity-gain buffer holding dummy at cpout
* ============================================================================

.subckt replica_buffer vdda vss inp inn out ibias

* ----------------------------------------------------------------------------
* Bias from the ibias diode
* ----------------------------------------------------------------------------
xbiasdiode  ibias     ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2  ; 20 uA unit, 0.3 V overdrive
xnrefsrc    nbias     ibias     vdda      vdda  sg13_hv_pmos  w=8u    l=1u    ng=1  ; 10 uA, half unit
xnrefdiode  nbias     nbias     vss       vss   sg13_hv_nmos  w=3u    l=1u    ng=1  ; 10 uA NMOS reference

* cascode gates
xpcassink   pcas      nbias     vss       vss   sg13_hv_nmos  w=1.5u  l=1u    ng=1  ; about 6 uA
xpcasdiode  pcas      pcas      vdda      vdda  sg13_hv_pmos  w=1.3u  l=2u    ng=1  ; leaves 0.4 V across the top sources
xncassrc    ncas      ibias     vdda      vdda  sg13_hv_pmos  w=4u    l=1u    ng=1  ; about 5 uA
xncasdiode  ncas      ncas      vss       vss   sg13_hv_nmos  w=0.45u l=2u    ng=1  ; leaves 0.35 V across the bottom mirror

* ----------------------------------------------------------------------------
* Class AB bias stacks
* ----------------------------------------------------------------------------
* Each stack copies one floating device at its own density over one output
* device at 1/29 of its width, which sets about 270 uA in the output pair
* at 27 C.
xnfltsrc    nfloat    ibias     vdda      vdda  sg13_hv_pmos  w=8u    l=1u    ng=1  ; 10 uA
xnfltdiode  nfloat    nfloat    nrep      vss   sg13_hv_nmos  w=0.57u l=0.45u ng=1  ; xabn density at 70 uA
xnrepdiode  nrep      nrep      vss       vss   sg13_hv_nmos  w=0.95u l=0.45u ng=1  ; xoutn / 29
xpfltsink   pfloat    nrep      vss       vss   sg13_hv_nmos  w=0.95u l=0.45u ng=1  ; copies the NMOS stack current
xpfltdiode  pfloat    pfloat    prep      vdda  sg13_hv_pmos  w=1.43u l=0.45u ng=1  ; xabp density at 70 uA
xprepdiode  prep      prep      vdda      vdda  sg13_hv_pmos  w=1.5u  l=0.45u ng=1  ; xoutp / 29

* The NMOS pair takes its current out of the summing branches, so the
* stacks give up 1/64 of it to keep the output current flat over VTUNE.
xflttrack   nfloat    steer     vss       vss   sg13_hv_nmos  w=0.5u  l=1u    ng=1  ; 1/64 of the NMOS tail, 1/16 of xsteerdiode

* ----------------------------------------------------------------------------
* Input tail and current switch
* ----------------------------------------------------------------------------
xtail1      ptail     ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2  ; 80 uA tail, four units
xtail2      ptail     ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtail3      ptail     ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtail4      ptail     ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2

* Above about vdda/2 + 0.3 V the switch dumps the PMOS pair's tail, and a
* quarter-size replica driven from inp alone hands the same share of its own
* tail to the NMOS pair. Taking the NMOS tail from ptail instead lets a low
* out starve the NMOS pair, which gives gmin stepping a false branch.
xswitch     vss       switchref ptail     vdda  sg13_hv_pmos  w=80u   l=2u    ng=8  ; long for a soft hand-over, 0.08 V tail margin at ss
xreptail    reptail   ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2  ; 20 uA, a 10 uA replica starves under gmin stepping
xreplica    vss       inp       reptail   vdda  sg13_hv_pmos  w=80u   l=0.5u  ng=4  ; quarter of the pair
xrepswitch  steer     replicaref reptail  vdda  sg13_hv_pmos  w=20u   l=2u    ng=2  ; quarter of xswitch

* Set the replica's switch 2.4 % of vdda (80 mV at 3.3 V) above the pair's,
* so that the NMOS pair takes its share late. Both pairs run in moderate
* inversion, where gm/Id rises as the current falls: from one gate, equal
* shares give 20 to 25 % more input gm than one pair alone, and the loop
* then has too little phase margin at fast process and -40 C.
xrefupper   vdda      replicaref vss          rhigh         w=0.5u  l=99.53u b=0  ; with xrefreplica 300 kohm, as is the lower side
xrefreplica replicaref steerref  vss          rhigh         w=0.5u  l=2.47u  b=0  ; 7.3 kohm, 40 mV at 3.3 V
xrefswitch  steerref  switchref  vss          rhigh         w=0.5u  l=2.47u  b=0  ; 7.3 kohm, 40 mV at 3.3 V
xreflower   switchref vss        vss          rhigh         w=0.5u  l=99.53u b=0
xrefcap     steerref  vss                     cap_cmim      w=10u   l=10u         ; 0.15 pF, holds steerref

xsteerdiode steer     steer     vss       vss   sg13_hv_nmos  w=8u    l=1u    ng=1  ; 20 uA unit
xsteerm1    ntail     steer     vss       vss   sg13_hv_nmos  w=8u    l=1u    ng=1  ; four units, 80 uA NMOS tail
xsteerm2    ntail     steer     vss       vss   sg13_hv_nmos  w=8u    l=1u    ng=1
xsteerm3    ntail     steer     vss       vss   sg13_hv_nmos  w=8u    l=1u    ng=1
xsteerm4    ntail     steer     vss       vss   sg13_hv_nmos  w=8u    l=1u    ng=1

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
xinn1       foldtr    inp       ntail     vss   sg13_hv_nmos  w=80u   l=1u    ng=8  ; moderate inversion, gm/Id 17 at 40 uA, 80 um2 for offset
xinn2       foldtl    inn       ntail     vss   sg13_hv_nmos  w=80u   l=1u    ng=8
xinp1       foldbr    inp       ptail     vdda  sg13_hv_pmos  w=160u  l=0.5u  ng=8  ; moderate inversion, gm/Id 16, near the NMOS pair
xinp2       foldbl    inn       ptail     vdda  sg13_hv_pmos  w=160u  l=0.5u  ng=8

* ----------------------------------------------------------------------------
* Summing circuit
* ----------------------------------------------------------------------------
xtopl1      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2  ; 140 uA a side, seven units
xtopl2      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopl3      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopl4      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopl5      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopl6      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopl7      foldtl    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr1      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr2      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr3      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr4      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr5      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr6      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2
xtopr7      foldtr    ibias     vdda      vdda  sg13_hv_pmos  w=16u   l=1u    ng=2

xcastl      lefttop   pcas      foldtl    vdda  sg13_hv_pmos  w=40u   l=0.45u ng=4  ; 0.8 mS, Miller current path
xcastr      drivep    pcas      foldtr    vdda  sg13_hv_pmos  w=40u   l=0.45u ng=4

xfloatlp    leftbot   pfloat    lefttop   vdda  sg13_hv_pmos  w=10u   l=0.45u ng=1  ; copy of xabp
xfloatln    lefttop   nfloat    leftbot   vss   sg13_hv_nmos  w=4u    l=0.45u ng=1  ; copy of xabn
xabp        driven    pfloat    drivep    vdda  sg13_hv_pmos  w=10u   l=0.45u ng=1  ; class AB control, 70 uA
xabn        drivep    nfloat    driven    vss   sg13_hv_nmos  w=4u    l=0.45u ng=1  ; class AB control, 70 uA

xcasbl      leftbot   ncas      foldbl    vss   sg13_hv_nmos  w=30u   l=0.45u ng=3  ; 1.4 mS, Miller current path
xcasbr      driven    ncas      foldbr    vss   sg13_hv_nmos  w=30u   l=0.45u ng=3
xmirl       foldbl    leftbot   vss       vss   sg13_hv_nmos  w=96u   l=1.5u  ng=6  ; 180 uA at 0.2 V saturation, 144 um2 for offset
xmirr       foldbr    leftbot   vss       vss   sg13_hv_nmos  w=96u   l=1.5u  ng=6

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
xoutp       out       drivep    vdda      vdda  sg13_hv_pmos  w=44u   l=0.45u ng=4  ; 0.7 mA at 0.6 V drop, ss
xoutn       out       driven    vss       vss   sg13_hv_nmos  w=28u   l=0.45u ng=4  ; 0.7 mA at 0.6 V, ss

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Miller current returns through the cascodes (indirect compensation), which
* keeps the gate nodes light and the output pole above the unity-gain
* frequency with the holding capacitors in place.
xcompresp   foldtr    compp     vss           rppd          w=1u    l=2.8u  b=0   ; 0.8 kohm, zero near the output pole
xcompcapp   compp     out                     cap_cmim      w=25.8u l=25.8u       ; 1 pF, sets the unity-gain frequency
xcompresn   foldbr    compn     vss           rppd          w=1u    l=2.8u  b=0
xcompcapn   compn     out                     cap_cmim      w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Holding capacitors
* ----------------------------------------------------------------------------
* The plain array takes the switching edges and the start of each steered
* step, and the damped array holds down the output resonance near 250 MHz.
* Both return to vss. Returned to inp they track closer, but the buffer's
* tracking lag then moves charge into the pump output, which the gain bench
* reads as 5 % extra slope.
xholdcap1   out       vss                     cap_cmim      w=63.2u l=63.2u       ; 6 pF each, 12 pF plain
xholdcap2   out       vss                     cap_cmim      w=63.2u l=63.2u
xdampres    out       damp      vss           rppd          w=10u   l=3.33u b=0   ; 90 ohm, near the array's impedance at resonance
xdampcap1   damp      vss                     cap_cmim      w=57.7u l=57.7u       ; 5 pF each, 10 pF damped
xdampcap2   damp      vss                     cap_cmim      w=57.7u l=57.7u

* The bias gates are bypassed against the kick from the drive nodes.
xbyppflt    vdda      pfloat                  cap_cmim      w=20u   l=20u         ; 0.6 pF
xbypnflt    nfloat    vss                     cap_cmim      w=20u   l=20u         ; 0.6 pF
xbyppcas    vdda      pcas                    cap_cmim      w=20u   l=20u         ; 0.6 pF
xbypncas    ncas      vss                     cap_cmim      w=20u   l=20u         ; 0.6 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xwireout    out       vss       cparasitic  c=24f   ; 120 um, output pair to the capacitor arrays and pin
xwiredrvp   drivep    vss       cparasitic  c=8f    ; 40 um
xwiredrvn   driven    vss       cparasitic  c=8f    ; 40 um
xwirefoldp  foldtr    vss       cparasitic  c=6f    ; 30 um, to the Miller capacitor
xwirefoldn  foldbr    vss       cparasitic  c=6f    ; 30 um
xwireibias  ibias     vss       cparasitic  c=16f   ; 80 um along the source array
xwireinp    inp       vss       cparasitic  c=10f   ; 50 um across both pairs
xwireinn    inn       vss       cparasitic  c=10f   ; 50 um

.ends replica_buffer
