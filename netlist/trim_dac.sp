* ============================================================================
* trim_dac.sp : DOWN reference with 5-bit current-steered trim
* ============================================================================

.subckt trim_dac vdda vss trim4 trim3 trim2 trim1 trim0 dacref ngate_raw daccas

* ----------------------------------------------------------------------------
* Reference diode and cascode bias
* ----------------------------------------------------------------------------
* Every source is built from 2u/12u fingers at 0.5 uA each. Every cascode
* runs at the density of 2u/2u per unit, drawn as a few wide fingers. The cascodes sit in the vdda well and lose
* about 0.5 V to body effect, so the bias mirror runs at low overdrive to
* keep daccas above the compliance of its sink at 3.0 V.
xdiode      diodemid  dacref    vdda      vdda  sg13_hv_pmos  w=200u l=12u ng=100 ; 50 uA at 0.43 V overdrive, 2400 um2 for matching
xdiodecas   dacref    daccas    diodemid  vdda  sg13_hv_pmos  w=200u l=2u  ng=10  ; cascode density, holds the diode at the sources' Vsd
xcasmirror  casmid    casmid    vdda      vdda  sg13_hv_pmos  w=100u l=2u  ng=4   ; 12.5 uA at low overdrive, sets the sources' Vsd
xcasdiode   daccas    daccas    casmid    vdda  sg13_hv_pmos  w=50u  l=2u  ng=2   ; 12.5 uA, cascode density

* ----------------------------------------------------------------------------
* Fixed source, 92 %
* ----------------------------------------------------------------------------
xfixed      fixmid    dacref    vdda      vdda  sg13_hv_pmos  w=184u l=12u ng=92  ; 46 uA, 92 unit fingers
xfixedcas   ngate_raw daccas    fixmid    vdda  sg13_hv_pmos  w=184u l=2u  ng=10  ; cascode density

* ----------------------------------------------------------------------------
* Trim units
* ----------------------------------------------------------------------------
* Bit 0 is two fingers in series (0.25 uA).
xunit0a     unit0top  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u        ; half of bit 0
xunit0b     unit0mid  dacref    unit0top  vdda  sg13_hv_pmos  w=2u   l=12u        ; half of bit 0
xcas0       unit0out  daccas    unit0mid  vdda  sg13_hv_pmos  w=1u   l=2u         ; cascode density

xunit1      unit1mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u        ; 0.5 uA
xcas1       unit1out  daccas    unit1mid  vdda  sg13_hv_pmos  w=2u   l=2u         ; cascode density

xunit2a     unit2mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u        ; 1 uA in two units
xunit2b     unit2mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xcas2       unit2out  daccas    unit2mid  vdda  sg13_hv_pmos  w=4u   l=2u         ; cascode density

xunit3a     unit3mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u        ; 2 uA in four units
xunit3b     unit3mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit3c     unit3mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit3d     unit3mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xcas3       unit3out  daccas    unit3mid  vdda  sg13_hv_pmos  w=8u   l=2u         ; cascode density

xunit4a     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u        ; 4 uA in eight units
xunit4b     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4c     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4d     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4e     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4f     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4g     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xunit4h     unit4mid  dacref    vdda      vdda  sg13_hv_pmos  w=2u   l=12u
xcas4       unit4out  daccas    unit4mid  vdda  sg13_hv_pmos  w=16u  l=2u         ; cascode density

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* NMOS switches see 2 V of gate drive at ngate_raw, where a PMOS with its
* bulk on vdda would hardly turn on. Units that are off go to vss.
xout0       ngate_raw on0       unit0out  vss   sg13_hv_nmos  w=1u   l=0.45u     ; cascoded, size not critical
xdump0      vss       off0      unit0out  vss   sg13_hv_nmos  w=1u   l=0.45u
xout1       ngate_raw on1       unit1out  vss   sg13_hv_nmos  w=1u   l=0.45u
xdump1      vss       off1      unit1out  vss   sg13_hv_nmos  w=1u   l=0.45u
xout2       ngate_raw on2       unit2out  vss   sg13_hv_nmos  w=1u   l=0.45u
xdump2      vss       off2      unit2out  vss   sg13_hv_nmos  w=1u   l=0.45u
xout3       ngate_raw on3       unit3out  vss   sg13_hv_nmos  w=1u   l=0.45u
xdump3      vss       off3      unit3out  vss   sg13_hv_nmos  w=1u   l=0.45u
xout4       ngate_raw on4       unit4out  vss   sg13_hv_nmos  w=1u   l=0.45u
xdump4      vss       off4      unit4out  vss   sg13_hv_nmos  w=1u   l=0.45u

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
xoff0n      off0      trim0     vss       vss   sg13_hv_nmos  w=1u   l=0.45u     ; minimum
xoff0p      off0      trim0     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u     ; minimum
xon0n       on0       off0      vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xon0p       on0       off0      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xoff1n      off1      trim1     vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xoff1p      off1      trim1     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xon1n       on1       off1      vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xon1p       on1       off1      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xoff2n      off2      trim2     vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xoff2p      off2      trim2     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xon2n       on2       off2      vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xon2p       on2       off2      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xoff3n      off3      trim3     vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xoff3p      off3      trim3     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xon3n       on3       off3      vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xon3p       on3       off3      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xoff4n      off4      trim4     vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xoff4p      off4      trim4     vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u
xon4n       on4       off4      vss       vss   sg13_hv_nmos  w=1u   l=0.45u
xon4p       on4       off4      vdda      vdda  sg13_hv_pmos  w=2u   l=0.45u

.ends trim_dac
