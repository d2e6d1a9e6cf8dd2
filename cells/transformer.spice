* ----------------------------------------------------------------------------
* transformer.spice    Input balun and cancellation primary, lumped
* ----------------------------------------------------------------------------
* Series loss is set for the stated Q at 2.0 GHz. L2 is drawn as two halves
* with a strong mutual, so each half's coupling is scaled by
* sqrt((1 + k_half) / 2) to keep the whole-coil couplings at 0.85 and 0.35.

.subckt transformer rfin cp cn l2p l2n ct vss

* primary L1, 3 nH, Q 10
l1   rfin n1   3n
r1   n1   vss  3.77

* secondary L2, 12 nH centre-tapped (2:4), Q 10
l2a  l2p  n2a  3.158n
r2a  n2a  ct   7.54
l2b  ct   n2b  3.158n
r2b  n2b  l2n  7.54

* cancellation primary L3, Q 5
l3   cp   n3   4.85n
r3   n3   cn   12.19

* couplings
k2ab l2a l2b  0.90
k1a  l1  l2a  0.8285
k1b  l1  l2b  0.8285
k3a  l3  l2a  0.3411
k3b  l3  l2b  0.3411
k13  l1  l3   0.05

.ends transformer
