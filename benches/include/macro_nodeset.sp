* ============================================================================
* macro_nodeset.sp : starting guesses for the macro's bias nodes
* ============================================================================
* Some mismatch samples find no operating point from a zero start. These
* guesses only start the first iteration; the solution is found unbiased.
.nodeset v(xdut.dummy)=1.5 v(xdut.ncas)=1.1 v(xdut.ngate_raw)=0.8 v(xdut.ngate)=0.8
.nodeset v(xdut.pcas)={vdd-1.2} v(xdut.pgate_raw)={vdd-0.95} v(xdut.pgate)={vdd-0.95}
.nodeset v(xdut.ibias)={vdd-1.0} v(xdut.dacref)={vdd-1.2}
