.subckt loop_filter vctrl vtop vdd vss
R1 vctrl mid {2.7k*rscale}
C1 mid vtop {70p*cscale}
C2 vctrl vtop {1.6p*cscale}
Cw_mid mid vss {cwire}
.ends loop_filter
