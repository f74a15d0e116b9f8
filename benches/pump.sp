pump bench: pfd, charge_pump and loop_filter at n = 20, g = 1
Vdd vdd 0 {vdd}

* reference pad and divider drive
Vref refsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Rref refsrc ref_in {rsource}
Vdiv divsrc 0 pwl(0 {vdd} 1n {vdd})
Ndivn div divsrc 0 0 nmos_lvt nfin=2
Ndivp div divsrc vdd vdd pmos_lvt nfin=2
Cw_div div 0 {cwire}
Ven ensrc 0 pwl(0 0 30n 0 30.02n {vdd})
Ren ensrc en 1k
Vpre presrc 0 pwl(0 0 1n 0)
Rpre presrc pre 1k

* bias block with its preset divider
Xbias vdd iunit ibias vpre vdd 0 bias_beta

Xpfd ref_in div en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vdd 0 vdd 0 0 0 vdd pre vpre iunit ibias vcp vdd 0 charge_pump
* ammeter for the pump current
Vam vcp vctrl 0
Xlf vctrl vdd vdd 0 loop_filter
* gate of the ring_vco v-to-i stage
Cvco vctrl 0 5f

* vctrl force, 1 ohm for the current steps, 100 meg to set the start point only
Vforce force 0 pwl(0 0.15 10n 0.15 10.5n 0.3 20n 0.3 20.5n 0.45 30n 0.45 30.5n 0.15 42n 0.15 42.5n 0.3 52n 0.3 52.5n 0.45)
Rforce force vctrl 1

.control
set num_threads=1

* up current and leakage, div held low
tran 2p 62n 0 5p
let vd = v(vdd)[0]
let vh = vd/2
set vhalf = "$&vh"
set vddv = "$&vd"
meas tran leak015_a avg i(Vam) from=5n to=9n
meas tran leak030_a avg i(Vam) from=15n to=19n
meas tran leak045_a avg i(Vam) from=25n to=29n
meas tran iup015_a avg i(Vam) from=37n to=41n
meas tran iup030_a avg i(Vam) from=47n to=51n
meas tran iup045_a avg i(Vam) from=57n to=61n
meas tran tref_s when v(ref_in)=$vhalf rise=1
let lk = abs(leak015_a)
if abs(leak030_a) > lk
  let lk = abs(leak030_a)
end
if abs(leak045_a) > lk
  let lk = abs(leak045_a)
end
let leak_na = lk*1e9
let dref = tref_s - 1.01n
set s_leak = "$&leak_na"
set s_dref = "$&dref"
set s_up015 = "$&iup015_a"
set s_up030 = "$&iup030_a"
set s_up045 = "$&iup045_a"

* down current, reference held low
alter @Vref[pulse] = [ 0 0 1n 20p 20p 1.98n 4n ]
set points = ( 0 $vddv )
let k = 0
while k < 16
  let t1 = 1n + 4n*k
  let t2 = t1 + 20p
  let t3 = t1 + 520p
  let t4 = t1 + 540p
  set points = ( $points $&t1 $vddv $&t2 0 $&t3 0 $&t4 $vddv )
  let k = k + 1
end
alter @Vdiv[pwl] = [ $points ]
tran 2p 62n 0 5p
meas tran idn015_a avg i(Vam) from=37n to=41n
meas tran idn030_a avg i(Vam) from=47n to=51n
meas tran idn045_a avg i(Vam) from=57n to=61n
meas tran tdiv_s when v(div)=$vhalf rise=1
let ddiv = tdiv_s - 1.01n
let skew = ddiv - $s_dref
set s_skew = "$&skew"
let up015 = -$s_up015*1e6
let up030 = -$s_up030*1e6
let up045 = -$s_up045*1e6
let dn015 = idn015_a*1e6
let dn030 = idn030_a*1e6
let dn045 = idn045_a*1e6
let m015 = 200*abs(up015 - dn015)/(up015 + dn015)
let m030 = 200*abs(up030 - dn030)/(up030 + dn030)
let m045 = 200*abs(up045 - dn045)/(up045 + dn045)
let mm = m015
if m030 > mm
  let mm = m030
end
if m045 > mm
  let mm = m045
end
echo icp_up_015_ua = $&up015
echo icp_up_030_ua = $&up030
echo icp_up_045_ua = $&up045
echo icp_dn_015_ua = $&dn015
echo icp_dn_030_ua = $&dn030
echo icp_dn_045_ua = $&dn045
echo mismatch_max_pct = $&mm
echo leak_na = $s_leak

* lock conditions with the filter, two cycles at each phase error
* div edges are moved by the measured receiver skew so that the errors hold at the pins
alter Rforce = 100meg
alter @Vforce[pwl] = [ 0 0.3 1n 0.3 ]
alter @Ven[pwl] = [ 0 0 2.5n 0 2.52n $vddv ]
alter @Vref[pulse] = [ 0 $vddv 1n 20p 20p 1.98n 4n ]
set points = ( 0 $vddv )
let k = 1
foreach err 0 0 20 20 -20 -20 50 50 -50 -50
  let te = 1n + 4n*k + $err*1p - $s_skew
  let t1 = te
  let t2 = te + 20p
  let t3 = te + 520p
  let t4 = te + 540p
  set points = ( $points $&t1 $vddv $&t2 0 $&t3 0 $&t4 $vddv )
  let k = k + 1
end
alter @Vdiv[pwl] = [ $points ]
tran 1p 43n 0 1p
meas tran q0_c integ i(Vam) from=7n to=11n
meas tran qp20_c integ i(Vam) from=15n to=19n
meas tran qm20_c integ i(Vam) from=23n to=27n
meas tran qp50_c integ i(Vam) from=31n to=35n
meas tran qm50_c integ i(Vam) from=39n to=43n
meas tran vmax_v max v(vctrl) from=7n to=11n
meas tran vmin_v min v(vctrl) from=7n to=11n
meas tran tupr_s when v(up)=$vhalf rise=2
meas tran tupf_s when v(up)=$vhalf fall=2
meas tran tdnr_s when v(dn)=$vhalf rise=2
meas tran tdnf_s when v(dn)=$vhalf fall=2
let reset_up_ps = (tupf_s - tupr_s)*1e12
let reset_dn_ps = (tdnf_s - tdnr_s)*1e12
let reset_ps = (reset_up_ps + reset_dn_ps)/2
let ripple_uv = (vmax_v - vmin_v)*1e6
let charge_zero_fc = q0_c*1e15
let charge_pos_fc = qp20_c*1e15
let charge_neg_fc = qm20_c*1e15
let charge_p50_fc = qp50_c*1e15
let charge_m50_fc = qm50_c*1e15
let icp_slope_20_ua = (qm20_c - qp20_c)/40p*1e6
let icp_slope_50_ua = (qm50_c - qp50_c)/100p*1e6
echo reset_ps = $&reset_ps
echo reset_up_ps = $&reset_up_ps
echo reset_dn_ps = $&reset_dn_ps
echo charge_m50_fc = $&charge_m50_fc
echo charge_neg_fc = $&charge_neg_fc
echo charge_zero_fc = $&charge_zero_fc
echo charge_pos_fc = $&charge_pos_fc
echo charge_p50_fc = $&charge_p50_fc
echo icp_slope_20_ua = $&icp_slope_20_ua
echo icp_slope_50_ua = $&icp_slope_50_ua
echo ripple_uv = $&ripple_uv

* preset from vdd, reference stopped since the pfd is disabled
alter @Vforce[pwl] = [ 0 $vddv 1n $vddv ]
alter @Ven[pwl] = [ 0 0 1n 0 ]
alter @Vpre[pwl] = [ 0 0 1n 0 1.02n $vddv ]
alter @Vref[pulse] = [ 0 $vddv 10u 20p 20p 1.98n 4n ]
alter @Vdiv[pwl] = [ 0 $vddv 1n $vddv ]
tran 10p 1201n 0 200p
meas tran vpre_v find v(vpre) at=1200n
let vt = vpre_v + 0.02
meas tran tpre_s when v(vctrl)=$&vt fall=last
meas tran tc1_s when v(xlf.mid)=$&vt fall=last
meas tran vend_v find v(vctrl) at=1200n
let preset_ns = (tpre_s - 1n)*1e9
let preset_c1_ns = (tc1_s - 1n)*1e9
let preset_error_mv = (vend_v - vpre_v)*1e3
echo preset_ns = $&preset_ns
echo preset_c1_ns = $&preset_c1_ns
echo preset_error_mv = $&preset_error_mv
* ngspice splits shell arguments at commas and expands dollar signs, so the
* cpu time is read from /proc by a one-line script that uses neither.
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read();g=lambda p:p if '(ngspice)' in r(p) else g(int(r(p).rsplit(')')[1].split()[1]));s=r(g(os.getppid())).rsplit(')')[1].split();t=(int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK');print('cpu_s '+chr(61)+' %.1f'%t)"
.endc
.end
