* ----------------------------------------------------------------------------
* comparator.spice    Autozeroed comparator of successive detector samples
* ----------------------------------------------------------------------------
.subckt comparator det az strobe cmp ibias vdd vss
* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------
* minimum inverter, az to azb (PMOS switch gates)
xia1  azb     az      vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
* minimum inverter, PMOS twice the NMOS
xia2  azb     az      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* minimum inverter, azt (NMOS switch gates)
xia3  azt     azb     vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
* minimum inverter
xia4  azt     azb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* 1 um, strobe to strobeb
xis1  strobeb strobe  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15
+     ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2 um
xis2  strobeb strobe  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15
+     ad=0.58   as=0.58   pd=4.58  ps=4.58
* 2 um, drives the latch tail and precharge gates
xis3  clk     strobeb vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15
+     ad=0.58   as=0.58   pd=4.58  ps=4.58
* 4 um, 100 ps edge into about 30 fF
xis4  clk     strobeb vdd  vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15
+     ad=1.16   as=1.16   pd=8.58  ps=8.58
* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 4 um at L 1, takes the 50 uA
xmb   ibias   ibias   vss  vss  sky130_fd_pr__nfet_01v8  w=4   l=1  nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
* three 4 um fingers at L 1, 150 uA preamplifier tail
xmt   tail    ibias   vss  vss  sky130_fd_pr__nfet_01v8  w=12  l=1  nf=3
+     ad=1.74   as=1.74   pd=13.74  ps=13.74
* ----------------------------------------------------------------------------
* Input storage
* ----------------------------------------------------------------------------
* The reference side copies the impedance that det presents, so the charge
* that the autozero switches leave on sample and reference settles alike.
* 1 pF, kT/C near 64 uV
xcin  det     sample  sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* 1 pF, matches xcin
xcr   ref     refdet  sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* 1.9 kohm, copy of the detector's output resistor
xrr   refdet  vss     vss  sky130_fd_pr__res_high_po   w=0.69  l=3
* 1 pF, copy of the detector's filter and the wiring
xcrr  refdet  vss     sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* 80 um, 75 uA each near weak inversion, gain near 12 into 9 kohm, and
* under 1.5 mV of offset, which reaches the latch at unity gain
xpa   outn    sample  tail vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=8
+     ad=11.6   as=11.6   pd=84.64  ps=84.64
* 80 um, separate instance, matches xpa
xpr   outp    ref     tail vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=8
+     ad=11.6   as=11.6   pd=84.64  ps=84.64
* 9 kohm, wide for matching, outputs near 1.1 V
xrl1  vdd     outn    vss  sky130_fd_pr__res_high_po   w=1.41  l=37.8
* 9 kohm, matches xrl1
xrl2  vdd     outp    vss  sky130_fd_pr__res_high_po   w=1.41  l=37.8
* ----------------------------------------------------------------------------
* Autozero switches
* ----------------------------------------------------------------------------
* Closing both sides makes each input device a diode, so each input stores
* its own gate voltage and the preamplifier offset reaches the latch at unity
* gain.
* 2 um, NMOS half of the sample switch
xsan  sample  azt     outn vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* 6 um, PMOS half carries most of the conductance at 1.2 V
xsap  sample  azb     outn vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15
+     ad=1.74   as=1.74   pd=12.58  ps=12.58
* 2 um, matches xsan
xsrn  ref     azt     outp vss  sky130_fd_pr__nfet_01v8  w=2   l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* 6 um, matches xsap
xsrp  ref     azb     outp vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15
+     ad=1.74   as=1.74   pd=12.58  ps=12.58
* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* 16 um, latch tail
xl0   latchs  clk     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=4
+     ad=2.32   as=2.32   pd=18.32  ps=18.32
* 32 um at L 0.5, about 1 mV of offset, and its gate sets the
* preamplifier pole near 100 MHz
xl1   nodep   outp    latchs vss  sky130_fd_pr__nfet_01v8  w=32  l=0.5  nf=4
+     ad=4.64   as=4.64   pd=34.32  ps=34.32
* 32 um at L 0.5, separate instance, matches xl1
xl2   noden   outn    latchs vss  sky130_fd_pr__nfet_01v8  w=32  l=0.5  nf=4
+     ad=4.64   as=4.64   pd=34.32  ps=34.32
* 8 um at L 0.5, cross-coupled NMOS. The inputs sit near 1.3 V, where the
* input pair has little gm/Id, so this pair's mismatch is not divided down
* much and must be small itself.
xl3   latchn  latchp  nodep  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* 8 um at L 0.5, cross-coupled NMOS
xl4   latchp  latchn  noden  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.5  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* 8 um at L 0.5, cross-coupled PMOS
xl5   latchn  latchp  vdd    vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.5  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* 8 um at L 0.5, cross-coupled PMOS
xl6   latchp  latchn  vdd    vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.5  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* 1 um, precharge
xl7   latchn  clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 1 um, precharge
xl8   latchp  clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 1 um, precharge of the inner nodes against memory
xl9   nodep   clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 1 um, precharge of the inner nodes against memory
xl10  noden   clk     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* ----------------------------------------------------------------------------
* Latch buffers and SR latch
* ----------------------------------------------------------------------------
* The buffers give both latch outputs the same load whatever the SR state,
* which would otherwise skew the decision by a few millivolts.
* minimum inverter, latchn to setn
xb1   setn    latchn  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 2 um
xb2   setn    latchn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* minimum inverter, latchp to setp
xb3   setp    latchp  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 2 um
xb4   setp    latchp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* NOR pulldown, setn clears hold
xs1   hold    setn    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* NOR pulldown, feedback
xs2   hold    holdb   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 2 um, stacked NOR pullup
xs3   stack1  setn    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* 2 um, stacked NOR pullup
xs4   hold    holdb   stack1 vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* NOR pulldown, setp clears holdb
xs5   holdb   setp    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* NOR pulldown, feedback
xs6   holdb   hold    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 2 um, stacked NOR pullup
xs7   stack2  setp    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* 2 um, stacked NOR pullup
xs8   holdb   hold    stack2 vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* 1 um, cmp high when the later sample is larger
xo1   cmp     hold    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
* 2 um
xo2   cmp     hold    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw1   sample  vss  5f
cw2   ref     vss  5f
cw3   outn    vss  10f
cw4   outp    vss  10f
cw5   tail    vss  5f
cw6   latchn  vss  3f
cw7   latchp  vss  3f
cw8   nodep   vss  2f
cw9   noden   vss  2f
cw10  hold    vss  3f
cw11  holdb   vss  3f
cw12  refdet  vss  5f
.ends comparator
