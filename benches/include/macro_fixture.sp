* ============================================================================
* macro_fixture.sp : supplies, bias, test and trim pins of the macro
* ============================================================================
* A deck changes these by setting the parameter again after the include.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param code      = 16        $ trim code
.param new_code  = {code}    $ code after the step at change
.param change    = 1         $ time of the code step
.param test_on   = 0         $ 1 holds UP and DOWN on
.param rise_from = 1         $ supplies and pins at time zero, share of final
.param ramp      = 1n        $ rise time from there

.param bit4 = {floor(code/16)-2*floor(code/32)}     new_bit4 = {floor(new_code/16)-2*floor(new_code/32)}
.param bit3 = {floor(code/8)-2*floor(code/16)}      new_bit3 = {floor(new_code/8)-2*floor(new_code/16)}
.param bit2 = {floor(code/4)-2*floor(code/8)}       new_bit2 = {floor(new_code/4)-2*floor(new_code/8)}
.param bit1 = {floor(code/2)-2*floor(code/4)}       new_bit1 = {floor(new_code/2)-2*floor(new_code/4)}
.param bit0 = {code-2*floor(code/2)}                new_bit0 = {new_code-2*floor(new_code/2)}

* ----------------------------------------------------------------------------
* Supplies and reference current
* ----------------------------------------------------------------------------
vdda     vdda   0     dc {vdd}   pwl(0 {rise_from*vdd} {ramp} {vdd})
vddd     vddd   0     dc {vdd}   pwl(0 {rise_from*vdd} {ramp} {vdd})
iiref    vdda   iref  dc 50u     pwl(0 {rise_from*50u} {ramp} 50u)
riref    vdda   iref  10meg

* ----------------------------------------------------------------------------
* Static pins
* ----------------------------------------------------------------------------
* Keep each pin's level in a plain DC source and its ramp and code step in a
* second source in series. ngspice falls back to a transient operating point
* when gmin and source stepping fail, and that uses a source's time-zero
* value, so a level set with alter must not live in a time function.
vtest    test   rtest  {test_on*vdd}
vtrim4   trim4  rtrim4 {bit4*vdd}
vtrim3   trim3  rtrim3 {bit3*vdd}
vtrim2   trim2  rtrim2 {bit2*vdd}
vtrim1   trim1  rtrim1 {bit1*vdd}
vtrim0   trim0  rtrim0 {bit0*vdd}

vrtest   rtest  0  dc 0  pwl(0 {(rise_from-1)*test_on*vdd} {ramp} 0)
vrtrim4  rtrim4 0  dc 0  pwl(0 {(rise_from-1)*bit4*vdd} {ramp} 0 {change} 0 {change+10n} {(new_bit4-bit4)*vdd})
vrtrim3  rtrim3 0  dc 0  pwl(0 {(rise_from-1)*bit3*vdd} {ramp} 0 {change} 0 {change+10n} {(new_bit3-bit3)*vdd})
vrtrim2  rtrim2 0  dc 0  pwl(0 {(rise_from-1)*bit2*vdd} {ramp} 0 {change} 0 {change+10n} {(new_bit2-bit2)*vdd})
vrtrim1  rtrim1 0  dc 0  pwl(0 {(rise_from-1)*bit1*vdd} {ramp} 0 {change} 0 {change+10n} {(new_bit1-bit1)*vdd})
vrtrim0  rtrim0 0  dc 0  pwl(0 {(rise_from-1)*bit0*vdd} {ramp} 0 {change} 0 {change+10n} {(new_bit0-bit0)*vdd})

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut     vdda vddd 0 ref div test trim4 trim3 trim2 trim1 trim0 iref cpout pilotpump
