* ============================================================================
* pfd.sp : tri-state phase detector with test gating
* ============================================================================
.subckt pfd vddd vss ref div test up upb dn dnb

* ----------------------------------------------------------------------------
* Input receivers
* ----------------------------------------------------------------------------
xmn_rx_ref    ref_b       ref         vss         vss   sg13_hv_nmos w=3u    l=0.45u  $ drives set stack, input under 50 fF
xmp_rx_ref    ref_b       ref         vddd        vddd  sg13_hv_pmos w=7.2u  l=0.45u  $ balanced with the nmos
xmn_rx_div    div_b       div         vss         vss   sg13_hv_nmos w=3u    l=0.45u  $ same as ref side
xmp_rx_div    div_b       div         vddd        vddd  sg13_hv_pmos w=7.2u  l=0.45u  $ same as ref side

* ----------------------------------------------------------------------------
* UP flip-flop
* ----------------------------------------------------------------------------
* The state node is set by the pmos stack and cleared by reset. The arm node
* is released from the delay node itself, so the set stack is already off
* when reset rises and the clear never fights it.
xmp_set_arm_up    stack_up    arm_up      vddd        vddd  sg13_hv_pmos w=10u   l=0.45u  $ set stack, fast rise
xmp_set_clk_up    state_up    ref_b       stack_up    vddd  sg13_hv_pmos w=10u   l=0.45u  $ set stack, fast rise
xmn_clear_up      state_up    reset       vss         vss   sg13_hv_nmos w=5u    l=0.45u  $ clear inside the reset loop
xmp_test_up       state_up    test_b      vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ static set in test mode
xmn_state_up      state_up_b  state_up    vss         vss   sg13_hv_nmos w=1.5u  l=0.45u  $ light load on state node
xmp_state_up      state_up_b  state_up    vddd        vddd  sg13_hv_pmos w=3.6u  l=0.45u  $ balanced with the nmos
xmn_keep_up       state_up    state_up_b  vss         vss   sg13_hv_nmos w=0.5u  l=2u     $ weak keeper
xmp_keep_up       state_up    state_up_b  vddd        vddd  sg13_hv_pmos w=0.5u  l=2u     $ weak keeper
xmn_buf1_up       buf_up      state_up_b  vss         vss   sg13_hv_nmos w=2u    l=0.45u  $ taper to splitter
xmp_buf1_up       buf_up      state_up_b  vddd        vddd  sg13_hv_pmos w=4.8u  l=0.45u  $ taper to splitter
xmn_buf2_up       buf_up_b    buf_up      vss         vss   sg13_hv_nmos w=4u    l=0.45u  $ drives both split branches
xmp_buf2_up       buf_up_b    buf_up      vddd        vddd  sg13_hv_pmos w=9.6u  l=0.45u  $ drives both split branches

xmn_arm_rst_up    arm_up_s    reset_delay vss         vss   sg13_hv_nmos w=1u    l=0.45u  $ arming, not timing critical
xmn_arm_clk_up    arm_up      ref_b       arm_up_s    vss   sg13_hv_nmos w=1u    l=0.45u  $ arms while ref is low
xmp_disarm_up     arm_up      reset_delay vddd        vddd  sg13_hv_pmos w=4u    l=0.45u  $ disarms before reset rises
xmn_arm_inv_up    arm_up_b    arm_up      vss         vss   sg13_hv_nmos w=0.5u  l=0.45u  $ keeper inverter
xmp_arm_inv_up    arm_up_b    arm_up      vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ keeper inverter
xmn_arm_keep_up   arm_up      arm_up_b    vss         vss   sg13_hv_nmos w=0.5u  l=2u     $ weak keeper
xmp_arm_keep_up   arm_up      arm_up_b    vddd        vddd  sg13_hv_pmos w=0.5u  l=2u     $ weak keeper

* ----------------------------------------------------------------------------
* DOWN flip-flop
* ----------------------------------------------------------------------------
xmp_set_arm_dn    stack_dn    arm_dn      vddd        vddd  sg13_hv_pmos w=10u   l=0.45u  $ same as UP
xmp_set_clk_dn    state_dn    div_b       stack_dn    vddd  sg13_hv_pmos w=10u   l=0.45u  $ same as UP
xmn_clear_dn      state_dn    reset       vss         vss   sg13_hv_nmos w=5u    l=0.45u  $ same as UP
xmp_test_dn       state_dn    test_b      vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ same as UP
xmn_state_dn      state_dn_b  state_dn    vss         vss   sg13_hv_nmos w=1.5u  l=0.45u  $ same as UP
xmp_state_dn      state_dn_b  state_dn    vddd        vddd  sg13_hv_pmos w=3.6u  l=0.45u  $ same as UP
xmn_keep_dn       state_dn    state_dn_b  vss         vss   sg13_hv_nmos w=0.5u  l=2u     $ same as UP
xmp_keep_dn       state_dn    state_dn_b  vddd        vddd  sg13_hv_pmos w=0.5u  l=2u     $ same as UP
xmn_buf1_dn       buf_dn      state_dn_b  vss         vss   sg13_hv_nmos w=2u    l=0.45u  $ same as UP
xmp_buf1_dn       buf_dn      state_dn_b  vddd        vddd  sg13_hv_pmos w=4.8u  l=0.45u  $ same as UP
xmn_buf2_dn       buf_dn_b    buf_dn      vss         vss   sg13_hv_nmos w=4u    l=0.45u  $ same as UP
xmp_buf2_dn       buf_dn_b    buf_dn      vddd        vddd  sg13_hv_pmos w=9.6u  l=0.45u  $ same as UP

xmn_arm_rst_dn    arm_dn_s    reset_delay vss         vss   sg13_hv_nmos w=1u    l=0.45u  $ same as UP
xmn_arm_clk_dn    arm_dn      div_b       arm_dn_s    vss   sg13_hv_nmos w=1u    l=0.45u  $ same as UP
xmp_disarm_dn     arm_dn      reset_delay vddd        vddd  sg13_hv_pmos w=4u    l=0.45u  $ same as UP
xmn_arm_inv_dn    arm_dn_b    arm_dn      vss         vss   sg13_hv_nmos w=0.5u  l=0.45u  $ same as UP
xmp_arm_inv_dn    arm_dn_b    arm_dn      vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ same as UP
xmn_arm_keep_dn   arm_dn      arm_dn_b    vss         vss   sg13_hv_nmos w=0.5u  l=2u     $ same as UP
xmp_arm_keep_dn   arm_dn      arm_dn_b    vddd        vddd  sg13_hv_pmos w=0.5u  l=2u     $ same as UP

* ----------------------------------------------------------------------------
* Reset gate and delay
* ----------------------------------------------------------------------------
* t_on is set mostly by the rppd resistor into the gate capacitance of the
* reset driver and the disarm devices. That part moves little between the
* slow-hot and fast-cold corners, which keeps t_on inside its window there.
xmn_reset_1a      reset_gate  state_up    reset_n1    vss   sg13_hv_nmos w=4u    l=0.45u  $ half stack, order swapped
xmn_reset_2a      reset_n1    state_dn    reset_n3    vss   sg13_hv_nmos w=4u    l=0.45u  $ in the other half so both
xmn_reset_1b      reset_gate  state_dn    reset_n2    vss   sg13_hv_nmos w=4u    l=0.45u  $ state nodes see equal load
xmn_reset_2b      reset_n2    state_up    reset_n3    vss   sg13_hv_nmos w=4u    l=0.45u  $ and equal delay
xmn_reset_test    reset_n3    test_b      vss         vss   sg13_hv_nmos w=8u    l=0.45u  $ blocks reset in test, low drop
xmp_reset_up      reset_gate  state_up    vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ release edge not critical
xmp_reset_dn      reset_gate  state_dn    vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ release edge not critical
xmp_reset_test    reset_gate  test_b      vddd        vddd  sg13_hv_pmos w=1u    l=0.45u  $ release edge not critical
xr_delay          reset_gate  reset_delay vss         rppd  w=0.5u  l=4u  b=0              $ about 2.2 kohm, sets t_on
xmn_reset_drv     reset       reset_delay vss         vss   sg13_hv_nmos w=5u    l=0.45u  $ input is the delay capacitance
xmp_reset_drv     reset       reset_delay vddd        vddd  sg13_hv_pmos w=12u   l=0.45u  $ drives both clear devices

xw_reset          reset       vss         cparasitic  c=6f                                $ 30 um across both halves
xw_reset_delay    reset_delay vss         cparasitic  c=6f                                $ 30 um across both halves
xw_state_up       state_up    vss         cparasitic  c=4f                                $ 20 um to the reset gate
xw_state_dn       state_dn    vss         cparasitic  c=4f                                $ 20 um to the reset gate

* ----------------------------------------------------------------------------
* Test input
* ----------------------------------------------------------------------------
* Test sets both flip-flops and blocks the reset, so UP and DOWN stay on
* together and the release of test starts from a clean reset.
xmn_test_inv      test_b      test        vss         vss   sg13_hv_nmos w=1u    l=0.45u  $ static input
xmp_test_inv      test_b      test        vddd        vddd  sg13_hv_pmos w=2.4u  l=0.45u  $ static input
xw_test_b         test_b      vss         cparasitic  c=8f                                $ 40 um across both halves

* ----------------------------------------------------------------------------
* UP switch drivers
* ----------------------------------------------------------------------------
* Each side splits into an inverter branch and a pass-gate branch with equal
* delay, giving aligned complements. The dummy driver is skewed (slow rise,
* fast fall) so the up/upb crossing lies low.
xmn_split_up      upb_pre     buf_up_b    vss         vss   sg13_hv_nmos w=3u    l=0.45u  $ inverter branch
xmp_split_up      upb_pre     buf_up_b    vddd        vddd  sg13_hv_pmos w=8.6u  l=0.45u  $ sized with the pass gate
xmn_pass_up       up_pre      vddd        buf_up_b    vss   sg13_hv_nmos w=1.2u  l=0.45u  $ pass branch, delay matched
xmp_pass_up       up_pre      vss         buf_up_b    vddd  sg13_hv_pmos w=3.8u  l=0.45u  $ pass branch, delay matched
xmn_drv_upb       upb         upb_pre     vss         vss   sg13_hv_nmos w=5u    l=0.45u  $ 75 fF switch gate
xmp_drv_upb       upb         upb_pre     vddd        vddd  sg13_hv_pmos w=11.1u l=0.45u  $ sets UP width against DOWN
xmn_drv_up        up          up_pre      vss         vss   sg13_hv_nmos w=4.8u  l=0.45u  $ fast fall, dummy gate
xmp_drv_up        up          up_pre      vddd        vddd  sg13_hv_pmos w=8.2u  l=0.45u  $ slow rise, crossing low

* ----------------------------------------------------------------------------
* DOWN switch drivers
* ----------------------------------------------------------------------------
* Same split as UP. Here the switch gate takes the pass branch and the dummy
* driver is skewed the other way (slow fall, fast rise) so the crossing lies
* high.
xmn_split_dn      dnb_pre     buf_dn_b    vss         vss   sg13_hv_nmos w=3u    l=0.45u  $ same as UP
xmp_split_dn      dnb_pre     buf_dn_b    vddd        vddd  sg13_hv_pmos w=8.6u  l=0.45u  $ same as UP
xmn_pass_dn       dn_pre      vddd        buf_dn_b    vss   sg13_hv_nmos w=1.2u  l=0.45u  $ same as UP
xmp_pass_dn       dn_pre      vss         buf_dn_b    vddd  sg13_hv_pmos w=3.8u  l=0.45u  $ same as UP
xmn_drv_dn        dn          dn_pre      vss         vss   sg13_hv_nmos w=3u    l=0.45u  $ 42 fF switch gate
xmp_drv_dn        dn          dn_pre      vddd        vddd  sg13_hv_pmos w=9.6u  l=0.45u  $ sets DOWN width against UP
xmn_drv_dnb       dnb         dnb_pre     vss         vss   sg13_hv_nmos w=2u    l=0.45u  $ slow fall, crossing high
xmp_drv_dnb       dnb         dnb_pre     vddd        vddd  sg13_hv_pmos w=9.8u  l=0.45u  $ fast rise, dummy gate

.ends pfd
