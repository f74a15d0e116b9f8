osc bench, ring_vco over every band and vctrl from 0.15 to 0.45 V

* vpre comes from the bias deck, run first at the same corner
.csparam vsup={vdd}
.csparam vpre_v={vpre}

Vdd vdd 0 {vdd}

* oscillator, 3 fF for the prescaler clock and corrector inputs
Vc vctrl 0 pwl(0 0.3 1 0.3)
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Ven en 0 pwl(0 0 20p {vdd})
Xvco vctrl band3 band2 band1 band0 en ring vdd 0 ring_vco
Cload ring 0 3f

* every band starts from zero with uic, so no operating point is solved with the ring's nodes floating
.ic v(vdd)={vdd}

.control
set num_threads=1

* levels per band: vpre first, then 0.15 to 0.45 V
let levels = vector(7)
let levels[0] = vpre_v
let levels[1] = 0.15
let levels[2] = 0.20
let levels[3] = 0.25
let levels[4] = 0.35
let levels[5] = 0.40
let levels[6] = 0.45
let freq = vector(112)*0
let leak = vector(112)*0
let power = vector(16)*0

* each level settles for 0.1 ns plus 1.5 periods and is measured over five, on the ring's own
* node n3, because the AC-coupled output buffer takes a few ns after a start to find its bias and
* moves the output edges while it does. The level's window and the time step come from the
* previous band, which is always faster. The first level starts 0.3 ns after the enable.
let fprev = vector(7)*0 + 6e9
let ffast = 12e9
let band = 0
while band lt 16
  setplot const
  let bit3 = floor(band/8)%2*vsup
  let bit2 = floor(band/4)%2*vsup
  let bit1 = floor(band/2)%2*vsup
  let bit0 = band%2*vsup
  alter Vb3 dc=$&bit3
  alter Vb2 dc=$&bit2
  alter Vb1 dc=$&bit1
  alter Vb0 dc=$&bit0
  let tbegin = vector(8)
  let tbegin[0] = 0.3n
  let j = 0
  while j lt 7
    let tbegin[j+1] = tbegin[j] + 0.1n + 7.5/(0.85*fprev[j])
    let j = j + 1
  end
  let tend = tbegin[7]
  let tstep = 1/(42*ffast)
  let vpwl = vector(30)
  let vpwl[1] = levels[0]
  let j = 0
  while j lt 7
    let i0 = 2 + 4*j
    let vpwl[i0] = tbegin[j]
    let vpwl[i0+1] = levels[j]
    let vpwl[i0+2] = tbegin[j+1] - 10p
    let vpwl[i0+3] = levels[j]
    let j = j + 1
  end
  alter @Vc[pwl] = vpwl
  tran $&tstep $&tend 0 $&tstep uic
  set tp = "$curplot"
  let flevel = vector(7)
  let ilevel = vector(7)
  let n = 0
  while n lt 7
    let td = tbegin[n] + 0.1n + 1.5/(0.85*fprev[n])
    meas tran tcycles trig v(xvco.n3) val=0.12 td=$&td rise=1 targ v(xvco.n3) val=0.12 td=$&td rise=6
    let flevel[n] = 5/tcycles
    meas tran tfirst when v(xvco.n3)=0.12 td=$&td rise=1
    let tw = tfirst + tcycles
    meas tran ivc avg i(Vc) from=$&tfirst to=$&tw
    let ilevel[n] = ivc
    if n eq 0
      meas tran isupply avg i(Vdd) from=$&tfirst to=$&tw
      let pwr = -isupply*vsup
    end
    let n = n + 1
  end
  setplot const
  let k0 = band*7
  let j = 0
  while j lt 7
    let freq[k0+j] = {$tp}.flevel[j]
    let leak[k0+j] = {$tp}.ilevel[j]
    let j = j + 1
  end
  let power[band] = {$tp}.pwr
  destroy $tp
  let j = 0
  while j lt 7
    let fprev[j] = freq[k0+j]
    let j = j + 1
  end
  let ffast = freq[k0+1]
  let band = band + 1
end

* figures
setplot const
let fmin_ghz = vecmin(freq)/1e9
let fmax_ghz = vecmax(freq)/1e9
let leak_na = vecmax(abs(leak))*1e9
let overlap_min_pct = 1e3
let step_max_pct = 0
let kvco_min_ghz_per_v = 1e3
let kvco_max_ghz_per_v = 0
let kvco_lock_min_ghz_per_v = 1e3
let kvco_lock_max_ghz_per_v = 0
let reach_up_min_pct = 1e3
let reach_down_min_pct = 1e3
let order = vector(7)
let order[0] = 1
let order[1] = 2
let order[2] = 3
let order[3] = 0
let order[4] = 4
let order[5] = 5
let order[6] = 6
let best = 1e12
let ring_power_mw = 0
let band = 0
while band lt 16
  let k0 = band*7
  let fpre = freq[k0]
  let fhigh = freq[k0+1]
  let flow = freq[k0+6]
  let f25 = freq[k0+3]
  let f35 = freq[k0+4]

  * slope at vpre of the parabola through 0.25 V, vpre and 0.35 V
  let x0 = 0.25
  let x1 = vpre_v
  let x2 = 0.35
  let kvco = (f25*(x1-x2)/((x0-x1)*(x0-x2)) + fpre*(2*x1-x0-x2)/((x1-x0)*(x1-x2)) + f35*(x1-x0)/((x2-x0)*(x2-x1)))/1e9
  let kmag = abs(kvco)
  if kmag lt kvco_min_ghz_per_v
    let kvco_min_ghz_per_v = kmag
  end
  if kmag gt kvco_max_ghz_per_v
    let kvco_max_ghz_per_v = kmag
  end

  * slopes between neighbouring levels of a band that a lock at 4 to 6 GHz can use
  if fhigh gt 4e9
    if flow lt 6e9
      let j = 0
      while j lt 6
        let a = order[j]
        let b = order[j+1]
        let slope = abs(freq[k0+b] - freq[k0+a])/(levels[b] - levels[a])/1e9
        if slope lt kvco_lock_min_ghz_per_v
          let kvco_lock_min_ghz_per_v = slope
        end
        if slope gt kvco_lock_max_ghz_per_v
          let kvco_lock_max_ghz_per_v = slope
        end
        let j = j + 1
      end
    end
  end

  let up = (fhigh - fpre)/fpre*100
  let down = (fpre - flow)/fpre*100
  if up lt reach_up_min_pct
    let reach_up_min_pct = up
  end
  if down lt reach_down_min_pct
    let reach_down_min_pct = down
  end
  let distance = abs(fpre - 5e9)
  if distance lt best
    let best = distance
    let ring_power_mw = power[band]*1e3
  end
  if band lt 15
    let fnext_pre = freq[k0+7]
    let fnext_high = freq[k0+8]
    let fnext_low = freq[k0+13]
    let narrow = fhigh - flow
    if fnext_high - fnext_low lt narrow
      let narrow = fnext_high - fnext_low
    end
    let overlap = (fnext_high - flow)/narrow*100
    if overlap lt overlap_min_pct
      let overlap_min_pct = overlap
    end
    let step = (fpre - fnext_pre)/fpre*100
    if step gt step_max_pct
      let step_max_pct = step
    end
  end
  let fpre_ghz = fpre/1e9
  if band lt 10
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
echo "kvco_lock_min_ghz_per_v = $&kvco_lock_min_ghz_per_v"
echo "kvco_lock_max_ghz_per_v = $&kvco_lock_max_ghz_per_v"
echo "reach_up_min_pct = $&reach_up_min_pct"
echo "reach_down_min_pct = $&reach_down_min_pct"
echo "leak_na = $&leak_na"
echo "ring_power_mw = $&ring_power_mw"

* tuning curves for the plots, one line a band and level (band, vctrl in V, frequency in GHz)
let band = 0
while band lt 16
  let j = 0
  while j lt 7
    let lv = levels[j]
    let fv = freq[band*7+j]/1e9
    echo "tuning $&band $&lv $&fv"
    let j = j + 1
  end
  let band = band + 1
end
echo "cuyclock_run_finished = 1"
.endc
.end
