canceller sizing bench
* ----------------------------------------------------------------------------
* canceller.sp    AC sizing bench of the leakage canceller
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Ports
* ----------------------------------------------------------------------------
* txin carries the coupler sample, -3 dBm available from 50 ohm. rfin carries
* the duplexer leakage, -23 dBm available from 50 ohm.

vtx    txs    0      dc 0 ac 0.448
rtx    txs    txin   50
vrf    rfs    0      dc 0 ac 0.0447
rrf    rfs    rfin   50

vdd    vdd    0      {vdd}
iref   vdd    iref   100u

* ----------------------------------------------------------------------------
* Codes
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

* ----------------------------------------------------------------------------
* Canceller and balun
* ----------------------------------------------------------------------------

xqs    txin iq_i iq_q 0                                   quad_split
xdi    iq_i top_i ref_i mi0 mi1 mi2 mi3 mi4 mi5 vdd 0     cap_dac
xdq    iq_q top_q ref_q mq0 mq1 mq2 mq3 mq4 mq5 vdd 0     cap_dac
xri    top_i ref_i cp cn ni vdd 0                         reverser
xrq    top_q ref_q cp cn nq vdd 0                         reverser
xtr    rfin cp cn l2p l2n ct 0                            transformer

* ----------------------------------------------------------------------------
* Receive path load
* ----------------------------------------------------------------------------

xlna   l2p l2n sp sn dp dn ct vcas ib_lna vdd 0           lna_core
xcoil  sp sn dp dn vdd 0                                  lna_coils
xload  dp dn outp outn vdd 0                              lna_load
xbias  iref ib_lna ib_det ib_cmp vcas vdd 0               bias
rmix   outp   outn   100
rdet   ib_det vdd    1k
rcmp   ib_cmp vdd    1k

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Each probe is a 1 V source behind 10 kohm, so it acts as a 100 uA current
* source and loads its node with no more than 10 kohm. They stay at zero except
* in their own runs. The second balun has its primary open, for the reference
* impedance of the L2 port.

vpl    pl     cn     dc 0 ac 0
rpl    pl     cp     10k
vpz    pz     l2n    dc 0 ac 0
rpz    pz     l2p    10k

xtz    rfz cz 0 l2pz l2nz ctz 0                           transformer
rrz    rfz    0      50
rctz   ctz    0      10k
vpo    po     l2nz   dc 0 ac 0
rpo    po     l2pz   10k

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------

op
set opplot = $curplot
let supply = v(vdd)
setplot new
set store = $curplot
let vhigh = {$opplot}.supply
destroy $opplot
let r3 = @r.xtr.r3[resistance]
let r2 = @r.xtr.r2a[resistance]
let pi = 3.141592653589793

* tx-only and leak-only L2 voltages and tx-only L3 current, per sign state,
* axis and code
let txre = vector(512)
let tximg = vector(512)
let lkre = vector(512)
let lkimg = vector(512)
let i3re = vector(512)
let i3img = vector(512)

* ----------------------------------------------------------------------------
* Axis sweeps
* ----------------------------------------------------------------------------
* Index = 128 * sign state + 64 * axis + code. Sign state = 2 * neg_q + neg_i.

let state = 0
while state < 4
  let negi = state % 2
  let negq = floor(state / 2)
  let vneg = negi * vhigh
  alter vni dc = $&vneg
  let vneg = negq * vhigh
  alter vnq dc = $&vneg
  let axis = 0
  while axis < 2
    let code = 0
    while code < 64
      let rest = code
      let bit = 0
      while bit < 6
        let level = (rest % 2) * vhigh
        let rest = floor(rest / 2)
        if axis = 0
          alter vmi$&bit dc = $&level
          alter vmq$&bit dc = 0
        else
          alter vmq$&bit dc = $&level
          alter vmi$&bit dc = 0
        end
        let bit = bit + 1
      end
      let index = 128 * state + 64 * axis + code

      alter vtx acmag = 0.448
      alter vrf acmag = 0
      ac lin 1 1.95e9 1.95e9
      set acplot = $curplot
      let vl2 = v(l2p) - v(l2n)
      let vr3 = v(xtr.n3) - v(cn)
      setplot $store
      let txre[index] = real({$acplot}.vl2)
      let tximg[index] = imag({$acplot}.vl2)
      let i3re[index] = real({$acplot}.vr3) / r3
      let i3img[index] = imag({$acplot}.vr3) / r3
      destroy $acplot

      alter vtx acmag = 0
      alter vrf acmag = 0.0447
      ac lin 1 1.95e9 1.95e9
      set acplot = $curplot
      let vl2 = v(l2p) - v(l2n)
      setplot $store
      let lkre[index] = real({$acplot}.vl2)
      let lkimg[index] = imag({$acplot}.vl2)
      destroy $acplot

      let code = code + 1
    end
    let axis = axis + 1
  end
  let state = state + 1
end

* ----------------------------------------------------------------------------
* Nominal codes and current ratio
* ----------------------------------------------------------------------------
* The leakage phase is put on the axis of the divider's vector at code 63, and
* the residual at each code follows from the two runs by superposition.

let nominal = vector(8)
let ratio = vector(8)
let range = vector(8)
let worst_ratio = 1e9
let k = 0
while k < 8
  let base = 64 * k
  let ax = txre[base + 63] + j(1) * tximg[base + 63]
  let lk = lkre[base + 63] + j(1) * lkimg[base + 63]
  let turn = -(ax / abs(ax)) / (lk / abs(lk))
  let best = 1e9
  let bestcode = 0
  let code = 1
  while code < 64
    let vt = txre[base + code] + j(1) * tximg[base + code]
    let vl = lkre[base + code] + j(1) * lkimg[base + code]
    let residual = abs(vt + vl * turn)
    if residual < best
      let best = residual
      let bestcode = code
    end
    let code = code + 1
  end
  let nominal[k] = bestcode
  let i63 = abs(i3re[base + 63] + j(1) * i3img[base + 63])
  let inom = abs(i3re[base + bestcode] + j(1) * i3img[base + bestcode])
  let ratio[k] = i63 / inom
  let vt = abs(txre[base + 63] + j(1) * tximg[base + 63])
  let vl = abs(lkre[base + 63] + j(1) * lkimg[base + 63])
  let range[k] = 20 * log10(vt / vl)
  if ratio[k] < worst_ratio
    let worst_ratio = ratio[k]
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Axis angle
* ----------------------------------------------------------------------------

let worst_angle = 0
let state = 0
while state < 4
  let code = 1
  while code < 64
    let ii = 128 * state + code
    let iq = 128 * state + 64 + code
    let vi = txre[ii] + j(1) * tximg[ii]
    let vq = txre[iq] + j(1) * tximg[iq]
    let angle = abs(abs(ph(vq / vi)) * 180 / pi - 90)
    if angle > worst_angle
      let worst_angle = angle
    end
    let code = code + 1
  end
  let state = state + 1
end

* ----------------------------------------------------------------------------
* Code grid
* ----------------------------------------------------------------------------
* Off the axes each divider's vector is taken as the step from the point
* where its own code is zero, so the angle includes the loading of one axis
* by the other.

let grid = vector(4)
let grid[0] = 16
let grid[1] = 32
let grid[2] = 48
let grid[3] = 63
let state = 0
while state < 4
  let negi = state % 2
  let negq = floor(state / 2)
  let vneg = negi * vhigh
  alter vni dc = $&vneg
  let vneg = negq * vhigh
  alter vnq dc = $&vneg
  alter vtx acmag = 0.448
  alter vrf acmag = 0
  let gi = 0
  while gi < 4
    let gq = 0
    while gq < 4
      let codei = grid[gi]
      let codeq = grid[gq]
      let bit = 0
      while bit < 6
        let level = (codei % 2) * vhigh
        let codei = floor(codei / 2)
        alter vmi$&bit dc = $&level
        let level = (codeq % 2) * vhigh
        let codeq = floor(codeq / 2)
        alter vmq$&bit dc = $&level
        let bit = bit + 1
      end
      ac lin 1 1.95e9 1.95e9
      set acplot = $curplot
      let vl2 = v(l2p) - v(l2n)
      setplot $store
      let vboth = {$acplot}.vl2
      destroy $acplot
      let zi = 128 * state + 64 + grid[gq]
      let zq = 128 * state + grid[gi]
      let vi = vboth - (txre[zi] + j(1) * tximg[zi])
      let vq = vboth - (txre[zq] + j(1) * tximg[zq])
      let angle = abs(abs(ph(vq / vi)) * 180 / pi - 90)
      if angle > worst_angle
        let worst_angle = angle
      end
      let gq = gq + 1
    end
    let gi = gi + 1
  end
  let state = state + 1
end

* ----------------------------------------------------------------------------
* Calibrated code pairs
* ----------------------------------------------------------------------------
* In each sign state the nominal leakage is turned so that the vector that
* cancels it lies on the bisector of the two full-scale vectors. The pair
* that cancels it is searched over the whole code plane, with the two axis
* sweeps added by superposition.

let cal_i = vector(4)
let cal_q = vector(4)
let state = 0
while state < 4
  let base = 128 * state
  let vi = txre[base, base + 63] + j(1) * tximg[base, base + 63]
  let vq = txre[base + 64, base + 127] + j(1) * tximg[base + 64, base + 127]
  let li = lkre[base, base + 63] + j(1) * lkimg[base, base + 63]
  let lq = lkre[base + 64, base + 127] + j(1) * lkimg[base + 64, base + 127]
  let v0 = vi[0]
  let l0 = li[0]
  let bisector = vi[63] + vq[63] - 2 * v0
  let turn = -(bisector / abs(bisector)) / (l0 / abs(l0))
  let best = 1e9
  let code = 0
  while code < 64
    let residual = abs(vi[code] + vq - v0 + (li[code] + lq - l0) * turn)
    let least = vecmin(residual)
    if least < best
      let best = least
      let cal_i[state] = code
      let other = 0
      while other < 64
        if residual[other] = least
          let cal_q[state] = other
        end
        let other = other + 1
      end
    end
    let code = code + 1
  end
  let state = state + 1
end

* ----------------------------------------------------------------------------
* Reflected resistance
* ----------------------------------------------------------------------------
* The L2 port impedance is taken from the L2 current itself, so the receive
* load across the port does not enter. The open balun gives the reference.

alter vtx acmag = 0
alter vrf acmag = 0
alter vpz acmag = 1
alter vpo acmag = 1
let worst_rr = 0
let r_state = vector(4)
let state = 0
while state < 4
  let negi = state % 2
  let negq = floor(state / 2)
  let vneg = negi * vhigh
  alter vni dc = $&vneg
  let vneg = negq * vhigh
  alter vnq dc = $&vneg
  let codei = cal_i[state]
  let codeq = cal_q[state]
  let bit = 0
  while bit < 6
    let level = (codei % 2) * vhigh
    let codei = floor(codei / 2)
    alter vmi$&bit dc = $&level
    let level = (codeq % 2) * vhigh
    let codeq = floor(codeq / 2)
    alter vmq$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 2.14e9 2.14e9
  set acplot = $curplot
  let zc = (v(l2p) - v(l2n)) / (v(xtr.n2a) - v(ct))
  let zo = (v(l2pz) - v(l2nz)) / (v(xtz.n2a) - v(ctz))
  setplot $store
  let rrnow = (real({$acplot}.zc) - real({$acplot}.zo)) * r2
  destroy $acplot
  let r_state[state] = rrnow
  if rrnow > worst_rr
    let worst_rr = rrnow
  end
  let state = state + 1
end
alter vpz acmag = 0
alter vpo acmag = 0
alter vni dc = 0
alter vnq dc = 0

* ----------------------------------------------------------------------------
* Figure of merit
* ----------------------------------------------------------------------------
* Square of the weakest code-63 L3 current, in mA, over the worst reflected
* resistance.

let i3_weak = 1e9
let k = 0
while k < 8
  let i63 = abs(i3re[64 * k + 63] + j(1) * i3img[64 * k + 63])
  if i63 < i3_weak
    let i3_weak = i63
  end
  let k = k + 1
end
let fom = (1e3 * i3_weak) ^ 2 / worst_rr

* ----------------------------------------------------------------------------
* Loop resonance
* ----------------------------------------------------------------------------
* The impedance across L3 peaks at the loop resonance. Codes 0 and 63 on each
* axis bound the divider impedance.

alter vpl acmag = 1
let lowest_band = 0
let resonance = vector(4)
let pair = 0
while pair < 4
  let codei = 63 * (pair % 2)
  let codeq = 63 * floor(pair / 2)
  let bit = 0
  while bit < 6
    let level = (codei % 2) * vhigh
    let codei = floor(codei / 2)
    alter vmi$&bit dc = $&level
    let level = (codeq % 2) * vhigh
    let codeq = floor(codeq / 2)
    alter vmq$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 126 1.0e9 3.5e9
  set acplot = $curplot
  let zl = abs(v(cp) - v(cn))
  let zmax = 0
  let fpeak = 0
  let point = 0
  while point < length(zl)
    if zl[point] > zmax
      let zmax = zl[point]
      let fpeak = real(frequency[point])
    end
    let point = point + 1
  end
  setplot $store
  let resonance[pair] = {$acplot}.fpeak
  destroy $acplot
  let pair = pair + 1
end
alter vpl acmag = 0

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

echo "sign states 0..3 (neg_q neg_i: 00 01 10 11), I then Q"
print nominal ratio range
print cal_i cal_q r_state
print resonance
let nominal_i = nominal[0]
let nominal_q = nominal[1]
let k = 0
while k < 4
  if nominal[2 * k] > nominal_i
    let nominal_i = nominal[2 * k]
  end
  if nominal[2 * k + 1] > nominal_q
    let nominal_q = nominal[2 * k + 1]
  end
  let k = k + 1
end
echo "i3_ratio = $&worst_ratio"
echo "angle_deg = $&worst_angle"
echo "r_reflected_ohm = $&worst_rr"
echo "fom = $&fom"
echo "nominal_code_i = $&nominal_i"
echo "nominal_code_q = $&nominal_q"
.endc

.end
