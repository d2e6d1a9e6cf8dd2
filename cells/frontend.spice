* ----------------------------------------------------------------------------
* frontend.spice    Becanto receive front end, top level
* ----------------------------------------------------------------------------
* Controls (mi*, ni, mq*, nq, az, strobe, rng, den) and cmp are full-swing
* logic levels. Every one of them is buffered inside the cell it enters.

.subckt frontend rfin txin outp outn iref
+ mi0 mi1 mi2 mi3 mi4 mi5 ni mq0 mq1 mq2 mq3 mq4 mq5 nq
+ az strobe rng den cmp vdd vss

* receive path
xtr   rfin cp cn l2p l2n ct vss                  transformer
xlna  l2p l2n sp sn dp dn ct vcas ib_lna vdd vss lna_core
xcoil sp sn dp dn vdd vss                        lna_coils
xload dp dn outp outn vdd vss                    lna_load
xbias iref ib_lna ib_det ib_cmp vcas vdd vss     bias

* canceller
xqs   txin iq_i iq_q vss                         quad_split
xdi   iq_i top_i ref_i mi0 mi1 mi2 mi3 mi4 mi5 vdd vss cap_dac
xdq   iq_q top_q ref_q mq0 mq1 mq2 mq3 mq4 mq5 vdd vss cap_dac
xri   top_i ref_i cp cn ni vdd vss               reverser
xrq   top_q ref_q cp cn nq vdd vss               reverser

* leakage sensing
xdet  dp dn det ib_det rng den vdd vss           detector
xcmp  det az strobe cmp ib_cmp vdd vss           comparator

.ends frontend
