* ============================================================================
* cp_core.sp : replica-held current-steering charge pump core
* ============================================================================
*
* UP and DOWN sources stay on. Each is steered by a switch pair to cpout or
* to dummy, which the replica buffer holds at the cpout voltage. Each 8:1
* mirror is whole in this cell: the reference unit and the eight output units
* share one common-centroid array, and only the gates leave for the filters.

.subckt cp_core vdda vss up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas

* ----------------------------------------------------------------------------
* UP reference leg, 50 uA from bias_gen
* ----------------------------------------------------------------------------
xupref      uprefmid  pgate_raw  vdda      vdda  sg13_hv_pmos  w=120u l=2u   ng=6  ; one source unit, ratio 1:8
xuprefcas   pgate_raw pcas       uprefmid  vdda  sg13_hv_pmos  w=40u  l=0.45u ng=2 ; cascode at the output's density

* ----------------------------------------------------------------------------
* UP source, eight units in the array
* ----------------------------------------------------------------------------
xupsrc1     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6  ; gm/Id 8 at 50 uA, 240 um2 for flicker
xupsrc2     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc3     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc4     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc5     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc6     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc7     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupsrc8     upmid  pgate  vdda  vdda  sg13_hv_pmos  w=120u l=2u ng=6
xupcas      uptail pcas   upmid vdda  sg13_hv_pmos  w=320u l=0.45u ng=16 ; short and wide, small drop

* ----------------------------------------------------------------------------
* UP steering pair
* ----------------------------------------------------------------------------
xupout      cpout  upb  uptail  vdda  sg13_hv_pmos  w=30u l=0.45u ng=6  ; half the charge of 60 um, 110 mV at 2.4 V
xupdummy    dummy  up   uptail  vdda  sg13_hv_pmos  w=30u l=0.45u ng=6  ; equal to xupout
xupcomp     cpout  up   cpout   vdda  sg13_hv_pmos  w=15u l=0.45u ng=3  ; half of xupout, takes back its channel charge

* ----------------------------------------------------------------------------
* DOWN reference leg, from trim_dac
* ----------------------------------------------------------------------------
xdnref      dnrefmid  ngate_raw  vss       vss  sg13_hv_nmos  w=100u l=3u   ng=4  ; one source unit, ratio 1:8
xdnrefcas   ngate_raw ncas       dnrefmid  vss  sg13_hv_nmos  w=20u  l=0.45u ng=1 ; cascode at the output's density

* ----------------------------------------------------------------------------
* DOWN source, eight units in the array
* ----------------------------------------------------------------------------
xdnsrc1     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4  ; gm/Id 9 at 50 uA, 300 um2 for flicker
xdnsrc2     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc3     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc4     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc5     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc6     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc7     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdnsrc8     dnmid  ngate  vss  vss  sg13_hv_nmos  w=100u l=3u ng=4
xdncas      dntail ncas   dnmid vss  sg13_hv_nmos  w=160u l=0.45u ng=8 ; short and wide, small drop

* ----------------------------------------------------------------------------
* DOWN steering pair
* ----------------------------------------------------------------------------
xdnout      cpout  dn   dntail  vss  sg13_hv_nmos  w=10u l=0.45u ng=2  ; half the charge of 20 um, 70 mV at 0.6 V
xdndummy    dummy  dnb  dntail  vss  sg13_hv_nmos  w=10u l=0.45u ng=2  ; equal to xdnout
xdncomp     cpout  dnb  cpout   vss  sg13_hv_nmos  w=5u  l=0.45u ng=1  ; half of xdnout, takes back its channel charge

* ----------------------------------------------------------------------------
* Cascode biases
* ----------------------------------------------------------------------------
* Size each diode so that its extra overdrive over the cascode leaves the
* source 0.25 to 0.3 V, just above its saturation voltage at every corner.
xpcasdiode  pcas  pcas  vdda  vdda  sg13_hv_pmos  w=6.5u l=2u ng=1   ; 12.5 uA, source Vsd 0.28 V at tt
xncasdiode  ncas  ncas  vss   vss   sg13_hv_nmos  w=2.5u l=2u ng=1   ; 12.5 uA, source Vds 0.26 V at tt
xpcasdecap  pcas  vdda  cap_cmim  w=26u l=26u                        ; 1 pF, holds pcas against switch kick
xncasdecap  ncas  vss   cap_cmim  w=26u l=26u                        ; 1 pF, holds ncas against switch kick

.ends cp_core
