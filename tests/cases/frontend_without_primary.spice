* ----------------------------------------------------------------------------
* frontend_without_primary.spice    Top level lacking the transformer line
* ----------------------------------------------------------------------------
.subckt frontend rfin txin outp outn vdd vss
xlna  l2p l2n sp sn dp dn ct vcas ib_lna vdd vss lna_core
.ends frontend
