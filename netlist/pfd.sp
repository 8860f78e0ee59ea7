* ============================================================================
* pfd.sp : tri-state phase detector with test gating
* ============================================================================
.subckt pfd vddd vss ref div test up upb dn dnb

* ----------------------------------------------------------------------------
* Input receivers
* ----------------------------------------------------------------------------
* Each input feeds two receivers. The second one clocks only the reset
* copy of the flip-flop, so the reset gate never loads the state node.
xmn_rx_ref        ref_b       ref         vss         vss   sg13_hv_nmos w=4u     l=0.45u  $ drives the set stack
xmp_rx_ref        ref_b       ref         vddd        vddd  sg13_hv_pmos w=9.6u   l=0.45u  $ balanced with the nmos
xmn_rxr_ref       ref_r       ref         vss         vss   sg13_hv_nmos w=1.5u   l=0.45u  $ drives the reset copy
xmp_rxr_ref       ref_r       ref         vddd        vddd  sg13_hv_pmos w=3.6u   l=0.45u  $ balanced with the nmos

xmn_rx_div        div_b       div         vss         vss   sg13_hv_nmos w=4u     l=0.45u  $ same as ref side
xmp_rx_div        div_b       div         vddd        vddd  sg13_hv_pmos w=9.6u   l=0.45u  $ same as ref side
xmn_rxr_div       div_r       div         vss         vss   sg13_hv_nmos w=1.5u   l=0.45u  $ same as ref side
xmp_rxr_div       div_r       div         vddd        vddd  sg13_hv_pmos w=3.6u   l=0.45u  $ same as ref side

* ----------------------------------------------------------------------------
* UP flip-flop
* ----------------------------------------------------------------------------
* The state node is set by the pmos stack and cleared by reset. A small
* copy of it (rstate) feeds the reset gate. The arm node is released from
* the delay node, so the set stack is already off when reset rises.
xmp_set_arm_up    stack_up    arm_up      vddd        vddd  sg13_hv_pmos w=20u    l=0.45u  $ stiff state node, width
xmp_set_clk_up    state_up    ref_b       stack_up    vddd  sg13_hv_pmos w=20u    l=0.45u  $ independent of phase error
xmn_clear_up      state_up    reset       vss         vss   sg13_hv_nmos w=17u    l=0.45u  $ ends UP early, offset near zero
xmp_test_up       state_up    test_b      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ static set in test mode
xmn_state_up      state_up_b  state_up    vss         vss   sg13_hv_nmos w=6u     l=0.45u  $ settles before the next edge
xmp_state_up      state_up_b  state_up    vddd        vddd  sg13_hv_pmos w=14.4u  l=0.45u  $ balanced with the nmos
xmn_keep_up       state_up    state_up_b  vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ weak keeper
xmp_keep_up       state_up    state_up_b  vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ weak keeper

xmp_rset_arm_up   rstack_up   arm_up      vddd        vddd  sg13_hv_pmos w=9u     l=0.45u  $ reset copy, sets the
xmp_rset_clk_up   rstate_up   ref_r       rstack_up   vddd  sg13_hv_pmos w=9u     l=0.45u  $ reset gate in time
xmn_rclear_up     rstate_up   reset       vss         vss   sg13_hv_nmos w=3u     l=0.45u  $ reset copy clear
xmp_rtest_up      rstate_up   test_b      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ static set in test mode
xmn_rkeep_up      rstate_up   state_up_b  vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ weak keeper
xmp_rkeep_up      rstate_up   state_up_b  vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ weak keeper

xmn_arm_rst_up    arm_up_s    reset_delay vss         vss   sg13_hv_nmos w=1u     l=0.45u  $ arming, not timing critical
xmn_arm_clk_up    arm_up      ref_b       arm_up_s    vss   sg13_hv_nmos w=1u     l=0.45u  $ arms while the input is low
xmp_disarm_up     arm_up      reset_delay vddd        vddd  sg13_hv_pmos w=5u     l=0.45u  $ disarms before reset rises
xmn_arm_inv_up    arm_up_b    arm_up      vss         vss   sg13_hv_nmos w=0.5u   l=0.45u  $ keeper inverter
xmp_arm_inv_up    arm_up_b    arm_up      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ keeper inverter
xmn_arm_keep_up   arm_up      arm_up_b    vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ weak keeper
xmp_arm_keep_up   arm_up      arm_up_b    vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ weak keeper

* ----------------------------------------------------------------------------
* DOWN flip-flop
* ----------------------------------------------------------------------------
xmp_set_arm_dn    stack_dn    arm_dn      vddd        vddd  sg13_hv_pmos w=20u    l=0.45u  $ same as UP
xmp_set_clk_dn    state_dn    div_b       stack_dn    vddd  sg13_hv_pmos w=20u    l=0.45u  $ same as UP
xmn_clear_dn      state_dn    reset       vss         vss   sg13_hv_nmos w=14u    l=0.45u  $ fast clear of the state node
xmp_test_dn       state_dn    test_b      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ same as UP
xmn_state_dn      state_dn_b  state_dn    vss         vss   sg13_hv_nmos w=6u     l=0.45u  $ same as UP
xmp_state_dn      state_dn_b  state_dn    vddd        vddd  sg13_hv_pmos w=14.4u  l=0.45u  $ same as UP
xmn_keep_dn       state_dn    state_dn_b  vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ same as UP
xmp_keep_dn       state_dn    state_dn_b  vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ same as UP

xmp_rset_arm_dn   rstack_dn   arm_dn      vddd        vddd  sg13_hv_pmos w=9u     l=0.45u  $ same as UP
xmp_rset_clk_dn   rstate_dn   div_r       rstack_dn   vddd  sg13_hv_pmos w=9u     l=0.45u  $ same as UP
xmn_rclear_dn     rstate_dn   reset       vss         vss   sg13_hv_nmos w=3u     l=0.45u  $ same as UP
xmp_rtest_dn      rstate_dn   test_b      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ same as UP
xmn_rkeep_dn      rstate_dn   state_dn_b  vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ same as UP
xmp_rkeep_dn      rstate_dn   state_dn_b  vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ same as UP

xmn_arm_rst_dn    arm_dn_s    reset_delay vss         vss   sg13_hv_nmos w=1u     l=0.45u  $ same as UP
xmn_arm_clk_dn    arm_dn      div_b       arm_dn_s    vss   sg13_hv_nmos w=1u     l=0.45u  $ same as UP
xmp_disarm_dn     arm_dn      reset_delay vddd        vddd  sg13_hv_pmos w=5u     l=0.45u  $ same as UP
xmn_arm_inv_dn    arm_dn_b    arm_dn      vss         vss   sg13_hv_nmos w=0.5u   l=0.45u  $ same as UP
xmp_arm_inv_dn    arm_dn_b    arm_dn      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ same as UP
xmn_arm_keep_dn   arm_dn      arm_dn_b    vss         vss   sg13_hv_nmos w=0.5u   l=2u     $ same as UP
xmp_arm_keep_dn   arm_dn      arm_dn_b    vddd        vddd  sg13_hv_pmos w=0.5u   l=2u     $ same as UP

* ----------------------------------------------------------------------------
* Reset gate and delay
* ----------------------------------------------------------------------------
* The rppd resistor into the gate capacitance of the reset driver and the
* disarm devices carries much of t_on. That part barely moves between the
* slow-hot and fast-cold corners, which keeps t_on inside its window there.
xmn_reset_1a      reset_gate  rstate_up   reset_n1    vss   sg13_hv_nmos w=12u    l=0.45u  $ two half stacks with the
xmn_reset_2a      reset_n1    rstate_dn   reset_n3    vss   sg13_hv_nmos w=12u    l=0.45u  $ input order swapped, so
xmn_reset_1b      reset_gate  rstate_dn   reset_n2    vss   sg13_hv_nmos w=12u    l=0.45u  $ both sides see equal load
xmn_reset_2b      reset_n2    rstate_up   reset_n3    vss   sg13_hv_nmos w=12u    l=0.45u  $ and equal delay
xmn_reset_test    reset_n3    test_b      vss         vss   sg13_hv_nmos w=24u    l=0.45u  $ blocks reset in test, low drop
xmp_reset_up      reset_gate  rstate_up   vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ release edge not critical
xmp_reset_dn      reset_gate  rstate_dn   vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ release edge not critical
xmp_reset_test    reset_gate  test_b      vddd        vddd  sg13_hv_pmos w=1u     l=0.45u  $ release edge not critical
xr_delay          reset_gate  reset_delay vss         rppd               w=0.5u   l=3.3u   b=0 $ about 1.9 kohm, sets t_on
xmn_reset_drv     reset       reset_delay vss         vss   sg13_hv_nmos w=7u     l=0.45u  $ input is the delay capacitance
xmp_reset_drv     reset       reset_delay vddd        vddd  sg13_hv_pmos w=16.8u  l=0.45u  $ drives all four clear devices

xw_reset          reset       vss         cparasitic  c=6f                             $ 30 um across both halves
xw_reset_delay    reset_delay vss         cparasitic  c=6f                             $ 30 um across both halves
xw_rstate_up      rstate_up   vss         cparasitic  c=4f                             $ 20 um to the reset gate
xw_rstate_dn      rstate_dn   vss         cparasitic  c=4f                             $ 20 um to the reset gate

* ----------------------------------------------------------------------------
* Test input
* ----------------------------------------------------------------------------
* Test sets both flip-flops and blocks the reset, so UP and DOWN stay on
* together and the release of test starts from a clean reset.
xmn_test_inv      test_b      test        vss         vss   sg13_hv_nmos w=1u     l=0.45u  $ static input
xmp_test_inv      test_b      test        vddd        vddd  sg13_hv_pmos w=2.4u   l=0.45u  $ static input
xw_test_b         test_b      vss         cparasitic  c=8f                             $ 40 um across both halves

* ----------------------------------------------------------------------------
* UP switch drivers
* ----------------------------------------------------------------------------
* Each side splits into an inverter branch and a pass-gate branch of equal
* delay, giving aligned complements. The dummy driver is skewed (slow rise,
* fast fall) so the up/upb crossing lies low.
xmn_split_up      upb_pre     state_up_b  vss         vss   sg13_hv_nmos w=4.5u   l=0.45u  $ inverter branch
xmp_split_up      upb_pre     state_up_b  vddd        vddd  sg13_hv_pmos w=12.7u  l=0.45u  $ sized with the pass gate
xmn_pass_up       up_pre      vddd        state_up_b  vss   sg13_hv_nmos w=1.8u   l=0.45u  $ pass branch, delay matched
xmp_pass_up       up_pre      vss         state_up_b  vddd  sg13_hv_pmos w=4.6u   l=0.45u  $ pass branch, delay matched
xmn_drv_upb       upb         upb_pre     vss         vss   sg13_hv_nmos w=7u     l=0.45u  $ UP on before dummy is off
xmp_drv_upb       upb         upb_pre     vddd        vddd  sg13_hv_pmos w=15u    l=0.45u  $ 75 fF gate, edge done early
xmn_drv_up        up          up_pre      vss         vss   sg13_hv_nmos w=5.7u   l=0.45u  $ fast fall, dummy gate
xmp_drv_up        up          up_pre      vddd        vddd  sg13_hv_pmos w=8.2u   l=0.45u  $ slow rise, crossing low

* ----------------------------------------------------------------------------
* DOWN switch drivers
* ----------------------------------------------------------------------------
* Same split as UP. Here the switch gate takes the pass branch and the dummy
* driver is skewed the other way (slow fall, fast rise) so the crossing lies
* high.
xmn_split_dn      dnb_pre     state_dn_b  vss         vss   sg13_hv_nmos w=4.5u   l=0.45u  $ same as UP
xmp_split_dn      dnb_pre     state_dn_b  vddd        vddd  sg13_hv_pmos w=12.7u  l=0.45u  $ same as UP
xmn_pass_dn       dn_pre      vddd        state_dn_b  vss   sg13_hv_nmos w=2.1u   l=0.45u  $ DOWN gate edges, offset
xmp_pass_dn       dn_pre      vss         state_dn_b  vddd  sg13_hv_pmos w=3.7u   l=0.45u  $ at VTUNE 0.6 V
xmn_drv_dn        dn          dn_pre      vss         vss   sg13_hv_nmos w=2.9u   l=0.45u  $ 42 fF gate, width with UP
xmp_drv_dn        dn          dn_pre      vddd        vddd  sg13_hv_pmos w=8u     l=0.45u  $ softer edge, less lag slope
xmn_drv_dnb       dnb         dnb_pre     vss         vss   sg13_hv_nmos w=2.3u   l=0.45u  $ slow fall, crossing high
xmp_drv_dnb       dnb         dnb_pre     vddd        vddd  sg13_hv_pmos w=11.6u  l=0.45u  $ fast rise, dummy gate

.ends pfd
