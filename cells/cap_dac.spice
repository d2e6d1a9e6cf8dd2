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

xmbn0a    nb0    b0     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 5 um of switch gate on each output
xmbp0a    nb0    b0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn0b    pb0    nb0    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 5 um of switch gate on each output
xmbp0b    pb0    nb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn1a    nb1    b1     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 10 um of switch gate on each output
xmbp1a    nb1    b1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn1b    pb1    nb1    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 10 um of switch gate on each output
xmbp1b    pb1    nb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn2a    nb2    b2     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 20 um of switch gate on each output
xmbp2a    nb2    b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges
xmbn2b    pb2    nb2    vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 20 um of switch gate on each output
xmbp2b    pb2    nb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice the NMOS for even edges

xmbn3a    nb3    b3     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 40 um of switch gate on each output
xmbp3a    nb3    b3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn3b    pb3    nb3    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 40 um of switch gate on each output
xmbp3b    pb3    nb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

xmbn4a    nb4    b4     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 80 um of switch gate on each output
xmbp4a    nb4    b4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn4b    pb4    nb4    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 80 um of switch gate on each output
xmbp4b    pb4    nb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

xmbn5a    nb5    b5     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 160 um of switch gate on each output
xmbp5a    nb5    b5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges
xmbn5b    pb5    nb5    vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 160 um of switch gate on each output
xmbp5b    pb5    nb5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=8      l=0.15 nf=1  ad=2.32   as=2.32   pd=16.6   ps=16.6   $ twice the NMOS for even edges

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
* Widths scale with the bit weight so every unit sees the same resistance.
* The units are kept narrow because their junctions load the RC-CR outputs,
* which costs more drive than the 4.8 ohm of the whole array in the loop.

xmsi0     in     pb0    bot0   vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ 1 units at 2.5 um each, 300 ohm a unit at tt
xmsg0     bot0   nb0    vss    vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ matches the input switch
xmdi0     in     nb0    dum0   vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ dummy copy of the input switch
xmdg0     dum0   pb0    vss    vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ dummy copy of the ground switch

xmsi1     in     pb1    bot1   vss  sky130_fd_pr__nfet_01v8 w=5      l=0.15 nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6   $ 2 units at 2.5 um each, 300 ohm a unit at tt
xmsg1     bot1   nb1    vss    vss  sky130_fd_pr__nfet_01v8 w=5      l=0.15 nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6   $ matches the input switch
xmdi1     in     nb1    dum1   vss  sky130_fd_pr__nfet_01v8 w=5      l=0.15 nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6   $ dummy copy of the input switch
xmdg1     dum1   pb1    vss    vss  sky130_fd_pr__nfet_01v8 w=5      l=0.15 nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6   $ dummy copy of the ground switch

xmsi2     in     pb2    bot2   vss  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=1  ad=2.9    as=2.9    pd=20.6   ps=20.6   $ 4 units at 2.5 um each, 300 ohm a unit at tt
xmsg2     bot2   nb2    vss    vss  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=1  ad=2.9    as=2.9    pd=20.6   ps=20.6   $ matches the input switch
xmdi2     in     nb2    dum2   vss  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=1  ad=2.9    as=2.9    pd=20.6   ps=20.6   $ dummy copy of the input switch
xmdg2     dum2   pb2    vss    vss  sky130_fd_pr__nfet_01v8 w=10     l=0.15 nf=1  ad=2.9    as=2.9    pd=20.6   ps=20.6   $ dummy copy of the ground switch

xmsi3     in     pb3    bot3   vss  sky130_fd_pr__nfet_01v8 w=20     l=0.15 nf=2  ad=5.8    as=5.8    pd=41.2   ps=41.2   $ 8 units at 2.5 um each, 300 ohm a unit at tt
xmsg3     bot3   nb3    vss    vss  sky130_fd_pr__nfet_01v8 w=20     l=0.15 nf=2  ad=5.8    as=5.8    pd=41.2   ps=41.2   $ matches the input switch
xmdi3     in     nb3    dum3   vss  sky130_fd_pr__nfet_01v8 w=20     l=0.15 nf=2  ad=5.8    as=5.8    pd=41.2   ps=41.2   $ dummy copy of the input switch
xmdg3     dum3   pb3    vss    vss  sky130_fd_pr__nfet_01v8 w=20     l=0.15 nf=2  ad=5.8    as=5.8    pd=41.2   ps=41.2   $ dummy copy of the ground switch

xmsi4     in     pb4    bot4   vss  sky130_fd_pr__nfet_01v8 w=40     l=0.15 nf=4  ad=8.7    as=8.7    pd=61.7   ps=61.7   $ 16 units at 2.5 um each, 300 ohm a unit at tt
xmsg4     bot4   nb4    vss    vss  sky130_fd_pr__nfet_01v8 w=40     l=0.15 nf=4  ad=8.7    as=8.7    pd=61.7   ps=61.7   $ matches the input switch
xmdi4     in     nb4    dum4   vss  sky130_fd_pr__nfet_01v8 w=40     l=0.15 nf=4  ad=8.7    as=8.7    pd=61.7   ps=61.7   $ dummy copy of the input switch
xmdg4     dum4   pb4    vss    vss  sky130_fd_pr__nfet_01v8 w=40     l=0.15 nf=4  ad=8.7    as=8.7    pd=61.7   ps=61.7   $ dummy copy of the ground switch

xmsi5     in     pb5    bot5   vss  sky130_fd_pr__nfet_01v8 w=80     l=0.15 nf=8  ad=14.5   as=14.5   pd=103    ps=103    $ 32 units at 2.5 um each, 300 ohm a unit at tt
xmsg5     bot5   nb5    vss    vss  sky130_fd_pr__nfet_01v8 w=80     l=0.15 nf=8  ad=14.5   as=14.5   pd=103    ps=103    $ matches the input switch
xmdi5     in     nb5    dum5   vss  sky130_fd_pr__nfet_01v8 w=80     l=0.15 nf=8  ad=14.5   as=14.5   pd=103    ps=103    $ dummy copy of the input switch
xmdg5     dum5   pb5    vss    vss  sky130_fd_pr__nfet_01v8 w=80     l=0.15 nf=8  ad=14.5   as=14.5   pd=103    ps=103    $ dummy copy of the ground switch

* ----------------------------------------------------------------------------
* Signal array
* ----------------------------------------------------------------------------
* Unit 3.1 x 3.1 um, about 21 fF. One instance a unit so that each
* carries its own mismatch draw.

xcs0_0   top bot0   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xcs1_0   top bot1   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs1_1   top bot1   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xcs2_0   top bot2   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs2_1   top bot2   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs2_2   top bot2   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs2_3   top bot2   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xcs3_0   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_1   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_2   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_3   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_4   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_5   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_6   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs3_7   top bot3   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xcs4_0   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_1   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_2   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_3   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_4   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_5   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_6   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_7   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_8   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_9   top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_10  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_11  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_12  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_13  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_14  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs4_15  top bot4   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

xcs5_0   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_1   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_2   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_3   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_4   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_5   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_6   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_7   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_8   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_9   top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_10  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_11  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_12  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_13  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_14  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_15  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_16  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_17  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_18  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_19  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_20  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_21  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_22  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_23  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_24  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_25  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_26  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_27  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_28  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_29  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_30  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcs5_31  top bot5   sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* ----------------------------------------------------------------------------
* Reference array
* ----------------------------------------------------------------------------

xcr0   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr1   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr2   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr3   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr4   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr5   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr6   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr7   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr8   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr9   ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr10  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr11  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr12  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr13  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr14  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr15  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr16  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr17  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr18  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr19  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr20  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr21  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr22  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr23  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr24  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr25  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr26  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr27  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr28  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr29  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr30  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr31  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr32  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr33  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr34  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr35  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr36  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr37  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr38  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr39  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr40  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr41  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr42  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr43  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr44  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr45  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr46  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr47  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr48  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr49  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr50  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr51  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr52  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr53  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr54  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr55  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr56  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr57  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr58  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr59  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr60  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr61  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xcr62  ref vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* ----------------------------------------------------------------------------
* Load dummies
* ----------------------------------------------------------------------------
* Matching does not matter here, so each bit weight is one instance with m.

xcd0     vss  dum0  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=1
xcd1     vss  dum1  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=2
xcd2     vss  dum2  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=4
xcd3     vss  dum3  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=8
xcd4     vss  dum4  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=16
xcd5     vss  dum5  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=32

* ----------------------------------------------------------------------------
* Wiring estimates
* ----------------------------------------------------------------------------

cwtop   top   vss  20f
cwref   ref   vss  20f
cwin    in    vss  15f
cwbot0  bot0  vss  2f
cwdum0  dum0  vss  2f
cwnb0   nb0   vss  2f
cwpb0   pb0   vss  2f
cwbot1  bot1  vss  4f
cwdum1  dum1  vss  4f
cwnb1   nb1   vss  4f
cwpb1   pb1   vss  4f
cwbot2  bot2  vss  6f
cwdum2  dum2  vss  6f
cwnb2   nb2   vss  6f
cwpb2   pb2   vss  6f
cwbot3  bot3  vss  8f
cwdum3  dum3  vss  8f
cwnb3   nb3   vss  8f
cwpb3   pb3   vss  8f
cwbot4  bot4  vss  10f
cwdum4  dum4  vss  10f
cwnb4   nb4   vss  10f
cwpb4   pb4   vss  10f
cwbot5  bot5  vss  12f
cwdum5  dum5  vss  12f
cwnb5   nb5   vss  12f
cwpb5   pb5   vss  12f

.ends cap_dac
