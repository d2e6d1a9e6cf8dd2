* ----------------------------------------------------------------------------
* detector.spice    Square-law leakage detector with two ranges
* ----------------------------------------------------------------------------
.subckt detector dp dn det ibias range en vdd vss
* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
* minimum inverter, range to rangeb
xir1  rangeb  range   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
* minimum inverter, PMOS twice the NMOS
xir2  rangeb  range   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* minimum inverter, rangeb back to true polarity
xir3  ranget  rangeb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
* minimum inverter
xir4  ranget  rangeb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* minimum inverter, en to enb
xie1  enb     en      vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
* minimum inverter
xie2  enb     en      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1 um, drives the two tail switches
xie3  ent     enb     vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2 um, drives the two tail switches
xie4  ent     enb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15
+     ad=0.58   as=0.58   pd=4.58  ps=4.58
* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* The pair gates sit on 4.6 Mohm, so their own noise has a time constant
* near 3 us and cancels between two samples 20 ns apart. A strong tone
* shifts the gates through their nonlinear capacitance, and what the bias
* resistors restore during it is left as a drift after the tone drops,
* which goes as the exposure over the square of that time constant. Hold en
* high for several microseconds before the first comparison: turning the
* pairs on moves their gate charge, which settles on the same time constant.
* 48 um in 6 um fingers like the pairs, 75 uA sets the pair currents
xmb   ibias   ibias   vss  vss  sky130_fd_pr__nfet_01v8  w=48   l=0.15  nf=8
+     ad=6.96   as=6.96   pd=52.64  ps=52.64
* 93 kohm, filters the diode noise with xcf
xrf   ibias   bias    vss  sky130_fd_pr__res_high_po   w=0.35  l=100
* 9.8 pF, pole near 170 kHz
xcf   bias    vss     sky130_fd_pr__cap_mim_m3_1  w=70  l=70
* 4.6 Mohm, low-range gate bias
xrb1  bias    gl1     vss  sky130_fd_pr__res_high_po   w=0.35  l=5000
* 4.6 Mohm, low-range gate bias
xrb2  bias    gl2     vss  sky130_fd_pr__res_high_po   w=0.35  l=5000
* 4.6 Mohm, high-range gate bias
xrb3  bias    gh1     vss  sky130_fd_pr__res_high_po   w=0.35  l=5000
* 4.6 Mohm, high-range gate bias
xrb4  bias    gh2     vss  sky130_fd_pr__res_high_po   w=0.35  l=5000
* ----------------------------------------------------------------------------
* Low-range pair
* ----------------------------------------------------------------------------
* 1.5 pF, couples 0.91 of the drain swing with the pair's 0.15 pF of gate,
* and loads each drain with about 136 fF
xcl1  dp      gl1     sky130_fd_pr__cap_mim_m3_1  w=27.39  l=27.39
* 1.5 pF, matches xcl1
xcl2  dn      gl2     sky130_fd_pr__cap_mim_m3_1  w=27.39  l=27.39
* 144 um, about 150 uA near weak inversion
xm1   dl      gl1     sl   vss  sky130_fd_pr__nfet_01v8  w=144  l=0.15  nf=24
+     ad=20.88  as=20.88  pd=157.92 ps=157.92
* 144 um, separate instance, matches xm1
xm2   dl      gl2     sl   vss  sky130_fd_pr__nfet_01v8  w=144  l=0.15  nf=24
+     ad=20.88  as=20.88  pd=157.92 ps=157.92
* 180 um, under 4 ohm, so its channel noise at the common source stays
* well below the pair's
xtl   sl      ent     vss  vss  sky130_fd_pr__nfet_01v8  w=180  l=0.15  nf=36
+     ad=26.1   as=26.1   pd=200.88 ps=200.88
* ----------------------------------------------------------------------------
* High-range pair
* ----------------------------------------------------------------------------
* 40 fF into 37 fF and the gate, 9 dB below the low range
xch1  dp      gh1     sky130_fd_pr__cap_mim_m3_1  w=4.5   l=4.5
* 40 fF, matches xch1
xch2  dn      gh2     sky130_fd_pr__cap_mim_m3_1  w=4.5   l=4.5
* 37 fF, lower leg of the attenuator
xcs1  gh1     vss     sky130_fd_pr__cap_mim_m3_1  w=4.33  l=4.33
* 37 fF, matches xcs1
xcs2  gh2     vss     sky130_fd_pr__cap_mim_m3_1  w=4.33  l=4.33
* 54 um, same current density as the low-range pair
xm3   dh      gh1     sh   vss  sky130_fd_pr__nfet_01v8  w=54  l=0.15  nf=9
+     ad=7.83   as=7.83   pd=59.22  ps=59.22
* 54 um, separate instance, matches xm3
xm4   dh      gh2     sh   vss  sky130_fd_pr__nfet_01v8  w=54  l=0.15  nf=9
+     ad=7.83   as=7.83   pd=59.22  ps=59.22
* 30 um, own tail so the other pair's rectified current cannot move sh
xth   sh      ent     vss  vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15  nf=6
+     ad=4.35   as=4.35   pd=33.48  ps=33.48
* ----------------------------------------------------------------------------
* Cascodes and range steering
* ----------------------------------------------------------------------------
* Both pairs always conduct and range only steers their currents, so a range
* change leaves every gate charge as it was. The cascodes keep the pair
* drains still while the steering switches move.
* 30 um, holds dl near 0.4 V
xkl   cl      casc    dl   vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15  nf=6
+     ad=4.35   as=4.35   pd=33.48  ps=33.48
* 15 um, holds dh near 0.4 V
xkh   ch      casc    dh   vss  sky130_fd_pr__nfet_01v8  w=15  l=0.15  nf=3
+     ad=2.17   as=2.17   pd=16.74  ps=16.74
* 66 kohm, upper leg, cascode gate at two thirds of vdd
xrc1  vdd     casc    vss  sky130_fd_pr__res_high_po   w=0.35  l=70
* 131 kohm, lower leg
xrc2  casc    vss     vss  sky130_fd_pr__res_high_po   w=0.35  l=140
* 4 pF, holds the cascode gate when det collapses under a strong tone, so
* the drains do not drift back through the pair's gate-drain capacitance
xcc   casc    vss     sky130_fd_pr__cap_mim_m3_1  w=44.7  l=44.7
* 30 um, low-range current to the load
xsl1  det     rangeb  cl   vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15  nf=6
+     ad=4.35   as=4.35   pd=33.48  ps=33.48
* 30 um, low-range current to vdd in the high range
xsl2  vdd     ranget  cl   vss  sky130_fd_pr__nfet_01v8  w=30  l=0.15  nf=6
+     ad=4.35   as=4.35   pd=33.48  ps=33.48
* 15 um, high-range current to the load
xsh1  det     ranget  ch   vss  sky130_fd_pr__nfet_01v8  w=15  l=0.15  nf=3
+     ad=2.17   as=2.17   pd=16.74  ps=16.74
* 15 um, high-range current to vdd in the low range
xsh2  vdd     rangeb  ch   vss  sky130_fd_pr__nfet_01v8  w=15  l=0.15  nf=3
+     ad=2.17   as=2.17   pd=16.74  ps=16.74
* ----------------------------------------------------------------------------
* Load and output filter
* ----------------------------------------------------------------------------
* The steered current goes straight into a resistor. A PMOS mirror here
* doubled the output noise for no gain in the step.
* 1.8 kohm, det near 1.2 V with 300 uA in the low range
xrd   vdd     det     vss  sky130_fd_pr__res_high_po   w=1.5   l=8.1
* 0.9 pF, with xrd and the wiring tau is about 2 ns
xcd   det     vss     sky130_fd_pr__cap_mim_m3_1  w=21.21  l=21.21
* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw1   gl1     vss  5f
cw2   gl2     vss  5f
cw3   gh1     vss  3f
cw4   gh2     vss  3f
cw5   dl      vss  5f
cw6   dh      vss  5f
cw7   cl      vss  5f
cw8   ch      vss  5f
cw9   sl      vss  5f
cw10  sh      vss  5f
cw12  det     vss  10f
cw13  bias    vss  10f
cw14  casc    vss  5f
.ends detector
