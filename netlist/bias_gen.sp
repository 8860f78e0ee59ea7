* ============================================================================
* bias_gen.sp : pump bias mirrors, gate filters and power-on bypass
* ============================================================================

.subckt bias_gen vdda vss iref pgate_raw pgate ngate_raw ngate pcas ncas ibias dacref daccas

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
xiref       iref      iref      vss       vss   sg13_hv_nmos  w=72u  l=12u ng=6  ; 50 uA at 0.45 V overdrive, 864 um2

* ----------------------------------------------------------------------------
* PMOS helper mirror
* ----------------------------------------------------------------------------
xhelpsink   phelp     iref      vss       vss   sg13_hv_nmos  w=18u  l=12u ng=2  ; 12.5 uA, quarter of the diode
xhelpdiode  phelp     phelp     vdda      vdda  sg13_hv_pmos  w=50u  l=12u ng=4  ; 12.5 uA at 0.45 V overdrive

* ----------------------------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------------------------
* The stack copies one mirror device and one cascode, so every mirror
* device below runs at the drain voltage of the reference diode.
xcasnsrc    vcasn     phelp     vdda      vdda  sg13_hv_pmos  w=50u  l=12u ng=4  ; 12.5 uA from the helper diode
xcasndiode  vcasn     vcasn     casnlow   vss   sg13_hv_nmos  w=6u   l=1u  ng=1  ; cascode density, 2 uA/sq
xcasnlow    casnlow   casnlow   vss       vss   sg13_hv_nmos  w=18u  l=12u ng=2  ; diode density

* ----------------------------------------------------------------------------
* Cascoded sinks
* ----------------------------------------------------------------------------
xupsink     upmid     iref      vss       vss   sg13_hv_nmos  w=72u  l=12u ng=6  ; 50 uA, equal to the diode for matching
xupcas      pgate_raw vcasn     upmid     vss   sg13_hv_nmos  w=24u  l=1u  ng=2  ; cascode density
xdacsink    dacmid    iref      vss       vss   sg13_hv_nmos  w=72u  l=12u ng=6  ; 50 uA, equal to xupsink
xdaccas     dacref    vcasn     dacmid    vss   sg13_hv_nmos  w=24u  l=1u  ng=2  ; cascode density
xpcassink   pcasmid   iref      vss       vss   sg13_hv_nmos  w=18u  l=12u ng=2  ; 12.5 uA
xpcascas    pcas      vcasn     pcasmid   vss   sg13_hv_nmos  w=6u   l=1u  ng=1  ; cascode density
xbufsink    bufmid    iref      vss       vss   sg13_hv_nmos  w=28.8u l=12u ng=2 ; 20 uA
xbufcas     ibias     vcasn     bufmid    vss   sg13_hv_nmos  w=9.6u l=1u  ng=1  ; cascode density

* daccas sits at 0.85 V at 3.0 V and -40 C, too low for a cascoded sink.
xdcassink   daccas    iref      vss       vss   sg13_hv_nmos  w=18u  l=12u ng=2  ; 12.5 uA

* ----------------------------------------------------------------------------
* Source into ncas
* ----------------------------------------------------------------------------
xncassrc    ncas      phelp     vdda      vdda  sg13_hv_pmos  w=50u  l=12u ng=4  ; 12.5 uA

* ----------------------------------------------------------------------------
* Supply ready detector
* ----------------------------------------------------------------------------
* Two PMOS diodes in series pass their sink current only above about 2.5 V
* (2.3 V fast and hot, 2.7 V slow and cold). The bypass holds until then, so
* that on a slow ramp the reference legs, the cascode biases and the pump
* sources have reached their final points before the filters take over.
xsensesink  sensebot  iref      vss       vss   sg13_hv_nmos  w=7.2u l=12u ng=1  ; 5 uA
xsensetop   sensemid  sensemid  vdda      vdda  sg13_hv_pmos  w=8u   l=3u  ng=1  ; sets the trip level with xsensebot
xsensebot   sensebot  sensebot  sensemid  vdda  sg13_hv_pmos  w=8u   l=3u  ng=1  ; bulk on vdda, body effect adds to the level
xreadysrc   ready     sensemid  vdda      vdda  sg13_hv_pmos  w=8u   l=3u  ng=1  ; copy of the stack current
xreadysink  ready     iref      vss       vss   sg13_hv_nmos  w=5.4u l=12u ng=1  ; 3.75 uA, three quarters of xreadysrc
xreadyinvn  readyb    ready     vss       vss   sg13_hv_nmos  w=1u   l=0.45u     ; minimum
xreadyinvp  readyb    ready     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u     ; minimum
xchargeinvn charge    readyb    vss       vss   sg13_hv_nmos  w=1u   l=0.45u     ; minimum
xchargeinvp charge    readyb    vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u     ; minimum

* ----------------------------------------------------------------------------
* Power-on delay
* ----------------------------------------------------------------------------
xrdelay     charge    por       vss             rhigh  w=0.5u l=140u b=27       ; 12.8 Mohm, 97 us with xcdelay
xcdelay     por       vss                       cap_cmim w=72u l=70u            ; 7.6 pF, one PCell

* Inverter of long single devices on the slow ramp of por. It has no
* hysteresis: a Schmitt trigger here folded the DC solution path, and gmin
* stepping lost the operating point of the whole macro in some samples. Do
* not split the PMOS into a stack: once por is high, the node between two
* off devices floats, and its two DC states moved pgate by 1 mV.
xholdp      hold      por       vdda      vdda  sg13_hv_pmos  w=1u   l=20u       ; long, limits the crowbar current
xholdn      hold      por       vss       vss   sg13_hv_nmos  w=1u   l=20u       ; long, limits the crowbar current
xholdbn     holdb     hold      vss       vss   sg13_hv_nmos  w=1u   l=0.45u     ; minimum
xholdbp     holdb     hold      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u     ; minimum

* ----------------------------------------------------------------------------
* UP gate filter
* ----------------------------------------------------------------------------
* The resistor is drawn over an n-well on vdda, so its parasitic capacitance
* follows the supply as the filter capacitors do. Over the substrate it
* pulled pgate by 3.7 mV for every volt the supply rose after the release.
xrfiltup    pgate_raw pgate     vdda            rhigh  w=0.5u l=140u b=39       ; 18.2 Mohm, 68 pF gives 1.2 ms and C x RC 8e-14 F s
xcfiltup1   pgate     vdda                      cap_cmim w=72u l=70u            ; 7.6 pF each, 61 pF in all
xcfiltup2   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup3   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup4   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup5   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup6   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup7   pgate     vdda                      cap_cmim w=72u l=70u
xcfiltup8   pgate     vdda                      cap_cmim w=72u l=70u
xbypassup   pgate     holdb     pgate_raw vdda  sg13_hv_pmos  w=2u   l=0.45u     ; 4.4 kohm, leaves under 0.1 mV at turn-off

* ----------------------------------------------------------------------------
* DOWN gate filter
* ----------------------------------------------------------------------------
xrfiltdn    ngate_raw ngate     vss             rhigh  w=0.5u l=140u b=39       ; 18.2 Mohm, as xrfiltup
xcfiltdn1   ngate     vss                       cap_cmim w=72u l=70u            ; 7.6 pF each, 61 pF in all
xcfiltdn2   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn3   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn4   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn5   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn6   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn7   ngate     vss                       cap_cmim w=72u l=70u
xcfiltdn8   ngate     vss                       cap_cmim w=72u l=70u
xbypassdn   ngate     hold      ngate_raw vss   sg13_hv_nmos  w=1u   l=0.45u     ; 1.9 kohm, leaves under 0.1 mV at turn-off

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xwireiref   iref      vss       cparasitic  c=40f   ; 200 um, gate line to every sink
xwirevcasn  vcasn     vss       cparasitic  c=30f   ; 150 um
xwirephelp  phelp     vdda      cparasitic  c=16f   ; 80 um
xwirepgate  pgate     vdda      cparasitic  c=60f   ; 300 um across the capacitor array
xwirengate  ngate     vss       cparasitic  c=60f   ; 300 um across the capacitor array
xwirehold   hold      vss       cparasitic  c=20f   ; 100 um to the bypass switches
xwireholdb  holdb     vss       cparasitic  c=20f   ; 100 um
xwirepor    por       vss       cparasitic  c=10f   ; 50 um

.ends bias_gen
