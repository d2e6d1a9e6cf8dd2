* ----------------------------------------------------------------------------
* lna_core.spice    Differential cascode LNA core
* ----------------------------------------------------------------------------

.subckt lna_core gp gn sp sn dp dn vg vcas ibias vdd vss

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The pair and the mirror diode are built from one 20 um unit (four 5 um
* fingers). Keep every ratioed device on the same unit and scale it with m,
* because the kit's model bins give a different current per finger when w and
* nf change together.

* 25 units, 2.5 mA at 5 uA/um, gm near 39 mS, fT near 10 GHz
xm1  ap   gp    sp   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  m=25
+    ad=4.35  as=4.35  pd=31.74  ps=31.74
* 25 units, separate instance so the halves draw their own mismatch
xm2  an   gn    sn   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4  m=25
+    ad=4.35  as=4.35  pd=31.74  ps=31.74

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

* 200 um at 12.5 uA/um, source pole near 8 GHz
xm3  dp   vcas  ap   vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=2  m=25
+    ad=2.32  as=2.32  pd=17.16  ps=17.16
* 200 um, matches xm3
xm4  dn   vcas  an   vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=2  m=25
+    ad=2.32  as=2.32  pd=17.16  ps=17.16

* ----------------------------------------------------------------------------
* Gate-source capacitors
* ----------------------------------------------------------------------------
* A match through the balun needs about 43 - j111 ohm across the gates, more
* capacitance than the pair's own Cgs gives, so 0.45 pF is added to each.

* 0.45 pF, sets the input resonance with Ls and L2
xc1  gp   sp    sky130_fd_pr__cap_mim_m3_1  w=14.7  l=14.7
* 0.45 pF, matches xc1
xc2  gn   sn    sky130_fd_pr__cap_mim_m3_1  w=14.7  l=14.7

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* The diode's gate is taken from the top of its cascode replica, so the diode
* runs at the same drain voltage as the pair and the 1:25 ratio holds over
* supply and corners.

* one cascode unit, 1/25 of xm3
xm5  ibias  vcas   mid  vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=2
+    ad=2.32  as=2.32  pd=17.16  ps=17.16
* one input unit, 100 uA sets 2.5 mA in each half
xm6  mid    ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+    ad=4.35  as=4.35  pd=31.74  ps=31.74

* 20 kohm, gate bias into the L2 centre tap, common mode only
xr1  ibias  vg     vss  sky130_fd_pr__res_high_po  w=1  l=61

* 1 pF, holds the cascode gates at signal ground
xc3  vcas   vss    sky130_fd_pr__cap_mim_m3_1  w=21.8  l=21.8

.ends lna_core
