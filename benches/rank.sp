rank.sp    Detector and comparator ranking of residual steps
* ----------------------------------------------------------------------------
* rank.sp    Detector and comparator ranking of residual steps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Levels and timing
* ----------------------------------------------------------------------------
* Source EMF peaks for -45, -44, -17 and -17.15 dBm available from 50 ohm.
.param emf_low    = 3.557m
.param emf_up     = 3.991m
.param emf_high   = 89.31m
.param emf_dip    = 87.79m
.param noise_rms  = 0
.param step       = 40n
.param edge       = 100p

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
iref  vdd   iref  100u

* ----------------------------------------------------------------------------
* Antenna port
* ----------------------------------------------------------------------------
* Levels change at t = 20 ns + k * step, which is a zero crossing of the
* tone (39 periods in 20 ns). The low range gets five steps to settle, the
* high range thirteen, because the detector gates move with the tone and
* recover through 0.93 Mohm.
vlevel level 0 pwl(
+ 0       {emf_low}
+ 220n    {emf_low}   220.1n  {emf_up}
+ 260n    {emf_up}    260.1n  {emf_low}
+ 300n    {emf_low}   300.1n  {emf_up}
+ 340n    {emf_up}    340.1n  {emf_low}
+ 380n    {emf_low}   380.1n  {emf_up}
+ 420n    {emf_up}    420.1n  {emf_low}
+ 460n    {emf_low}   460.1n  {emf_up}
+ 500n    {emf_up}    500.1n  {emf_low}
+ 540n    {emf_low}   540.1n  {emf_high}
+ 1060n   {emf_high}  1060.1n {emf_dip}
+ 1100n   {emf_dip}   1100.1n {emf_high}
+ 1140n   {emf_high}  1140.1n {emf_dip}
+ 1180n   {emf_dip}   1180.1n {emf_high}
+ 1220n   {emf_high}  1220.1n {emf_dip}
+ 1260n   {emf_dip}   1260.1n {emf_high}
+ 1300n   {emf_high}  1300.1n {emf_dip}
+ 1340n   {emf_dip}   1340.1n {emf_high} )
rlevel level 0 1meg
btone tone  0     v = v(level) * sin(2 * pi * 1.95g * time)
rsrc  tone  rfin  50

* ----------------------------------------------------------------------------
* Receive path
* ----------------------------------------------------------------------------
* The cancellation primary stays open.
xtr   rfin  cp    cn    l2p   l2n   ct    0     transformer
rcp   cp    0     1meg
rcn   cn    0     1meg
xlna  l2p   l2n   sp    sn    dp    dn    ct    vcas  ib_lna  vdd  0  lna_core
xcoil sp    sn    dp    dn    vdd   0     lna_coils
xload dp    dn    outp  outn  vdd   0     lna_load
rmix  outp  outn  100
xbias iref  ib_lna ib_det ib_cmp vcas vdd 0 bias

* ----------------------------------------------------------------------------
* Detector, decision noise and comparator
* ----------------------------------------------------------------------------
* ngspice devices are silent in transient. vnoise adds the decision noise
* that the control section sizes from .noise: its value changes with each
* level step (1 ns later, away from the level breakpoints), so every
* comparison sees the difference of two draws.
xdet  dp    dn    det   ib_det  range  en  vdd  0  detector
vnoise det  noisy  dc 0 ac 1 trrandom(2 {step} 21n {noise_rms} 0)
* 100 ohm, softens the source's steps, which ngspice cannot take into a capacitor
rnoise noisy detcmp 100 noisy=0
xcmp  detcmp az   strobe cmp  ib_cmp  vdd  0  comparator
ccmp  cmp   0     5f

* ----------------------------------------------------------------------------
* Control phases as the search logic drives them
* ----------------------------------------------------------------------------
* az is high at the start so that the operating point holds the autozero
* loop closed, as .noise needs.
ven    en     0  {vdd}
vaz    az     0  pulse({vdd} 0 10n {edge} {edge} 29.9n {step})
vstb   strobe 0  pulse(0 {vdd} 30n {edge} {edge} 9.9n {step})
vrange range  0  pwl(0 0 540n 0 540.1n {vdd})

.options sparse

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Decision noise from .noise
* ----------------------------------------------------------------------------
* The detector's output noise is weighted by 4 sin^2(pi f 20 ns), the
* difference between the held and the strobed sample. The autozero noise is
* what the closed loop leaves across the two storage capacitors, counted twice
* because the open preamplifier adds about as much at the strobe. The source
* then carries the total divided by sqrt 2, since each comparison sees two
* independent draws.
noise v(det) vnoise dec 40 100k 20g
let spectrum = noise1.onoise_spectrum
let hertz = noise1.frequency
let weighted = spectrum * spectrum * 4 * sin(pi * hertz * 20n) * sin(pi * hertz * 20n)
let power_det = 0
let i = 1
while i lt length(hertz)
  let power_det = power_det + 0.5 * (weighted[i] + weighted[i - 1]) * (hertz[i] - hertz[i - 1])
  let i = i + 1
end
set detector_power = $&power_det
noise v(xcmp.sample, xcmp.ref) vnoise dec 40 100k 20g
let power_az = noise4.onoise_total * noise4.onoise_total
let sigma = sqrt($detector_power + 2 * power_az)
let source_rms = sigma / sqrt(2)
let detector_uv = sqrt($detector_power) * 1e6
let autozero_uv = sqrt(power_az) * 1e6
let total_uv = sigma * 1e6
echo "decision noise in uV rms: detector $&detector_uv, autozero $&autozero_uv, total $&total_uv"
alterparam noise_rms = $&source_rms
reset

* ----------------------------------------------------------------------------
* Ranking run
* ----------------------------------------------------------------------------
tran 10p 1400n 0 15p
linearize v(cmp) v(xcmp.outp) v(xcmp.outn) v(vdd)

* Decisions at 30 ns + k * 40 ns judge the level step made 10 ns before.
* Low-range decisions are k = 5 to 12, high-range k = 26 to 33, and odd k
* raise the level.
let threshold = 0.5 * v(vdd)[0]
let errors = 0
let errors_high = 0
let margin = 1
let k = 5
while k lt 34
  if k lt 13 | k gt 25
    let direction = 2 * (k - 2 * floor(k / 2)) - 1
    let strobe_index = floor((30n + k * 40n) / 10p) - 2
    let decide_index = floor((38n + k * 40n) / 10p)
    let spread = (v(xcmp.outp)[strobe_index] - v(xcmp.outn)[strobe_index]) * direction
    let wrong = (v(cmp)[decide_index] gt threshold) ne (direction gt 0)
    if k lt 13
      let errors = errors + wrong
    else
      let errors_high = errors_high + wrong
    end
    if spread lt margin
      let margin = spread
    end
  end
  let k = k + 1
end
let margin_mv = margin * 1000
echo "errors = $&errors"
echo "errors_high = $&errors_high"
echo "margin_mv = $&margin_mv"
.endc
.end
