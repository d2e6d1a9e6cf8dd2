* ----------------------------------------------------------------------------
* lna_coils.spice    Degeneration and drain tank coils, lumped
* ----------------------------------------------------------------------------
* Series loss is set for Q 10 at 2.0 GHz.

.subckt lna_coils sp sn dp dn vdd vss

* ----------------------------------------------------------------------------
* Source degeneration
* ----------------------------------------------------------------------------

* 0.4 nH, real part of the input near 20 ohm a side
ls1  sp   ns1  0.4n
rs1  ns1  vss  0.503
* 0.4 nH, matches ls1
ls2  sn   ns2  0.4n
rs2  ns2  vss  0.503

* ----------------------------------------------------------------------------
* Drain tank
* ----------------------------------------------------------------------------

* 7 nH, resonates the drain, tap and detector capacitance near 2.14 GHz
* at tt, with no tuning capacitor
ld1  vdd  nd1  7n
rd1  nd1  dp   8.796
* 7 nH, matches ld1
ld2  vdd  nd2  7n
rd2  nd2  dn   8.796

.ends lna_coils
