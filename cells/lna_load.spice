* ----------------------------------------------------------------------------
* lna_load.spice    Capacitive tap to the mixer load
* ----------------------------------------------------------------------------

.subckt lna_load dp dn outp outn vdd vss

* ----------------------------------------------------------------------------
* Tap
* ----------------------------------------------------------------------------

* 0.48 pF, series leg of the L match, 50 ohm a side seen as about 530 ohm
xc1  dp   outp  sky130_fd_pr__cap_mim_m3_1  w=15.1  l=15.1
* 0.48 pF, matches xc1
xc2  dn   outn  sky130_fd_pr__cap_mim_m3_1  w=15.1  l=15.1

* ----------------------------------------------------------------------------
* Output return
* ----------------------------------------------------------------------------
* The outputs would float at DC behind the tap. These resistors return them
* to vss and also load the port where the tank is reactive, which keeps mu
* above 1 below the band.

* 1.8 kohm, 0.2 dB of the in-band power
xr1  outp vss   vss  sky130_fd_pr__res_high_po  w=1  l=4.4
* 1.8 kohm, matches xr1
xr2  outn vss   vss  sky130_fd_pr__res_high_po  w=1  l=4.4

.ends lna_load
