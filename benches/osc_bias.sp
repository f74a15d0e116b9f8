osc bench, bias_beta started on a supply ramp with the pump's diode loads

Vddb vddb 0 pwl(0 0 100n {vdd})
Xbias vddb iunit ibias vpre vcal vddb 0 bias_beta
Vmu iunit iunit_load 0
Nlu iunit_load iunit_load 0 0 nmos_lvt nfin=2
Vmb ibias ibias_load 0
Nlb ibias_load ibias_load 0 0 nmos_lvt nfin=2

* the run starts from zero with uic, so no operating point is solved with the start-up nodes floating
.control
set num_threads=1
set numdgt=10
tran 0.1n 400n 0 0.1n uic
meas tran iunit_end find i(Vmu) at=399n
meas tran ibias_end find i(Vmb) at=399n
meas tran vpre_end find v(vpre) at=399n
meas tran vcal_end find v(vcal) at=399n
let outside = abs(i(Vmu) - iunit_end) gt 0.05*iunit_end
let bias_start_ns = vecmax(time*outside)*1e9
let iunit_ua = iunit_end*1e6
let ibias_ua = ibias_end*1e6
echo "vpre_v = $&vpre_end"
echo "vcal_v = $&vcal_end"
echo "iunit_ua = $&iunit_ua"
echo "ibias_ua = $&ibias_ua"
echo "bias_start_ns = $&bias_start_ns"
echo "cuyclock_run_finished = 1"
.endc
.end
