* ----------------------------------------------------------------------------
* quad_split.spice    RC-CR quadrature split of the transmit sample
* ----------------------------------------------------------------------------

.subckt quad_split txin iq_i iq_q vss

* ----------------------------------------------------------------------------
* In-phase lowpass
* ----------------------------------------------------------------------------
* The divider input is the shunt capacitor of this arm, so no MIM is placed.

xri   txin  iq_i  vss  sky130_fd_pr__res_high_po w=20 l=2.7787 $ 62 ohm, x near 1.05 with the divider input, for the I axis at ss_hot

* ----------------------------------------------------------------------------
* Quadrature highpass
* ----------------------------------------------------------------------------
* The split is sized for the worst-phase suppression at ss_hot, where the RC
* product is about 35% above typical. The two arms then reach about equal
* current at code 63 there, and the axis vectors sit 8 to 26 degrees from
* quadrature.

xcq   iq_q  txin  sky130_fd_pr__cap_mim_m3_1 w=30 l=30          $ 1.8 pF
xrq   iq_q  vss   vss  sky130_fd_pr__res_high_po w=20 l=2.2   $ 70 ohm

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

cwi   iq_i  vss  10f
cwq   iq_q  vss  10f
cwtx  txin  vss  10f

.ends quad_split
