* pilotpump stability: replica buffer loop gain
* ============================================================================
* stability.sp : buffer loop gain over VTUNE and steered load
* ============================================================================
* The buffer loop is closed inside the top level, so the blocks are placed
* here one by one with the top level's wiring, and the loop is opened
* between the buffer output (dummy) and its inverting input.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Blocks as in the top level
* ----------------------------------------------------------------------------
vdda     vdda   0  {vdd}
iiref    vdda   iref  50u
riref    vdda   iref  10meg
vtrim4   trim4  0  {vdd}
vtrim3   trim3  0  0
vtrim2   trim2  0  0
vtrim1   trim1  0  0
vtrim0   trim0  0  0
xcp    vdda 0 up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas  cp_core
xbuf   vdda 0 cpout inn dummy ibias                                            replica_buffer
xbias  vdda 0 iref pgate_raw pgate ngate_raw ngate pcas ncas ibias dacref daccas  bias_gen
xdac   vdda 0 trim4 trim3 trim2 trim1 trim0 dacref ngate_raw daccas            trim_dac
xwiredummy    dummy      0    cparasitic  c=10f
xwirecpout    cpout      0    cparasitic  c=16f
xwirepgate    pgate      vdda cparasitic  c=20f
xwirengate    ngate      0    cparasitic  c=20f
xwirepraw     pgate_raw  vdda cparasitic  c=20f
xwirenraw     ngate_raw  0    cparasitic  c=20f

* ----------------------------------------------------------------------------
* Steering held static, cpout held at VTUNE
* ----------------------------------------------------------------------------
vup      up     0  0
vupb     upb    0  {vdd}
vdn      dn     0  0
vdnb     dnb    0  {vdd}
vtune    cpout  0  1.5

* ----------------------------------------------------------------------------
* Middlebrook's double injection at the opened loop
* ----------------------------------------------------------------------------
vinject  inn    dummy  dc 0 ac 1
iinject  0      inn    dc 0 ac 0

.control
let supply = @vdda[dc]
set high = "$&supply"
set worst = 1000

* Keep the operating point that each ac solves and read the offset from it:
* a separate op solved the same point again, and without it the run takes a
* third less time with every figure unchanged.
option keepopinfo
foreach millivolts 600 1500 2400
  foreach load 0 1 2

    * idle, buffer sourcing 400 uA, buffer sinking 400 uA
    if $load = 0
      set tag = idle$millivolts
      alter vup dc = 0
      alter vupb dc = $high
      alter vdn dc = 0
      alter vdnb dc = $high
    end
    if $load = 1
      set tag = source$millivolts
      alter vup dc = $high
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $high
    end
    if $load = 2
      set tag = sink$millivolts
      alter vup dc = 0
      alter vupb dc = $high
      alter vdn dc = $high
      alter vdnb dc = 0
    end
    let vt = $millivolts/1000
    alter vtune dc = $&vt

    * plots are op1, ac1, op2 and ac2, because every pass ends with destroy all
    alter vinject ac = 1
    alter iinject ac = 0
    ac dec 20 1k 10g
    let tv = -v(dummy)/v(inn)
    let offset = (op1.v(dummy)-op1.v(cpout))*1e3
    echo "offset_mv_$tag = $&offset"
    alter vinject ac = 0
    alter iinject ac = 1
    ac dec 20 1k 10g
    let iy = i(vinject)
    let ti = -iy/(1-iy)
    let loop = (ac1.tv*ti-1)/(ac1.tv+ti+2)
    let loopdb = db(loop)
    let phase = 180/pi*cph(loop)
    meas ac ugf when loopdb=0 fall=1
    meas ac phaseugf find phase at=ugf
    let pm = 180+phaseugf
    let ugfmhz = ugf/1e6
    echo "pm_$tag = $&pm"
    echo "ugf_mhz_$tag = $&ugfmhz"
    if pm < $worst
      set worst = "$&pm"
    end
    destroy all
  end
end
echo "pm_deg = $worst"
.endc
.end
