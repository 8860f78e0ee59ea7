* ============================================================================
* latch_nodeset.sp : phase-detector latches cleared at the start
* ============================================================================
* With both clocks low each state node is held only by its keeper, and
* Newton from a zero start sits between the two stable states and fails at
* 3.0 V. Start both latches cleared, as after a reset.
.nodeset v(xdut.xpfd.state_up)=0 v(xdut.xpfd.rstate_up)=0 v(xdut.xpfd.state_up_b)={vdd}
.nodeset v(xdut.xpfd.state_dn)=0 v(xdut.xpfd.rstate_dn)=0 v(xdut.xpfd.state_dn_b)={vdd}
