* loop_filter
.subckt loop_filter vctrl vtop pre vdd vss
R1 vctrl inner {2.7k*rscale}
C1 vtop inner {70p*cscale}
C2 vctrl vtop {1.6p*cscale}
Cw_inner inner vss {cwire}
Nsw vctrl pre inner vss nmos_slvt nfin=40
.ends loop_filter
