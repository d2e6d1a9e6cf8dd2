* ----------------------------------------------------------------------------
* cap_dac.spice    Six-bit floating MIM divider with load dummies
* ----------------------------------------------------------------------------

.subckt cap_dac in top ref b0 b1 b2 b3 b4 b5 vdd vss

* ----------------------------------------------------------------------------
* Bit drivers
* ----------------------------------------------------------------------------
* Each bit is inverted twice: nb gates the ground switch of the signal unit and
* the input switch of its dummy, pb the reverse, so one of each pair always
* holds the input load.

xmbn0a    nb0    b0     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 3 um of switch gate on each output
xmbp0a    nb0    b0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn0b    pb0    nb0    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 3 um of switch gate on each output
xmbp0b    pb0    nb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn1a    nb1    b1     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 6 um of switch gate on each output
xmbp1a    nb1    b1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn1b    pb1    nb1    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 6 um of switch gate on each output
xmbp1b    pb1    nb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn2a    nb2    b2     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 12 um of switch gate on each output
xmbp2a    nb2    b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn2b    pb2    nb2    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 12 um of switch gate on each output
xmbp2b    pb2    nb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn3a    nb3    b3     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 24 um of switch gate on each output
xmbp3a    nb3    b3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn3b    pb3    nb3    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 24 um of switch gate on each output
xmbp3b    pb3    nb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

xmbn4a    nb4    b4     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 48 um of switch gate on each output
xmbp4a    nb4    b4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn4b    pb4    nb4    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 48 um of switch gate on each output
xmbp4b    pb4    nb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

xmbn5a    nb5    b5     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 96 um of switch gate on each output
xmbp5a    nb5    b5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn5b    pb5    nb5    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 96 um of switch gate on each output
xmbp5b    pb5    nb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
* Widths scale with the bit weight so every unit sees the same resistance.
* The units are kept narrow because their junctions load the RC-CR outputs
* and top. At 1.5 um a unit the whole array puts about 8 ohm in the loop, and
* 2.5 um gave less current at full scale with the same noise figure.

xmsi0     in     pb0    bot0   vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ 1 units at 1.5 um each, 500 ohm a unit at tt
xmsg0     bot0   nb0    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ matches the input switch
xmdi0     in     nb0    dum0   vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ dummy copy of the input switch
xmdg0     dum0   pb0    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5    l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ dummy copy of the ground switch

xmsi1     in     pb1    bot1   vss  sky130_fd_pr__nfet_01v8 w=3      l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 2 units at 1.5 um each, 500 ohm a unit at tt
xmsg1     bot1   nb1    vss    vss  sky130_fd_pr__nfet_01v8 w=3      l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches the input switch
xmdi1     in     nb1    dum1   vss  sky130_fd_pr__nfet_01v8 w=3      l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ dummy copy of the input switch
xmdg1     dum1   pb1    vss    vss  sky130_fd_pr__nfet_01v8 w=3      l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ dummy copy of the ground switch

xmsi2     in     pb2    bot2   vss  sky130_fd_pr__nfet_01v8 w=6      l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 4 units at 1.5 um each, 500 ohm a unit at tt
xmsg2     bot2   nb2    vss    vss  sky130_fd_pr__nfet_01v8 w=6      l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ matches the input switch
xmdi2     in     nb2    dum2   vss  sky130_fd_pr__nfet_01v8 w=6      l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ dummy copy of the input switch
xmdg2     dum2   pb2    vss    vss  sky130_fd_pr__nfet_01v8 w=6      l=0.15 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ dummy copy of the ground switch

xmsi3     in     pb3    bot3   vss  sky130_fd_pr__nfet_01v8 w=12     l=0.15 nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ 8 units at 1.5 um each, 500 ohm a unit at tt
xmsg3     bot3   nb3    vss    vss  sky130_fd_pr__nfet_01v8 w=12     l=0.15 nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ matches the input switch
xmdi3     in     nb3    dum3   vss  sky130_fd_pr__nfet_01v8 w=12     l=0.15 nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ dummy copy of the input switch
xmdg3     dum3   pb3    vss    vss  sky130_fd_pr__nfet_01v8 w=12     l=0.15 nf=2  ad=3.48   as=3.48   pd=25.16  ps=25.16  $ dummy copy of the ground switch

xmsi4     in     pb4    bot4   vss  sky130_fd_pr__nfet_01v8 w=24     l=0.15 nf=4  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ 16 units at 1.5 um each, 500 ohm a unit at tt
xmsg4     bot4   nb4    vss    vss  sky130_fd_pr__nfet_01v8 w=24     l=0.15 nf=4  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ matches the input switch
xmdi4     in     nb4    dum4   vss  sky130_fd_pr__nfet_01v8 w=24     l=0.15 nf=4  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ dummy copy of the input switch
xmdg4     dum4   pb4    vss    vss  sky130_fd_pr__nfet_01v8 w=24     l=0.15 nf=4  ad=5.22   as=5.22   pd=37.74  ps=37.74  $ dummy copy of the ground switch

xmsi5     in     pb5    bot5   vss  sky130_fd_pr__nfet_01v8 w=48     l=0.15 nf=8  ad=8.7    as=8.7    pd=62.9   ps=62.9   $ 32 units at 1.5 um each, 500 ohm a unit at tt
xmsg5     bot5   nb5    vss    vss  sky130_fd_pr__nfet_01v8 w=48     l=0.15 nf=8  ad=8.7    as=8.7    pd=62.9   ps=62.9   $ matches the input switch
xmdi5     in     nb5    dum5   vss  sky130_fd_pr__nfet_01v8 w=48     l=0.15 nf=8  ad=8.7    as=8.7    pd=62.9   ps=62.9   $ dummy copy of the input switch
xmdg5     dum5   pb5    vss    vss  sky130_fd_pr__nfet_01v8 w=48     l=0.15 nf=8  ad=8.7    as=8.7    pd=62.9   ps=62.9   $ dummy copy of the ground switch

* ----------------------------------------------------------------------------
* Signal array
* ----------------------------------------------------------------------------
* Unit 3.1 x 3.1 um, about 21 fF. Each bit is one line with m, so the copies
* of a bit share one mismatch draw. No row runs the divider under mismatch.

xcs0     top    bot0   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=1   $ bit 0, 1 units

xcs1     top    bot1   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=2   $ bit 1, 2 units

xcs2     top    bot2   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=4   $ bit 2, 4 units

xcs3     top    bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=8   $ bit 3, 8 units

xcs4     top    bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=16  $ bit 4, 16 units

xcs5     top    bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=32  $ bit 5, 32 units

* ----------------------------------------------------------------------------
* Reference array
* ----------------------------------------------------------------------------

xcr      ref    vss    sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=63  $ matches the 63 signal units

* ----------------------------------------------------------------------------
* Load dummies
* ----------------------------------------------------------------------------
* An on unit reaches vss only through top and its load, which at full scale
* carries about half of in, so a bare unit to vss would load in twice as much.
* Each dummy is therefore two plates in series, each of the area of its bit's
* units (2 fF/um^2 on the drawn side plus 0.15 um), which holds the input
* within about 0.2 pF from code 0 to 63. A dummy sits beside its own switch,
* outside the array, so no dummy wire runs beside another bit's. The bleeds
* give the middle nodes a DC path and add under 0.1 ohm in series terms.

xcd0a    dmid0 dum0   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1  $ bit 0 dummy, input side, 21 fF against 1 units of 21 fF
xcd0b    dmid0 vss    sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1  $ bit 0 dummy, stands for top's load
xrd0     dmid0 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm
xcd1a    dmid1 dum1   sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45  $ bit 1 dummy, input side, 42 fF against 2 units of 42 fF
xcd1b    dmid1 vss    sky130_fd_pr__cap_mim_m3_1 w=4.45 l=4.45  $ bit 1 dummy, stands for top's load
xrd1     dmid1 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm
xcd2a    dmid2 dum2   sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35  $ bit 2 dummy, input side, 84 fF against 4 units of 84 fF
xcd2b    dmid2 vss    sky130_fd_pr__cap_mim_m3_1 w=6.35 l=6.35  $ bit 2 dummy, stands for top's load
xrd2     dmid2 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm
xcd3a    dmid3 dum3   sky130_fd_pr__cap_mim_m3_1 w=9.04 l=9.04  $ bit 3 dummy, input side, 169 fF against 8 units of 169 fF
xcd3b    dmid3 vss    sky130_fd_pr__cap_mim_m3_1 w=9.04 l=9.04  $ bit 3 dummy, stands for top's load
xrd3     dmid3 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm
xcd4a    dmid4 dum4   sky130_fd_pr__cap_mim_m3_1 w=12.85 l=12.85  $ bit 4 dummy, input side, 338 fF against 16 units of 338 fF
xcd4b    dmid4 vss    sky130_fd_pr__cap_mim_m3_1 w=12.85 l=12.85  $ bit 4 dummy, stands for top's load
xrd4     dmid4 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm
xcd5a    dmid5 dum5   sky130_fd_pr__cap_mim_m3_1 w=18.24 l=18.24  $ bit 5 dummy, input side, 676 fF against 32 units of 676 fF
xcd5b    dmid5 vss    sky130_fd_pr__cap_mim_m3_1 w=18.24 l=18.24  $ bit 5 dummy, stands for top's load
xrd5     dmid5 vss    vss  sky130_fd_pr__res_xhigh_po w=0.35 l=9  $ bleed, about 53 kohm

.ends cap_dac
