divider bench: prescaler45 and pulse_swallow at 5 GHz over every ratio, then a frequency sweep

.param tclk=200p tshift=0 en5=1 enf=0
.param vh={vdd/2}

* ratio schedule at 5 GHz
* the first div edge after power-up falls near 3.28 ns at every corner, so each ratio is
* loaded two clock cycles before a predicted div edge, inside the last pclk cycle of the
* period, where the counter and mc accept any M and S
.param t1=3.28n
.param e18={t1}
.param e16={e18+54*tclk}
.param e17={e16+48*tclk}
.param e19={e17+51*tclk}
.param e20={e19+57*tclk}
.param e21={e20+60*tclk}
.param e22={e21+63*tclk}
.param e23={e22+66*tclk}
.param e24={e23+69*tclk}
.param tend_a={e24+72*tclk+100p}
.param c16={e16-2*tclk+tshift} c17={e17-2*tclk+tshift} c19={e19-2*tclk+tshift} c20={e20-2*tclk+tshift}
.param c21={e21-2*tclk+tshift} c22={e22-2*tclk+tshift} c23={e23-2*tclk+tshift} c24={e24-2*tclk+tshift}
.param ramp=20p

* prescaler sweep at N = 18, where every three pclk cycles hold both moduli
.param p1={1/8g} p2={1/10g} p3={1/12g} p4={1/14g} p5={1/16g}
.param n1=30 nseg=22
.param b1=0 b2={b1+n1*p1} b3={b2+nseg*p2} b4={b3+nseg*p3} b5={b4+nseg*p4} tend_b={b5+nseg*p5}
.param w1={b2-20*p1} w2={b3-20*p2} w3={b4-20*p3} w4={b5-20*p4} w5={tend_b-20*p5}

.csparam tclk={tclk} vh={vh} vsupply={vdd} tend_a={tend_a} tend_b={tend_b}
.csparam e16={e16} e17={e17} e18={e18} e19={e19} e20={e20} e21={e21} e22={e22} e23={e23} e24={e24}
.csparam c16={c16} c17={c17} c19={c19} c20={c20} c21={c21} c22={c22} c23={c23} c24={c24}
.csparam p1={p1} p2={p2} p3={p3} p4={p4} p5={p5}
.csparam w1={w1} w2={w2} w3={w3} w4={w4} w5={w5}

* supplies ramp from zero, so the counters start from a power-up state
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdiv vdiv 0 pwl(0 0 100p {vdd})

* clock sources in series, one set active per run
Vck5 src k1 pulse(0 {en5*vdd} 0 12p 12p {tclk/2-12p} {tclk})
Vf1 k1 k2 pulse(0 {enf*vdd} {b1} 10p 10p {p1/2-10p} {p1} {n1})
Vf2 k2 k3 pulse(0 {enf*vdd} {b2} 10p 10p {p2/2-10p} {p2} {nseg})
Vf3 k3 k4 pulse(0 {enf*vdd} {b3} 10p 10p {p3/2-10p} {p3} {nseg})
Vf4 k4 k5 pulse(0 {enf*vdd} {b4} 10p 10p {p4/2-10p} {p4} {nseg})
Vf5 k5 0 pulse(0 {enf*vdd} {b5} 10p 10p {p5/2-10p} {p5} {nseg})

* clock driver, about 12 ps edges into the prescaler
Np1 ck0 src vdd vdd pmos_lvt nfin=1
Nn1 ck0 src 0 0 nmos_lvt nfin=1
Np2 clk ck0 vdd vdd pmos_lvt nfin=2
Nn2 clk ck0 0 0 nmos_lvt nfin=2

* ratio pins through the register driver resistance
Vm2 m2s 0 {vdd}
Vm1 m1s 0 pwl(0 0 {c24} 0 {c24+ramp} {vdd})
Vm0 m0s 0 pwl(0 0 {c20} 0 {c20+ramp} {vdd} {c24} {vdd} {c24+ramp} 0)
Vs1 s1s 0 pwl(0 {vdd} {c16} {vdd} {c16+ramp} 0 {c19} 0 {c19+ramp} {vdd} {c20} {vdd} {c20+ramp} 0
+ {c22} 0 {c22+ramp} {vdd} {c24} {vdd} {c24+ramp} 0)
Vs0 s0s 0 pwl(0 0 {c17} 0 {c17+ramp} {vdd} {c20} {vdd} {c20+ramp} 0 {c21} 0 {c21+ramp} {vdd}
+ {c22} {vdd} {c22+ramp} 0 {c23} 0 {c23+ramp} {vdd} {c24} {vdd} {c24+ramp} 0)
Rm2 m2s m2 1k
Rm1 m1s m1 1k
Rm0 m0s m0 1k
Rs1 s1s s1 1k
Rs0 s0s s0 1k

* divider under test, div loaded as the pfd input
Xpre clk mc pclk vdiv 0 prescaler45
Xsw pclk m2 m1 m0 s1 s0 mc div vdiv 0 pulse_swallow
Cdiv div 0 1f

.control
set num_threads=1

* ratios, delay and power at 5 GHz
* 2 ps steps give 100 points a 5 GHz cycle and keep the run near its cpu budget
tran 0.5p $&tend_a 0 2p uic
let errors = 0
foreach n 18 16 17 19 20 21 22 23 24
  if $n = 18
    let from = e18 - 2*tclk
  else
    let from = c$n + 40p
  end
  meas tran first when v(div)=$&vh rise=1 td=$&from
  meas tran last when v(div)=$&vh rise=4 td=$&from
  let ratio = (last - first)/(3*tclk)
  echo "ratio_$n = $&ratio"
  if abs(ratio - $n) gt 0.01
    let errors = errors + 1
  end

  if $n = 20
    meas tran idiv avg i(vdiv) from=$&first to=$&last
    let power_uw = -idiv*vsupply*1e6
    meas tran divrise when v(div)=$&vh rise=2 td=$&from
    meas tran divfall when v(div)=$&vh fall=1 td=$&divrise
    let from = divrise - 300p
    meas tran pclkrise when v(pclk)=$&vh rise=1 td=$&from
    let from = pclkrise - tclk
    meas tran clkrise when v(clk)=$&vh rise=1 td=$&from
    let tdiv_ps = (divrise - clkrise)*1e12
    let div_width_ps = (divfall - divrise)*1e12
  end

  if $n = 21
    meas tran mcrise when v(mc)=$&vh rise=1 td=$&from
    let from = mcrise - 400p
    meas tran pclkmc when v(pclk)=$&vh rise=1 td=$&from
    let mc_delay_ps = (mcrise - pclkmc)*1e12
  end
end
echo "div_errors = $&errors"
echo "tdiv_ps = $&tdiv_ps"
echo "div_width_ps = $&div_width_ps"
echo "mc_delay_ps = $&mc_delay_ps"
echo "power_uw = $&power_uw"

* clock edge, 10 to 90 percent
let from = e20
let low = 0.1*vsupply
let high = 0.9*vsupply
meas tran rise10 when v(clk)=$&low rise=1 td=$&from
meas tran rise90 when v(clk)=$&high rise=1 td=$&from
meas tran fall90 when v(clk)=$&high fall=1 td=$&from
meas tran fall10 when v(clk)=$&low fall=1 td=$&from
let clk_rise_ps = (rise90 - rise10)*1e12
let clk_fall_ps = (fall10 - fall90)*1e12
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"

* prescaler sweep, each pclk interval must be exactly 4 or 5 clock cycles
alterparam en5=0
alterparam enf=1
alterparam tshift=1
reset
tran 0.5p $&tend_b 0 1p uic
let fmax = 0
let failed = 0
foreach k 1 2 3 4 5
  let period = p$k
  let from = w$k
  meas tran r1 when v(pclk)=$&vh rise=1 td=$&from
  meas tran r2 when v(pclk)=$&vh rise=2 td=$&from
  meas tran r3 when v(pclk)=$&vh rise=3 td=$&from
  meas tran r4 when v(pclk)=$&vh rise=4 td=$&from
  let d1 = (r2 - r1)/period
  let d2 = (r3 - r2)/period
  let d3 = (r4 - r3)/period
  let fours = (abs(d1-4) lt 0.05) + (abs(d2-4) lt 0.05) + (abs(d3-4) lt 0.05)
  let fives = (abs(d1-5) lt 0.05) + (abs(d2-5) lt 0.05) + (abs(d3-5) lt 0.05)
  if (fours + fives eq 3) and (fours gt 0) and (fives gt 0) and (failed eq 0)
    let fmax = 1e-9/period
  else
    let failed = 1
  end
end
echo "fmax_prescaler_ghz = $&fmax"

shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if 'ngspice' in open('/proc/%d/comm' % pid).read() else int(stat(pid)[1]); fields = stat(pid); print('cpu_s', chr(61), (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
