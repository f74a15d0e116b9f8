.subckt loop_filter vctrl vtop vdd vss
* zero and integrator, crossover near 3.5 MHz at 4 GHz/V
R1 vctrl mid {2.7k*rscale}
C1 mid vtop {70p*cscale}
C2 vctrl vtop {1.6p*cscale} $ third pole near 38 mhz, against reference ripple
Cw_mid mid vss {cwire}
.ends loop_filter
