osc bench for ring_vco and bias_beta over every band

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 pwl(0 0 100n {vdd})

* bias with the pump's diode loads
Xbias vddb iunit ibias vpre vcal vddb 0 bias_beta
Vmu iunit iunit_load 0
Nlu iunit_load iunit_load 0 0 nmos_lvt nfin=2
Vmb ibias ibias_load 0
Nlb ibias_load ibias_load 0 0 nmos_lvt nfin=2

* oscillator, 3 fF for the prescaler clock and corrector inputs
Vc vctrl 0 pwl(0 0.3 1 0.3)
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Ven en 0 pwl(0 0 1 0)
Xvco vctrl band3 band2 band1 band0 en ring vdd 0 ring_vco
Cload ring 0 3f

.control
set num_threads=1

* bias start on a 100 ns supply ramp, ring parked
tran 0.1n 400n 0 0.1n
set tp = "$curplot"
meas tran iunit_end find i(Vmu) at=399n
meas tran ibias_end find i(Vmb) at=399n
meas tran vpre_end find v(vpre) at=399n
let outside = abs(i(Vmu) - iunit_end) gt 0.05*iunit_end
let start = vecmax(time*outside)*1e9
let supply = vecmax(v(vdd))

* scalars live in the const plot because every tran opens a new plot
setplot const
let vsup = {$tp}.supply
let vh = vsup/2
let bias_start_ns = {$tp}.start
let iunit_ua = {$tp}.iunit_end*1e6
let ibias_ua = {$tp}.ibias_end*1e6
let vpre_v = {$tp}.vpre_end
echo "vpre_v = $&vpre_v"
echo "iunit_ua = $&iunit_ua"
echo "ibias_ua = $&ibias_ua"
echo "bias_start_ns = $&bias_start_ns"

* hold the bias at its final state for the band sweep
let flat = vector(4)
let flat[1] = vsup
let flat[2] = 1
let flat[3] = vsup
alter @Vddb[pwl] = flat
let rise = vector(6)
let rise[2] = 20p
let rise[3] = vsup
let rise[4] = 1
let rise[5] = vsup
alter @Ven[pwl] = rise

* levels per band: vpre first, then 0.15 to 0.45 V
let levels = vector(8)
let levels[0] = vpre_v
let levels[1] = 0.15
let levels[2] = 0.20
let levels[3] = 0.25
let levels[4] = 0.30
let levels[5] = 0.35
let levels[6] = 0.40
let levels[7] = 0.45
let freq = vector(128)*0
let power = vector(16)*0

* each level settles for 0.1 ns plus about two periods and is measured over ten periods.
* The window and time step come from the previous band, which is always faster.
let fslow = 6e9
let ffast = 12e9
let band = 0
while band < 16
  setplot const
  let bit3 = floor(band/8)%2*vsup
  let bit2 = floor(band/4)%2*vsup
  let bit1 = floor(band/2)%2*vsup
  let bit0 = band%2*vsup
  alter Vb3 dc=$&bit3
  alter Vb2 dc=$&bit2
  alter Vb1 dc=$&bit1
  alter Vb0 dc=$&bit0
  let tlevel = 0.1n + 13/(0.9*fslow)
  let tstart = 0.1n
  let tend = tstart + 8*tlevel
  let tstep = 1/(52*ffast)
  let vpwl = vector(34)
  let vpwl[1] = levels[0]
  let j = 0
  while j < 8
    let ta = tstart + j*tlevel
    let i0 = 2 + 4*j
    let vpwl[i0] = ta
    let vpwl[i0+1] = levels[j]
    let vpwl[i0+2] = ta + tlevel - 10p
    let vpwl[i0+3] = levels[j]
    let j = j + 1
  end
  alter @Vc[pwl] = vpwl
  tran $&tstep $&tend 0 $&tstep
  set tp = "$curplot"
  let flevel = vector(8)
  let n = 0
  while n < 8
    let td = tstart + n*tlevel + 0.1n + 1.5/(0.9*fslow)
    meas tran tten trig v(ring) val=$&vh td=$&td rise=1 targ v(ring) val=$&vh td=$&td rise=11
    let flevel[n] = 10/tten
    if n = 0
      let tw = td + tten
      meas tran isupply avg i(Vdd) from=$&td to=$&tw
      let pwr = -isupply*vsup
    end
    let n = n + 1
  end
  setplot const
  let k0 = band*8
  let j = 0
  while j < 8
    let freq[k0+j] = {$tp}.flevel[j]
    let j = j + 1
  end
  let power[band] = {$tp}.pwr
  destroy $tp
  let fslow = freq[k0+7]
  let ffast = freq[k0+1]
  let band = band + 1
end

* figures
setplot const
let fmin_ghz = vecmin(freq)/1e9
let fmax_ghz = vecmax(freq)/1e9
let overlap_min_pct = 1e3
let step_max_pct = 0
let kvco_min_ghz_per_v = 1e3
let kvco_max_ghz_per_v = 0
let reach_up_min_pct = 1e3
let reach_down_min_pct = 1e3
let best = 1e12
let ring_power_mw = 0
let band = 0
while band < 16
  let k0 = band*8
  let fpre = freq[k0]
  let fhigh = freq[k0+1]
  let flow = freq[k0+7]
  let f25 = freq[k0+3]
  let f30 = freq[k0+4]
  let f35 = freq[k0+5]
  let dv = vpre_v - 0.30
  let kvco = ((f35 - f25)/0.1 + (f35 - 2*f30 + f25)/0.0025*dv)/1e9
  let kmag = abs(kvco)
  if kmag < kvco_min_ghz_per_v
    let kvco_min_ghz_per_v = kmag
  end
  if kmag > kvco_max_ghz_per_v
    let kvco_max_ghz_per_v = kmag
  end
  let up = (fhigh - fpre)/fpre*100
  let down = (fpre - flow)/fpre*100
  if up < reach_up_min_pct
    let reach_up_min_pct = up
  end
  if down < reach_down_min_pct
    let reach_down_min_pct = down
  end
  let distance = abs(fpre - 5e9)
  if distance < best
    let best = distance
    let ring_power_mw = power[band]*1e3
  end
  if band < 15
    let fnext_pre = freq[k0+8]
    let fnext_high = freq[k0+9]
    let fnext_low = freq[k0+15]
    let narrow = fhigh - flow
    if fnext_high - fnext_low < narrow
      let narrow = fnext_high - fnext_low
    end
    let overlap = (fnext_high - flow)/narrow*100
    if overlap < overlap_min_pct
      let overlap_min_pct = overlap
    end
    let step = (fpre - fnext_pre)/fpre*100
    if step > step_max_pct
      let step_max_pct = step
    end
  end
  let fpre_ghz = fpre/1e9
  if band < 10
    echo "fpre_b0{$&band}_ghz = $&fpre_ghz"
    echo "kvco_b0{$&band}_ghz_per_v = $&kvco"
  else
    echo "fpre_b{$&band}_ghz = $&fpre_ghz"
    echo "kvco_b{$&band}_ghz_per_v = $&kvco"
  end
  let band = band + 1
end
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "kvco_min_ghz_per_v = $&kvco_min_ghz_per_v"
echo "kvco_max_ghz_per_v = $&kvco_max_ghz_per_v"
echo "reach_up_min_pct = $&reach_up_min_pct"
echo "reach_down_min_pct = $&reach_down_min_pct"
echo "ring_power_mw = $&ring_power_mw"
shell python3 -c "import os;st=lambda q:open('/proc/%d/stat'%q).read().rsplit(')',1)[1].split();q=[p for p in (os.getppid(),int(st(os.getppid())[1])) if 'ngspice' in open('/proc/%d/comm'%p).read()][0];t=st(q);print('cpu_s', chr(61), sum(map(int,t[11:13]))/os.sysconf('SC_CLK_TCK'))"
.endc
.end
