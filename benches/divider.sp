divider bench: prescaler45 and pulse_swallow over every ratio at the slow end, 5 GHz and the top

* ring node stand-in
* the ring node is close to a sine from ground to its starved rail (0.28 V at ss and
* 2.1 GHz), so the source copies that swing and shape instead of full-swing {tedge} edges.
.param vswing={0.4*vdd}
Vcycles cycles 0 pwl(0 0 1n 1)
Bnode node 0 v={vswing/2}*(1-cos(2*pi*v(cycles)))
Rnode node n3 {rsource}
Cw_n3 n3 0 {cwire_fast}

* copy of ring_vco's output buffer, enabled
Cac n3 bi {15f*cscale}
Rfb o1 bi {100k*rscale}
Nob1p o1 bi vdd vdd pmos_lvt nfin=8
Nob1n o1 bi 0 0 nmos_lvt nfin=6
Nhold o1 vdd vdd vdd pmos_lvt nfin=2
Nob2p ring o1 vdd vdd pmos_lvt nfin=16
Nob2n ring o1 0 0 nmos_lvt nfin=12
Cw_bi bi 0 {cwire_fast}
Cw_o1 o1 0 {cwire_fast}
Cw_ring ring 0 {cwire_fast}

* the buffer's bias starts at its trip point, which it reaches by itself only after several ns
.ic v(bi)={vdd/2} v(o1)={vdd/2}

* dcc_delay input stage, the ring's other load
Np_dcc dcc_n0 ring vdd vdd pmos_lvt nfin=2
Nn_dcc dcc_n0 ring 0 0 nmos_lvt nfin=2
Cw_dcc dcc_n0 0 {cwire}

* supplies ramp from zero, so the counters start from a power-up state
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdiv vdiv 0 pwl(0 0 100p {vdd})

* ratio sequencer in place of the logic's ratio register
* count gains four per div pulse from the 8th source cycle on, after the power-up pulse.
* last follows count while div is low and held follows last while div is high, so the pins
* change just after div rises, while mc is low for every ratio. 16 holds for the first
* period, each ratio from 17 to 24 for one period, then 18.
* freq stands in for ddt(v(cycles)), which kept the first run's slope after an alter, and
* every pwl table ends flat because a B source extrapolates its last segment.
Vfreq freq 0 pwl(0 1 1n 1)
Bcount 0 count i=1e-6*v(freq)*u(v(div)-{vdd/2})*u(v(cycles)-8)
Ccount count 0 1f
Blast 0 last i=1e-4*(v(count)-v(last))*u({vdd/2}-v(div))
Clast last 0 1f
Bheld 0 held i=1e-4*(v(last)-v(held))*u(v(div)-{vdd/2})
Cheld held 0 1f
.ic v(count)=0 v(last)=0 v(held)=0
Bm2 m2s 0 v={vdd}
Bm1 m1s 0 v={vdd}*pwl(v(held), 0,0, 29,0, 31,1, 33,1, 35,0, 1000,0)
Bm0 m0s 0 v={vdd}*pwl(v(held), 0,0, 13,0, 15,1, 29,1, 31,0, 1000,0)
Bs1 s1s 0 v={vdd}*pwl(v(held), 0,0, 5,0, 7,1, 13,1, 15,0, 21,0, 23,1, 29,1,
+ 31,0, 33,0, 35,1, 1000,1)
Bs0 s0s 0 v={vdd}*pwl(v(held), 0,0, 1,0, 3,1, 5,1, 7,0, 9,0, 11,1, 13,1,
+ 15,0, 17,0, 19,1, 21,1, 23,0, 25,0, 27,1, 29,1, 31,0, 1000,0)
Rm2 m2s m2 1k
Rm1 m1s m1 1k
Rm0 m0s m0 1k
Rs1 s1s s1 1k
Rs0 s0s s0 1k
Cw_m2 m2 0 {cwire}
Cw_m1 m1 0 {cwire}
Cw_m0 m0 0 {cwire}
Cw_s1 s1 0 {cwire}
Cw_s0 s0 0 {cwire}

* divider under test
Xpre ring mc pclk vdiv 0 prescaler45
Xsw pclk m2 m1 m0 s1 s0 mc div vdiv 0 pulse_swallow
Cw_mc mc 0 {cwire_fast}
Cw_pclk pclk 0 {cwire_fast}
Cw_div div 0 {cwire}

* pfd div receiver and one logic clock pin on div, one logic clock pin on pclk
Np_rx div1 div vdd vdd pmos_lvt nfin=2
Nn_rx div1 div 0 0 nmos_lvt nfin=2
Np_lgd divl div vdd vdd pmos_lvt nfin=1
Nn_lgd divl div 0 0 nmos_lvt nfin=1
Np_lgp pclkl pclk vdd vdd pmos_lvt nfin=1
Nn_lgp pclkl pclk 0 0 nmos_lvt nfin=1
Cw_div1 div1 0 {cwire}
Cw_divl divl 0 {cwire}
Cw_pclkl pclkl 0 {cwire}

.control
set num_threads=1

* one run per ratio frequency, then the top run steps upwards at a ratio of 18, 46 cycles a frequency,
* to find where the prescaler fails. The period at 24 ends by cycle 204 whatever the power-up state,
* because the first counted div pulse comes before cycle 24 and the ratios from 16 to 24 take 180 cycles.
compose slow_ghz values 1.8
compose slow_cycles values 206
compose mid_ghz values 5
compose mid_cycles values 206
compose top_ghz values 15 16 18 20
compose top_cycles values 206 46 46 46

* a ring edge taken in a step of 4 ps or more can end a run with timestep too small, at 5 GHz and ff
* within the first cycles
compose step_ps values 3 3 1.5
let index = 0
let complete = 1
foreach run slow mid top
  let ghz = {$run}_ghz
  let span = {$run}_cycles
  let nseg = length(ghz)
  let schedule = vector(2*nseg + 2)*0
  let steps = vector(4*nseg)*0

  * a one-element vector is a scalar, which cannot be indexed
  if nseg eq 1
    let schedule[2] = span/(ghz*1e9)
    let schedule[3] = span
    let steps[1] = ghz
    let steps[2] = schedule[2]
    let steps[3] = ghz
  else
    let k = 0
    while k lt nseg
      let schedule[2*k+2] = schedule[2*k] + span[k]/(ghz[k]*1e9)
      let schedule[2*k+3] = schedule[2*k+1] + span[k]
      let steps[4*k] = schedule[2*k] + 1p*(k gt 0)
      let steps[4*k+1] = ghz[k]
      let steps[4*k+2] = schedule[2*k+2]
      let steps[4*k+3] = ghz[k]
      let k = k + 1
    end
  end
  alter @Vcycles[pwl] = schedule
  alter @Vfreq[pwl] = steps

  let tmax = step_ps[index]*1e-12
  let tstop = schedule[2*nseg]
  tran $&tmax $&tstop 0 $&tmax uic
  set tp = "$curplot"
  if time[length(time)-1] lt tstop - tmax
    let complete = 0
  end
  write divider_{$run}.raw v(cycles) v(ring) v(pclk) v(mc) v(div) v(m2) v(m1) v(m0) v(s1) v(s0) v(vdiv) i(vdiv)
  setplot const
  destroy $tp
  let index = index + 1
end

shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1); pid = os.getppid(); pid = pid if 'ngspice' in stat(pid)[0] else int(stat(pid)[1].split()[1]); ticks = stat(pid)[1].split()[11:13]; print('cpu_s', chr(61), round(sum(map(int, ticks)) / os.sysconf('SC_CLK_TCK'), 1))"
if complete eq 1
  echo "cuyclock_run_finished = 1"
end
.endc
.end
