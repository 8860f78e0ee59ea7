* trim_dac steps: each code's current step from code 16
* ============================================================================
* steps.sp : trim_dac step error from code 16, codes 0 to 31
* ============================================================================
* A step is 0.25 uA, so the absolute tolerances are tightened. Every code's
* operating point needs gmin stepping from the guesses below, so the first
* plain Newton attempt is skipped (noopiter).
.option abstol=1e-15 vntol=1e-9 noopiter

* ----------------------------------------------------------------------------
* Supply, bias and output
* ----------------------------------------------------------------------------
* dacref and daccas are sunk as bias_gen sinks them. ngate_raw is held at
* 0.76 V, where an operating point of the macro at code 16 and typical puts
* the DOWN reference diode (0.67 V fast and hot, 0.85 V slow and cold).
vdda     vdda       0  {vdd}
idacref  dacref     0  50u
idaccas  daccas     0  12.5u
vout     ngate_raw  0  0.76
xdac     vdda 0 trim4 trim3 trim2 trim1 trim0 dacref ngate_raw daccas  trim_dac
.nodeset v(dacref)={vdd-1.15} v(daccas)={vdd-1.9} v(xdac.casmid)={vdd-0.6}
.nodeset v(xdac.diodemid)={vdd-0.25} v(xdac.fixmid)={vdd-0.25}

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
vbit4    bit4   0  0
vbit3    bit3   0  0
vbit2    bit2   0  0
vbit1    bit1   0  0
vbit0    bit0   0  0
btrim4   trim4  0  v = v(vdda) * v(bit4)
btrim3   trim3  0  v = v(vdda) * v(bit3)
btrim2   trim2  0  v = v(vdda) * v(bit2)
btrim1   trim1  0  v = v(vdda) * v(bit1)
btrim0   trim0  0  v = v(vdda) * v(bit0)

.control
set num_threads=1

* every code
let current = vector(32)
let code = 0
while code < 32
  let rest = code
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = floor(rest / weight)
    alter vbit$bit dc = $&level
    let rest = rest - level * weight
    let weight = weight / 2
  end
  op
  let current[code] = i(vout)
  let code = code + 1
end

* error from code 16 in nominal steps of 0.005 x 50 uA
let step = 0.005 * 50e-6
let error = abs((current - current[16]) / step - (vector(32) - 16))
let worst = vecmax(error)
let code = 0
while code < 32
  if error[code] = worst
    let worst_code = code
  end
  let code = code + 1
end
let center_ua = current[16] * 1e6
let gain = (current[31] - current[0]) / (31 * step)
echo "code16_ua = $&center_ua"
echo "step_gain = $&gain"
echo "worst_code = $&worst_code"
echo "step_error = $&worst"

* transfer, one line a code
let code = 0
while code < 32
  let ua = current[code] * 1e6
  echo "# code $&code current $&ua uA"
  let code = code + 1
end
.endc

.end
