* ----------------------------------------------------------------------------
* quad_split.spice    RC-CR quadrature split of the transmit sample
* ----------------------------------------------------------------------------

.subckt quad_split txin iq_i iq_q vss

* ----------------------------------------------------------------------------
* In-phase lowpass
* ----------------------------------------------------------------------------
* The divider input is the shunt capacitor of this arm, so no MIM is placed.

xri   txin  iq_i  vss  sky130_fd_pr__res_high_po w=20 l=3.6   $ 80 ohm against the 1.3 pF divider input

* ----------------------------------------------------------------------------
* Quadrature highpass
* ----------------------------------------------------------------------------

xcq   iq_q  txin  sky130_fd_pr__cap_mim_m3_1 w=33 l=33          $ 2.2 pF, gain 0.6 against the divider input
xrq   iq_q  vss   vss  sky130_fd_pr__res_high_po w=20 l=1.35  $ 43 ohm, puts the loaded arm near 90 degrees from iq_i

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

cwi   iq_i  vss  10f
cwq   iq_q  vss  10f
cwtx  txin  vss  10f

.ends quad_split
