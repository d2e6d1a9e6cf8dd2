* ----------------------------------------------------------------------------
* quad_split.spice    RC-CR quadrature split of the transmit sample
* ----------------------------------------------------------------------------

.subckt quad_split txin iq_i iq_q vss

* ----------------------------------------------------------------------------
* In-phase lowpass
* ----------------------------------------------------------------------------
* The divider input is the shunt capacitor of this arm, so no MIM is placed.

xri   txin  iq_i  vss  sky130_fd_pr__res_high_po w=20 l=2.25  $ 50 ohm, below x = 1 so the I arm holds up at ss_hot

* ----------------------------------------------------------------------------
* Quadrature highpass
* ----------------------------------------------------------------------------

xcq   iq_q  txin  sky130_fd_pr__cap_mim_m3_1 w=33 l=33          $ 2.2 pF, gain 0.6 against the divider input
xrq   iq_q  vss   vss  sky130_fd_pr__res_high_po w=20 l=1.35  $ 43 ohm, sets the Q arm level against the I arm

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

cwi   iq_i  vss  10f
cwq   iq_q  vss  10f
cwtx  txin  vss  10f

.ends quad_split
