lna gain bench around the drawn core
* ----------------------------------------------------------------------------
* lna.sp    Receive gain at 2.14 GHz, canceller idle at code 0
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Cells around the core
* ----------------------------------------------------------------------------
* Only lna_core is listed in this configuration; the other blocks are read
* from their schematics so that the core sees its real balun, coils, load,
* bias and canceller.

.include $ROOT/cells/transformer.spice
.include $ROOT/cells/lna_coils.spice
.include $ROOT/cells/lna_load.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/quad_split.spice
.include $ROOT/cells/cap_dac.spice
.include $ROOT/cells/reverser.spice
.include $ROOT/cells/detector.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/frontend.spice

* ----------------------------------------------------------------------------
* Supplies and ports
* ----------------------------------------------------------------------------
* The antenna source has unit EMF, so the available power is 1/(8 * 50) W
* and the power gain into 100 ohm is twice the squared load voltage.

vdd    vdd    0      {vdd}
iref   vdd    iref   100u
rref   vdd    iref   1meg

vant   ant    0      dc 0 ac 1
rant   ant    rfin   50
rtx    txin   0      50
rload  outp   outn   100

* ----------------------------------------------------------------------------
* Controls: code 0 on both axes, detector on, comparator in autozero
* ----------------------------------------------------------------------------

vmi0   mi0    0      0
vmi1   mi1    0      0
vmi2   mi2    0      0
vmi3   mi3    0      0
vmi4   mi4    0      0
vmi5   mi5    0      0
vni    ni     0      0
vmq0   mq0    0      0
vmq1   mq1    0      0
vmq2   mq2    0      0
vmq3   mq3    0      0
vmq4   mq4    0      0
vmq5   mq5    0      0
vnq    nq     0      0
vaz    az     0      {vdd}
vstb   strobe 0      0
vrng   rng    0      0
vden   den    0      {vdd}

xfe rfin txin outp outn iref mi0 mi1 mi2 mi3 mi4 mi5 ni mq0 mq1 mq2 mq3 mq4 mq5 nq
+ az strobe rng den cmp vdd 0 frontend

* ----------------------------------------------------------------------------
* Gain
* ----------------------------------------------------------------------------

.control
ac lin 3 2.13e9 2.15e9
let vout_db = db(v(outp) - v(outn))
meas ac vout_at find vout_db at=2.14e9
let gain_db = vout_at + 10 * log10(2)
echo gain_db = $&gain_db
.endc

.end
