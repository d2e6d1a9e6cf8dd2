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
* 4 um at L 1, takes the 50 uA from bias
xmb   ibias   ibias   vss  vss  sky130_fd_pr__nfet_01v8  w=4   l=1  nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
* four 4 um fingers at L 1, 200 uA preamplifier tail
xmt   tail    ibias   vss  vss  sky130_fd_pr__nfet_01v8  w=16  l=1  nf=4
+     ad=2.32   as=2.32   pd=18.32  ps=18.32
* ----------------------------------------------------------------------------
* Input followers
* ----------------------------------------------------------------------------
* The followers keep the autozero and latch kicks off det. After a 20 dB step
* az pulls the sample node back by about 0.4 V through the storage capacitor,
* and det alone would still carry millivolts of that charge at the hold.
* 40 um, 100 uA, about 1.4 mS
xfa   vdd     det     fin   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=8
+     ad=5.8    as=5.8    pd=43.16  ps=43.16
* 40 um, separate instance, matches xfa
xfr   vdd     fref    frr   vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=8
+     ad=5.8    as=5.8    pd=43.16  ps=43.16
* 8 um at L 1, twice xmb, 100 uA follower sink
xsa   fin     ibias   vss   vss  sky130_fd_pr__nfet_01v8  w=8   l=1  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* matches xsa
xsr   frr     ibias   vss   vss  sky130_fd_pr__nfet_01v8  w=8   l=1  nf=2
+     ad=1.16   as=1.16   pd=9.16   ps=9.16
* 66 kohm, reference follower gate near det's level
xrf1  vdd     fref    vss  sky130_fd_pr__res_high_po   w=0.35  l=70
* 131 kohm, lower leg
xrf2  fref    vss     vss  sky130_fd_pr__res_high_po   w=0.35  l=140
* 2 pF, holds fref quiet over a comparison
xcf   fref    vss     sky130_fd_pr__cap_mim_m3_1  w=31.6  l=31.6
* 0.5 pF, limits the follower noise bandwidth
xcfa  fin     vss     sky130_fd_pr__cap_mim_m3_1  w=15.8  l=15.8
* 0.5 pF, matches xcfa
xcfr  frr     vss     sky130_fd_pr__cap_mim_m3_1  w=15.8  l=15.8
* ----------------------------------------------------------------------------
* Input storage
* ----------------------------------------------------------------------------
* The common mode of sample and ref has no loop, since the tail is a current
* source, and relaxes through the switches into the loads. A 20 dB drop kicks
* sample alone, and what is left of that at the hold flows into the loads
* until az opens, so the capacitors and loads are kept small (about 1.3 pF
* into 3 kohm) to let it die out within the 20 ns of az.
* 1 pF, kT/C near 70 uV at 85 C
xcin  fin     sample  sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* 1 pF, matches xcin
xcr   frr     ref     sky130_fd_pr__cap_mim_m3_1  w=22.36  l=22.36
* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* det falls as the residual grows, so the sample side drives outp, which
* rises when the later sample is larger.
* 160 um, 100 uA each, gain near 3 into 3 kohm with the pair in moderate
* inversion; the stored offset reaches the next stage at unity gain
xpa   outp    sample  tail vss  sky130_fd_pr__nfet_01v8  w=160  l=0.15  nf=16
+     ad=23.2   as=23.2   pd=169.28  ps=169.28
* 160 um, separate instance, matches xpa
xpr   outn    ref     tail vss  sky130_fd_pr__nfet_01v8  w=160  l=0.15  nf=16
+     ad=23.2   as=23.2   pd=169.28  ps=169.28
* 3 kohm, outputs 0.3 V below vdd, where the PMOS autozero switch conducts
* at every corner
xrl1  vdd     outn    vss  sky130_fd_pr__res_high_po   w=1.41  l=12.6
* 3 kohm, matches xrl1
xrl2  vdd     outp    vss  sky130_fd_pr__res_high_po   w=1.41  l=12.6
* ----------------------------------------------------------------------------
* Autozero switches
* ----------------------------------------------------------------------------
* Closing both sides makes each input device a diode, so each input stores
* its own gate voltage and the preamplifier offset reaches the latch at unity
* gain.
* 6 um PMOS, the outputs sit 0.3 V below vdd
xsap  sample  azb     outp vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15
+     ad=1.74   as=1.74   pd=12.58  ps=12.58
* 6 um, matches xsap
xsrp  ref     azb     outn vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15
+     ad=1.74   as=1.74   pd=12.58  ps=12.58
* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* The latch inputs would otherwise sit 0.3 V below vdd, where the StrongARM
* showed over 10 mV of offset. This stage divides that by about 10 and sets
* the latch inputs 0.5 V below vdd; its own offset is not stored.
* A step across a reverser crossing drives det down by about 150 mV for
* about 2 ns, 8 ns before the strobe, and saturates both stages. Small gates
* on the preamplifier outputs and a low load bring them back in time after
* falls of up to 260 mV.
* 40 um at L 0.5, a quarter of the gate area that an 80 um, L 1 pair puts on
* the preamplifier outputs
xg1   ln      outp    tail2 vss  sky130_fd_pr__nfet_01v8  w=40  l=0.5  nf=4
+     ad=5.8    as=5.8    pd=42.32  ps=42.32
* 40 um at L 0.5, separate instance, matches xg1
xg2   lp      outn    tail2 vss  sky130_fd_pr__nfet_01v8  w=40  l=0.5  nf=4
+     ad=5.8    as=5.8    pd=42.32  ps=42.32
* three 4 um fingers at L 1, three copies of xmb, 150 uA tail
xmt2  tail2   ibias   vss   vss  sky130_fd_pr__nfet_01v8  w=12  l=1  nf=3
+     ad=1.74   as=1.74   pd=13.74  ps=13.74
* 6.7 kohm, 0.5 V drop at 75 uA; with three times the tail current the
* gain stays near 9 at a third of the load
xrg1  vdd     ln      vss  sky130_fd_pr__res_high_po   w=1.41  l=28
* 6.7 kohm, matches xrg1
xrg2  vdd     lp      vss  sky130_fd_pr__res_high_po   w=1.41  l=28
* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* 16 um, latch tail
xl0   latchs  clk     vss    vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=4
+     ad=2.32   as=2.32   pd=18.32  ps=18.32
* 16 um at L 0.5; its gate sets the second stage's pole
xl1   nodep   lp      latchs vss  sky130_fd_pr__nfet_01v8  w=16  l=0.5  nf=2
+     ad=2.32   as=2.32   pd=17.16  ps=17.16
* 16 um at L 0.5, separate instance, matches xl1
xl2   noden   ln      latchs vss  sky130_fd_pr__nfet_01v8  w=16  l=0.5  nf=2
+     ad=2.32   as=2.32   pd=17.16  ps=17.16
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
cw12  fin     vss  5f
cw14  lp      vss  5f
cw15  ln      vss  5f
cw16  tail2   vss  3f
cw13  frr     vss  5f
.ends comparator
