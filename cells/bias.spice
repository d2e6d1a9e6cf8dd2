* ----------------------------------------------------------------------------
* bias.spice    Mirrors, LNA bias loop and cascode bias
* ----------------------------------------------------------------------------

.subckt bias iref ib_lna ib_det ib_cmp vcas vdd vss

* ----------------------------------------------------------------------------
* Reference and cascode voltage
* ----------------------------------------------------------------------------
* The reference current also builds vcas, the diode's Vgs plus 0.29 V across
* xr1, so the pair sits about 0.29 V above its source and no extra branch is
* needed.

* 2.9 kohm, 0.29 V of pair drain headroom at 100 uA
xr1  iref  g1    vss  sky130_fd_pr__res_high_po  w=1  l=7.8
* 20 um at L 1, Vgs within 45 mV of the cascode's over corners
xn1  g1    g1    vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=1  nf=1  m=4
+    ad=1.45  as=1.45  pd=10.58  ps=10.58
* one unit of xn1, 25 uA into the PMOS diode
xn2  pd    g1    vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=1  nf=1
+    ad=1.45  as=1.45  pd=10.58  ps=10.58

* 48 kohm and 0.84 pF, filter the reference noise out of vcas
xr2  iref  vcas  vss  sky130_fd_pr__res_high_po  w=1  l=150
xc1  vcas  vss   sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* The PMOS units are wide because their threshold is near 1 V. At 1.62 V and
* -40 C the diode must leave xn2 about 0.4 V of drain voltage.

* 40 um at L 1, 25 uA with Vsg near 1.1 V at ss and -40 C
xp0  pd      pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=4
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 12 units, 75 uA to the detector
xp2  ib_det  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=12
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 8 units, 50 uA to the comparator
xp3  ib_cmp  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=8
+    ad=2.9  as=2.9  pd=21.16  ps=21.16

* ----------------------------------------------------------------------------
* LNA current
* ----------------------------------------------------------------------------
* The LNA takes its current from a loop of its own, set by the Vgs
* difference of xn3 and xn4 across xr3, so it rises with temperature and
* holds gm, and with it the noise figure, at 85 C. It falls as xr3 rises,
* so it is lowest at the ss corners, which take the high resistor. The
* detector and comparator stay on the reference.

* 40 um at L 1, diode of the loop
xn3  na      na  vss  vss  sky130_fd_pr__nfet_01v8  w=5  l=1  nf=1  m=8
+    ad=1.45  as=1.45  pd=10.58  ps=10.58
* 160 um at L 1, four times xn3, its Vgs deficit across xr3
xn4  pb      na  ns   vss  sky130_fd_pr__nfet_01v8  w=5  l=1  nf=1  m=32
+    ad=1.45  as=1.45  pd=10.58  ps=10.58
* 2.16 kohm, about 28 uA a branch at tt
xr3  ns      vss vss  sky130_fd_pr__res_high_po  w=2  l=12.15

* 40 um at L 1, mirror into xn3
xp4  na      pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=4
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 40 um at L 1, diode on xn4
xp5  pb      pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=4
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 16 units, about 107 uA to the LNA mirror at tt
xp1  ib_lna  pb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=16
+    ad=2.9  as=2.9  pd=21.16  ps=21.16

* Start-up. About 1 uA from the reference into na, so the loop cannot rest
* at zero current.
xp6  na      pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=1  nf=1
+    ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw1  g1    vss  5f
cw2  pd    vss  10f
cw3  vcas  vss  10f
cw4  na    vss  5f
cw5  pb    vss  10f

.ends bias
