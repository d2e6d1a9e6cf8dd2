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
* 1 pF, couples 0.91 of the drain swing with the pair's 0.1 pF of gate,
* and loads each drain with about 90 fF
xcl1  dp      gl1     sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* 1 pF, matches xcl1
xcl2  dn      gl2     sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* 96 um, about 110 uA near weak inversion
xm1   dl      gl1     sl   vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=16
+     ad=13.92  as=13.92  pd=105.28  ps=105.28
* 96 um, separate instance, matches xm1
xm2   dl      gl2     sl   vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=16
+     ad=13.92  as=13.92  pd=105.28  ps=105.28
* 120 um, under 5 ohm, so its channel noise at the common source stays
* well below the pair's
xtl   sl      ent     vss  vss  sky130_fd_pr__nfet_01v8  w=120  l=0.15  nf=24
+     ad=17.4   as=17.4   pd=133.92  ps=133.92
* ----------------------------------------------------------------------------
* High-range pair
* ----------------------------------------------------------------------------
* 27 fF into 25 fF and the gate, 9 dB below the low range
xch1  dp      gh1     sky130_fd_pr__cap_mim_m3_1  w=3.67  l=3.67
* 27 fF, matches xch1
xch2  dn      gh2     sky130_fd_pr__cap_mim_m3_1  w=3.67  l=3.67
* 25 fF, lower leg of the attenuator
xcs1  gh1     vss     sky130_fd_pr__cap_mim_m3_1  w=3.54  l=3.54
* 25 fF, matches xcs1
xcs2  gh2     vss     sky130_fd_pr__cap_mim_m3_1  w=3.54  l=3.54
* 36 um, same current density as the low-range pair
xm3   dh      gh1     sh   vss  sky130_fd_pr__nfet_01v8  w=36  l=0.15  nf=6
+     ad=5.22   as=5.22   pd=39.48  ps=39.48
* 36 um, separate instance, matches xm3
xm4   dh      gh2     sh   vss  sky130_fd_pr__nfet_01v8  w=36  l=0.15  nf=6
+     ad=5.22   as=5.22   pd=39.48  ps=39.48
* 20 um, own tail so the other pair's rectified current cannot move sh
xth   sh      ent     vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+     ad=2.9    as=2.9    pd=22.32  ps=22.32
* ----------------------------------------------------------------------------
* Cascodes and range steering
* ----------------------------------------------------------------------------
* Both pairs always conduct and range only steers their currents, so a range
* change leaves every gate charge as it was. The cascodes keep the pair
* drains still while the steering switches move.
* 20 um, holds dl near 0.4 V
xkl   cl      casc    dl   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+     ad=2.9    as=2.9    pd=22.32  ps=22.32
* 10 um, holds dh near 0.4 V
xkh   ch      casc    dh   vss  sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2
+     ad=1.45   as=1.45   pd=11.16  ps=11.16
* 66 kohm, upper leg, cascode gate at two thirds of vdd
xrc1  vdd     casc    vss  sky130_fd_pr__res_high_po   w=0.35  l=70
* 131 kohm, lower leg
xrc2  casc    vss     vss  sky130_fd_pr__res_high_po   w=0.35  l=140
* 4 pF, holds the cascode gate when det collapses under a strong tone, so
* the drains do not drift back through the pair's gate-drain capacitance
xcc   casc    vss     sky130_fd_pr__cap_mim_m3_1  w=44.7  l=44.7
* 20 um, low-range current to the load
xsl1  det     rangeb  cl   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+     ad=2.9    as=2.9    pd=22.32  ps=22.32
* 20 um, low-range current to vdd in the high range
xsl2  vdd     ranget  cl   vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+     ad=2.9    as=2.9    pd=22.32  ps=22.32
* 10 um, high-range current to the load
xsh1  det     ranget  ch   vss  sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2
+     ad=1.45   as=1.45   pd=11.16  ps=11.16
* 10 um, high-range current to vdd in the low range
xsh2  vdd     rangeb  ch   vss  sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2
+     ad=1.45   as=1.45   pd=11.16  ps=11.16
* ----------------------------------------------------------------------------
* Load and output filter
* ----------------------------------------------------------------------------
* The steered current goes straight into a resistor. A PMOS mirror here
* doubled the output noise for no gain in the step.
* 2.7 kohm, det near 1.2 V with 225 uA in the low range
xrd   vdd     det     vss  sky130_fd_pr__res_high_po   w=1     l=8.1
* 0.6 pF, with xrd and the wiring tau is about 2 ns
xcd   det     vss     sky130_fd_pr__cap_mim_m3_1  w=17.3  l=17.3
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
