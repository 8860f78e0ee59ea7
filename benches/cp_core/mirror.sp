* cp_core mirror: each output against eight times its reference
* ============================================================================
* mirror.sp : 8:1 ratio of both mirrors, outputs held by sources
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and switch drives
* ----------------------------------------------------------------------------
vdda     vdda   0  {vdd}
vup      up     0  {vdd}
vupb     upb    0  0
vdn      dn     0  0
vdnb     dnb    0  {vdd}

* ----------------------------------------------------------------------------
* Biases as bias_gen and trim_dac give them, gates unfiltered
* ----------------------------------------------------------------------------
iupref   pgate_raw  0          50u
vpgate   pgate_raw  pgate      0
idnref   vdda       ngate_raw  50u
vngate   ngate_raw  ngate      0
ipcas    pcas       0          12.5u
incas    vdda       ncas       12.5u

* ----------------------------------------------------------------------------
* Outputs held as the buffer and the tester hold them
* ----------------------------------------------------------------------------
vcpout   cpout  0  1.5
vdummy   dummy  0  1.5

xdut vdda 0 up upb dn dnb cpout dummy pgate_raw pgate ngate_raw ngate pcas ncas cp_core

.control
set supply = "$&@vdda[dc]"
set worst = 0

foreach hold 0.6 1.5 2.4
  alter vcpout dc = $hold
  alter vdummy dc = $hold

  * UP to cpout, DOWN from dummy
  alter vupb dc = 0
  alter vup dc = $supply
  alter vdn dc = 0
  alter vdnb dc = $supply
  op
  let error = 100*(vcpout#branch/400e-6 - 1)
  set upa = "$&error"
  let error = 100*(-vdummy#branch/400e-6 - 1)
  set dna = "$&error"

  * UP to dummy, DOWN from cpout
  alter vupb dc = $supply
  alter vup dc = 0
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let error = 100*(vdummy#branch/400e-6 - 1)
  set upb = "$&error"
  let error = 100*(-vcpout#branch/400e-6 - 1)
  set dnb = "$&error"

  echo "held at $hold V: UP $upa and $upb %, DOWN $dna and $dnb %"
  foreach value $upa $upb $dna $dnb
    let size = abs($value)
    if size > $worst
      set worst = "$&size"
    end
  end
end

echo "mirror_error_pct = $worst"
.endc
.end
