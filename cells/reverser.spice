* ----------------------------------------------------------------------------
* reverser.spice    Divider polarity reverser, straight or crossed
* ----------------------------------------------------------------------------

.subckt reverser top ref outa outb neg vdd vss

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

xmn1  nneg  neg   vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 250 um of switch gate on each output
xmp1  nneg  neg   vdd   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ twice the NMOS for even edges
xmn2  pneg  nneg  vss   vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 250 um of switch gate on each output
xmp2  pneg  nneg  vdd   vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ twice the NMOS for even edges

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* Each switch is about 6 ohm at tt and 9 ohm at ss_hot. Wider switches lower
* the loop resistance but their junctions shunt top and ref to ground, which
* costs more divider output than the resistance saves. The width sets the
* noise figure at ff_hot against the range at ss_hot.

xmsa  top   nneg  outa  vss  sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=10 ad=21.8 as=21.8 pd=154   ps=154   $ straight, top to outa
xmsb  ref   nneg  outb  vss  sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=10 ad=21.8 as=21.8 pd=154   ps=154   $ straight, ref to outb
xmca  top   pneg  outb  vss  sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=10 ad=21.8 as=21.8 pd=154   ps=154   $ crossed, top to outb
xmcb  ref   pneg  outa  vss  sky130_fd_pr__nfet_01v8 w=125 l=0.15 nf=10 ad=21.8 as=21.8 pd=154   ps=154   $ crossed, ref to outa

* ----------------------------------------------------------------------------
* DC return
* ----------------------------------------------------------------------------
* L3, top and ref have no other DC path and would sit wherever the switch
* junctions' leakage puts them. The bleeds hold the loop at vss.

xrba  outa  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=54  $ about 55 kohm, under 0.1 ohm in series terms at 1.95 GHz
xrbb  outb  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=54  $ matches xrba

.ends reverser
