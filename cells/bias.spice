* ----------------------------------------------------------------------------
* bias.spice    Current mirrors and cascode bias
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
* 16 units, 100 uA to the LNA mirror
xp1  ib_lna  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=16
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 12 units, 75 uA to the detector
xp2  ib_det  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=12
+    ad=2.9  as=2.9  pd=21.16  ps=21.16
* 8 units, 50 uA to the comparator
xp3  ib_cmp  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=1  nf=2  m=8
+    ad=2.9  as=2.9  pd=21.16  ps=21.16

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw1  g1    vss  5f
cw2  pd    vss  10f
cw3  vcas  vss  10f

.ends bias
