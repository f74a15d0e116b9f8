outpath: duty corrector, clock gate, detector and comparator at 5 GHz

* the deck starts from zero with uic on a supply ramp, because at ss_cold its operating point failed in the
* varactor banks and in the bench's own drivers. Every measured window opens at 0.2 ns or later.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vss vss 0 0

* 5 GHz sources, 50 % then 60 % then 40 %, switched while all three are low
V50 s50 0 pulse(0 {vdd} 0 12p 12p 88p 200p)
V60 s60 0 pulse(0 {vdd} 0 12p 12p 108p 200p)
V40 s40 0 pulse(0 {vdd} 0 12p 12p 68p 200p)
Vsel sel 0 pwl(0 0 7.150n 0 7.155n 1 15.950n 1 15.955n 2)
S50 s50 src sel 0 swbelow1
S60a s60 m60 sel 0 swabove1
S60b m60 src sel 0 swbelow2
S40 s40 src sel 0 swabove2
.model swabove1 sw vt=0.5 ron=1 roff=1e9
.model swbelow1 sw vt=0.5 ron=1e9 roff=1
.model swabove2 sw vt=1.5 ron=1 roff=1e9
.model swbelow2 sw vt=1.5 ron=1e9 roff=1

* ring buffer stand-in
Np_a1 ck1 src vdd vdd pmos_lvt nfin=2
Nn_a1 ck1 src vss vss nmos_lvt nfin=2
Np_a2 ck2 ck1 vdd vdd pmos_lvt nfin=3
Nn_a2 ck2 ck1 vss vss nmos_lvt nfin=3

* duty code and half step, read 0.4 ns into each 0.8 ns hold, with 0.4 ns holds that only move the
* code for the settle check (63 to 64, 31 to 32, 0 to 127 and back)
Vc6 code6 0 pwl(0 {1*vdd} 7.950n {1*vdd} 7.960n {0*vdd} 8.750n {0*vdd} 8.760n {1*vdd} 9.150n {1*vdd} 9.160n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 15.950n {0*vdd} 15.960n {1*vdd})
Vc5 code5 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.150n {0*vdd} 9.160n {1*vdd} 9.950n {1*vdd} 9.960n {0*vdd} 10.750n {0*vdd} 10.760n {1*vdd} 13.550n {1*vdd} 13.560n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 21.550n {0*vdd} 21.560n {1*vdd})
Vc4 code4 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.950n {0*vdd} 9.960n {1*vdd} 10.750n {1*vdd} 10.760n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 18.350n {0*vdd} 18.360n {1*vdd} 21.550n {1*vdd} 21.560n {0*vdd} 22.350n {0*vdd} 22.360n {1*vdd})
Vc3 code3 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.950n {0*vdd} 9.960n {1*vdd} 10.750n {1*vdd} 10.760n {0*vdd} 11.150n {0*vdd} 11.160n {1*vdd} 13.550n {1*vdd} 13.560n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 18.350n {0*vdd} 18.360n {1*vdd} 21.550n {1*vdd} 21.560n {0*vdd} 22.350n {0*vdd} 22.360n {1*vdd})
Vc2 code2 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.950n {0*vdd} 9.960n {1*vdd} 10.750n {1*vdd} 10.760n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 20.750n {0*vdd} 20.760n {1*vdd} 21.550n {1*vdd} 21.560n {0*vdd} 22.350n {0*vdd} 22.360n {1*vdd})
Vc1 code1 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.950n {0*vdd} 9.960n {1*vdd} 10.750n {1*vdd} 10.760n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 18.350n {0*vdd} 18.360n {1*vdd} 21.550n {1*vdd} 21.560n {0*vdd} 22.350n {0*vdd} 22.360n {1*vdd})
Vc0 code0 0 pwl(0 {0*vdd} 7.950n {0*vdd} 7.960n {1*vdd} 8.750n {1*vdd} 8.760n {0*vdd} 9.950n {0*vdd} 9.960n {1*vdd} 10.750n {1*vdd} 10.760n {0*vdd} 11.150n {0*vdd} 11.160n {1*vdd} 11.950n {1*vdd} 11.960n {0*vdd} 13.550n {0*vdd} 13.560n {1*vdd} 14.350n {1*vdd} 14.360n {0*vdd} 15.150n {0*vdd} 15.160n {1*vdd} 15.550n {1*vdd} 15.560n {0*vdd} 17.550n {0*vdd} 17.560n {1*vdd} 18.350n {1*vdd} 18.360n {0*vdd} 19.950n {0*vdd} 19.960n {1*vdd} 21.550n {1*vdd} 21.560n {0*vdd} 23.150n {0*vdd} 23.160n {1*vdd})
Vhs hstep 0 pwl(0 {0*vdd} 12.750n {0*vdd} 12.760n {1*vdd} 13.550n {1*vdd} 13.560n {0*vdd} 16.750n {0*vdd} 16.760n {1*vdd} 17.550n {1*vdd} 17.560n {0*vdd} 19.150n {0*vdd} 19.160n {1*vdd} 19.950n {1*vdd} 19.960n {0*vdd})

* gate enable and reset from the logic
Vge gesrc 0 pwl(0 {vdd} 1.4n {vdd} 1.42n 0 1.800n {0*vdd} 1.820n {1*vdd} 2.217n {1*vdd} 2.237n {0*vdd} 2.634n {0*vdd} 2.654n {1*vdd} 3.051n {1*vdd} 3.071n {0*vdd} 3.468n {0*vdd} 3.488n {1*vdd} 3.885n {1*vdd} 3.905n {0*vdd} 4.302n {0*vdd} 4.322n {1*vdd} 4.719n {1*vdd} 4.739n {0*vdd} 5.136n {0*vdd} 5.156n {1*vdd} 5.553n {1*vdd} 5.573n {0*vdd} 5.970n {0*vdd} 5.990n {1*vdd} 6.387n {1*vdd} 6.407n {0*vdd})
Vrst rstsrc 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0)
Np_g1 geb gesrc vdd vdd pmos_lvt nfin=1
Nn_g1 geb gesrc vss vss nmos_lvt nfin=1
Np_g2 gate_en geb vdd vdd pmos_lvt nfin=1
Nn_g2 gate_en geb vss vss nmos_lvt nfin=1
Np_r1 rstb rstsrc vdd vdd pmos_lvt nfin=1
Nn_r1 rstb rstsrc vss vss nmos_lvt nfin=1
Np_r2 rst rstb vdd vdd pmos_lvt nfin=1
Nn_r2 rst rstb vss vss nmos_lvt nfin=1

* output path
Xdcc ck2 code6 code5 code4 code3 code2 code1 code0 hstep dclk vdd vss dcc_delay
Xob dclk gate_en rst out rep repb vdd vss out_buffer
Cout out vss {50f*cscale}
Xdd rep repb vp vn vdd vss duty_detector

* detector gain, 40 % and 60 % through copies of the clock chain and replica stage, repb from the chain
Vg40 g40 0 pulse(0 {vdd} 0 12p 12p 68p 200p)
Np_a40 a40 g40 vdd vdd pmos_lvt nfin=24
Nn_a40 a40 g40 vss vss nmos_lvt nfin=20
Np_c40 c40 a40 vdd vdd pmos_slvt nfin=192
Nn_c40 c40 a40 vss vss nmos_slvt nfin=160
Np_d40 n40 c40 vdd vdd pmos_slvt nfin=640
Nn_d40 n40 c40 vss vss nmos_slvt nfin=448
Np_e40 e40 vss vdd vdd pmos_slvt nfin=768
Np_r40 rep40 n40 e40 vdd pmos_slvt nfin=384
Nn_r40 rep40 n40 vss vss nmos_slvt nfin=232
Nn_o40 rep40 vss vss vss nmos_slvt nfin=8
Cl40 rep40 vss {50f*cscale}
Xdd40 rep40 n40 vp40 vn40 vdd vss duty_detector
Vg60 g60 0 pulse(0 {vdd} 0 12p 12p 108p 200p)
Np_a60 a60 g60 vdd vdd pmos_lvt nfin=24
Nn_a60 a60 g60 vss vss nmos_lvt nfin=20
Np_c60 c60 a60 vdd vdd pmos_slvt nfin=192
Nn_c60 c60 a60 vss vss nmos_slvt nfin=160
Np_d60 n60 c60 vdd vdd pmos_slvt nfin=640
Nn_d60 n60 c60 vss vss nmos_slvt nfin=448
Np_e60 e60 vss vdd vdd pmos_slvt nfin=768
Np_r60 rep60 n60 e60 vdd pmos_slvt nfin=384
Nn_r60 rep60 n60 vss vss nmos_slvt nfin=232
Nn_o60 rep60 vss vss vss nmos_slvt nfin=8
Cl60 rep60 vss {50f*cscale}
Xdd60 rep60 n60 vp60 vn60 vdd vss duty_detector

* comparator at +2 mV and -2 mV, held by a detector from a dc replica level
Vcp repp 0 {vdd/2+2m}
Vcm repm 0 {vdd/2-2m}
Vcmid repmid 0 {vdd/2}
Xddp repp repmid vpp vnp vdd vss duty_detector
Xddm repm repmid vpm vnm vdd vss duty_detector
Vcc ccsrc 0 pulse(0 {vdd} 0.98n 20p 20p 1.98n 4n)
Vsw swsrc 0 pwl(0 0 8.5n 0 8.52n {vdd})
Np_k1 cckb ccsrc vdd vdd pmos_lvt nfin=1
Nn_k1 cckb ccsrc vss vss nmos_lvt nfin=1
Np_k2 cclk cckb vdd vdd pmos_lvt nfin=2
Nn_k2 cclk cckb vss vss nmos_lvt nfin=2
Np_w1 swb swsrc vdd vdd pmos_lvt nfin=1
Nn_w1 swb swsrc vss vss nmos_lvt nfin=1
Np_w2 swap swb vdd vdd pmos_lvt nfin=1
Nn_w2 swap swb vss vss nmos_lvt nfin=1
Xcp vpp vnp swap cclk decp vdd vss chop_comparator
Xcm vpm vnm swap cclk decm vdd vss chop_comparator
Cdp decp vss 1f
Cdm decm vss 1f

* the detectors start settled, because their 20 ns time constant would outlast the run
.ic v(vp)={0.5*vdd} v(vn)={0.5*vdd} v(vp40)={0.5*vdd} v(vn40)={0.5*vdd} v(vp60)={0.5*vdd} v(vn60)={0.5*vdd}
.ic v(vpp)={vdd/2+2m} v(vnp)={0.5*vdd} v(vpm)={vdd/2-2m} v(vnm)={0.5*vdd}

* the varactors' inner nodes have no dc path
.options rshunt=1e12

* a 2 ps maximum step reads every high phase within 0.1 ps of a 1 ps step. At 4 ps single high phases move
* by 0.5 ps, more than the 0.2 ps between codes 31 and 32 that the monotonic check compares.
.tran 1p 23.950n 0 2p uic

.control
set num_threads=1
run
let half = vecmax(v(vdd)) / 2

* reset holds the pin low
meas tran out_max_reset_v max v(out) from=0.2n to=1.5n
let out_high_when_reset = out_max_reset_v gt half
echo "out_high_when_reset = $&out_high_when_reset"

* phases at the pin while gate_en moves
let win = time ge 1.6e-9 & time le 7e-9
let above = (v(out) gt half) * win
let n = length(above)
let moves = abs(above[1,n-1] - above[0,n-2])
let crossings = mean(moves) * (n-1)
let k = 1
let min_phase = 1
let runts = 0
let tprev = 0
while k le crossings
  meas tran tx when v(out)=$&half cross=$&k from=1.6n to=7n
  if k gt 1
    let phase = tx - tprev
    if phase lt min_phase
      let min_phase = phase
    end
    if phase lt 67p
      let runts = runts + 1
    end
  end
  let tprev = tx
  let k = k + 1
end
let min_phase_ps = min_phase * 1e12
echo "out_pulses = $&crossings"
echo "min_phase_ps = $&min_phase_ps"
echo "runts = $&runts"

* high phase of the corrector output at the end of every code step
* crossings by linear interpolation between time points, because a measure keeps only six digits
let vck = v(dclk)
let npts = length(vck)
let va = vck[0,npts-2]
let vb = vck[1,npts-1]
let ta = time[0,npts-2]
let tb = time[1,npts-1]
let tcross = ta + (half - va) * (tb - ta) / (vb - va + (vb eq va))
let rises = (va lt half) & (vb ge half)
let falls = (va ge half) & (vb lt half)
let lost = 0
let mask = rises * (ta ge 7.550e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd64 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 8.350e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd63 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 9.550e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd32 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 10.350e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd31 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 11.550e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd41 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 12.350e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd40 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 13.150e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd40h = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 13.950e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd1 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 14.750e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hd0 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 16.350e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu64 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 17.150e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu64h = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 17.950e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu65 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 18.750e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu90 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 19.550e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu90h = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 20.350e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu91 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 21.150e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu95 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 21.950e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu96 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 22.750e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu126 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
let mask = rises * (ta ge 23.550e-9)
let trise = vecmin(tcross * mask + (1 - mask))
let mask = falls * (ta ge trise)
let tfall = vecmin(tcross * mask + (1 - mask))
let hu127 = (tfall - trise) * 1e12
let lost = lost + (tfall ge 1)
* a pulse that was not found leaves its phase at a second, so the run must not be read
if lost gt 0
  echo "Error: $&lost high phases of dclk not found"
end
let reach_down_ps = hd64 - hd0
let reach_up_ps = hu127 - hu64
let step_ps = (reach_up_ps + reach_down_ps) / 127
let step_down_ps = reach_down_ps / 64
let step_up_ps = reach_up_ps / 63
let monotonic = hd0 lt hd1 & hd1 lt hd31 & hd31 lt hd32 & hd32 lt hd40 & hd40 lt hd41 & hd41 lt hd63 & hd63 lt hd64 & hu64 lt hu65 & hu65 lt hu90 & hu90 lt hu91 & hu91 lt hu95 & hu95 lt hu96 & hu96 lt hu126 & hu126 lt hu127
echo "high_ps_60pct_code64 = $&hd64"
echo "high_ps_60pct_code63 = $&hd63"
echo "high_ps_60pct_code32 = $&hd32"
echo "high_ps_60pct_code31 = $&hd31"
echo "high_ps_60pct_code41 = $&hd41"
echo "high_ps_60pct_code40 = $&hd40"
echo "high_ps_60pct_code1 = $&hd1"
echo "high_ps_60pct_code0 = $&hd0"
echo "high_ps_40pct_code64 = $&hu64"
echo "high_ps_40pct_code65 = $&hu65"
echo "high_ps_40pct_code90 = $&hu90"
echo "high_ps_40pct_code91 = $&hu91"
echo "high_ps_40pct_code95 = $&hu95"
echo "high_ps_40pct_code96 = $&hu96"
echo "high_ps_40pct_code126 = $&hu126"
echo "high_ps_40pct_code127 = $&hu127"
echo "reach_down_ps = $&reach_down_ps"
echo "reach_up_ps = $&reach_up_ps"
echo "step_ps = $&step_ps"
echo "step_down_ps = $&step_down_ps"
echo "step_up_ps = $&step_up_ps"
echo "monotonic = $&monotonic"

* half step at code 64 and one code each side, against the local full step
let half_step_ps = hu64h - hu64
let half_step_pct = 100 * half_step_ps / 166.67
let half_fraction = half_step_ps / (hu65 - hu64)
let half_40_ps = hd40h - hd40
let half_40_fraction = half_40_ps / (hd41 - hd40)
let half_90_ps = hu90h - hu90
let half_90_fraction = half_90_ps / (hu91 - hu90)
echo "half_step_ps = $&half_step_ps"
echo "half_step_pct = $&half_step_pct"
echo "half_fraction = $&half_fraction"
echo "half_40_ps = $&half_40_ps"
echo "half_40_fraction = $&half_40_fraction"
echo "half_90_ps = $&half_90_ps"
echo "half_90_fraction = $&half_90_fraction"

* decoder settle: after every move of the code or half, the last time each varactor drive node is more
* than 5 % of the supply from the rail it ends on, up to 10 ps before the next move
compose moves values 7.9500e-09 8.7500e-09 9.1500e-09 9.9500e-09 1.0750e-08 1.1150e-08 1.1950e-08 1.2750e-08 1.3550e-08 1.4350e-08 1.5150e-08 1.5550e-08 1.5950e-08 1.6750e-08 1.7550e-08 1.8350e-08 1.9150e-08 1.9950e-08 2.0750e-08 2.1550e-08 2.2350e-08 2.3150e-08 23.950e-9
let settle_ps = 0
let settle_move = 0
let m = 0
while m lt length(moves) - 1
  let t0 = moves[m]
  let t1 = moves[m + 1] - 10p
  let inside = time gt t0 & time lt t1
  foreach node sds0 sds1 sds2 sds3 sds4 sds5 ns0 ns1 ns2 ns3 ns4 ns5 sdl0 sdl1 sdl2 sdl3 sdl4 sdl5 ts us tl sdh
    meas tran ends find v(xdcc.$node) at=$&t1
    let rail = half * 2 * (ends gt half)
    let off = (abs(v(xdcc.$node) - rail) gt 0.1 * half) * inside
    let last = (vecmax(off * time) - t0) * 1e12
    if last gt settle_ps
      let settle_ps = last
      let settle_move = m + 1
    end
  end
  let m = m + 1
end
echo "settle_move = $&settle_move"
echo "settle_ps = $&settle_ps"

* repb skew at code 64 with the 60 % input, two whole periods
meas tran rep64_v avg v(rep) from=7.55n to=7.95n
meas tran repb64_v avg v(repb) from=7.55n to=7.95n
let repb_skew_pct = 100 * ((rep64_v + repb64_v) / (2 * half * 2) - 0.5)
echo "repb_skew_pct = $&repb_skew_pct"

* detector gain, settled value extrapolated from three windows of the rc response
let tg0 = 1.1550e-08
let tg1 = 1.4950e-08
meas tran r40_first_s when v(rep40)=$&half rise=1 from=$&tg0
meas tran r40_last_s when v(rep40)=$&half rise=17 from=$&tg0
meas tran f40_first_s when v(rep40)=$&half fall=1 from=r40_first_s
meas tran f40_last_s when v(rep40)=$&half fall=1 from=r40_last_s
let duty40 = 100 * ((f40_first_s - r40_first_s) + (f40_last_s - r40_last_s)) / 2 / ((r40_last_s - r40_first_s) / 16)
let diff40 = v(vp40) - v(vn40)
meas tran a40_0_v avg diff40 from=2n to=3n
meas tran a40_1_v avg diff40 from=7n to=8n
meas tran a40_2_v avg diff40 from=12n to=13n
let dv40_v = a40_2_v - (a40_2_v - a40_1_v)^2 / ((a40_2_v - a40_1_v) - (a40_1_v - a40_0_v))
meas tran r60_first_s when v(rep60)=$&half rise=1 from=$&tg0
meas tran r60_last_s when v(rep60)=$&half rise=17 from=$&tg0
meas tran f60_first_s when v(rep60)=$&half fall=1 from=r60_first_s
meas tran f60_last_s when v(rep60)=$&half fall=1 from=r60_last_s
let duty60 = 100 * ((f60_first_s - r60_first_s) + (f60_last_s - r60_last_s)) / 2 / ((r60_last_s - r60_first_s) / 16)
let diff60 = v(vp60) - v(vn60)
meas tran a60_0_v avg diff60 from=2n to=3n
meas tran a60_1_v avg diff60 from=7n to=8n
meas tran a60_2_v avg diff60 from=12n to=13n
let dv60_v = a60_2_v - (a60_2_v - a60_1_v)^2 / ((a60_2_v - a60_1_v) - (a60_1_v - a60_0_v))
let gain_mv_per_pct = 1000 * (dv60_v - dv40_v) / (duty60 - duty40)
echo "rep_duty_40_pct = $&duty40"
echo "rep_duty_60_pct = $&duty60"
let vdiff40_mv = 1000 * dv40_v
let vdiff60_mv = 1000 * dv60_v
echo "vdiff40_mv = $&vdiff40_mv"
echo "vdiff60_mv = $&vdiff60_mv"
echo "gain_mv_per_pct = $&gain_mv_per_pct"

* comparator decisions, read just before the next clock
let cmp_errors = 0
let j = 0
while j lt 4
  let ts = 4.9e-9 + 4e-9 * j - 1.8e-9 * (j eq 3)
  meas tran dp find v(decp) at=$&ts
  meas tran dm find v(decm) at=$&ts
  let swapped = j ge 2
  let wantp = 1 - swapped
  let gotp = dp gt half
  let gotm = dm gt half
  let cmp_errors = cmp_errors + (gotp ne wantp) + (gotm eq wantp)
  echo "decision $&j swap $&swapped dec_p2mv $&gotp dec_m2mv $&gotm"
  let j = j + 1
end
echo "cmp_errors = $&cmp_errors"

* own cpu time, read from the kernel because rusage prints nothing in batch mode
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1); pid = os.getppid(); pid = pid if 'ngspice' in stat(pid)[0] else int(stat(pid)[1].split()[1]); ticks = stat(pid)[1].split()[11:13]; print('cpu_s', chr(61), round(sum(map(int, ticks)) / os.sysconf('SC_CLK_TCK'), 1))"
echo "cuyclock_run_finished = 1"
.endc

.end
