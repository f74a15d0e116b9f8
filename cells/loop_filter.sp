.subckt loop_filter vctrl vtop pre vdd vss
* zero and integrator, crossover near 3.5 MHz at 4 GHz/V
R1 vctrl mid {2.7k*rscale}
C1 mid vtop {70p*cscale}
C2 vctrl vtop {1.6p*cscale} $ third pole near 38 mhz, against reference ripple

* switch across R1, closed while pre is high so that the preset drives C1 directly
Npi preb pre vss vss nmos_lvt nfin=1
Npj preb pre vdd vdd pmos_lvt nfin=1
Nsn vctrl pre mid vss nmos_slvt nfin=96 $ about 60 ohm, keeps C1 within a few mV of vctrl in preset
Nsp vctrl preb mid vdd pmos_slvt nfin=96

Cw_mid mid vss {cwire}
Cw_preb preb vss {cwire}
.ends loop_filter
