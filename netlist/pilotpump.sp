* ============================================================================
* pilotpump.sp : PFD and charge-pump macro, top level
* ============================================================================

.subckt pilotpump vdda vddd vss ref div test trim4 trim3 trim2 trim1 trim0 iref cpout

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xpfd   vddd vss ref div test up upb dn dnb                                      pfd
xcp    vdda vss up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas  cp_core
xbuf   vdda vss cpout dummy dummy ibias                                         replica_buffer
xbias  vdda vss iref pgate_raw pgate ngate_raw ngate pcas ncas ibias dacref daccas  bias_gen
xdac   vdda vss trim4 trim3 trim2 trim1 trim0 dacref ngate_raw daccas           trim_dac

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
xwireup       up         vss  cparasitic  c=12f   ; 60 um, pfd to cp_core
xwireupb      upb        vss  cparasitic  c=12f   ; 60 um
xwiredn       dn         vss  cparasitic  c=12f   ; 60 um
xwirednb      dnb        vss  cparasitic  c=12f   ; 60 um
xwiredummy    dummy      vss  cparasitic  c=10f   ; 50 um, cp_core to buffer
xwirecpout    cpout      vss  cparasitic  c=16f   ; 80 um, cp_core and buffer input to the pin
xwirepgate    pgate      vdda cparasitic  c=20f   ; 100 um, filter to cp_core
xwirengate    ngate      vss  cparasitic  c=20f   ; 100 um
xwirepraw     pgate_raw  vdda cparasitic  c=20f   ; 100 um
xwirenraw     ngate_raw  vss  cparasitic  c=20f   ; 100 um, trim_dac and filter to cp_core
xwiredacref   dacref     vss  cparasitic  c=10f   ; 50 um, bias_gen to trim_dac
xwiredaccas   daccas     vss  cparasitic  c=10f   ; 50 um

.ends pilotpump
