.subckt duty_detector rep vp vn vdd vss

* mean of the replica
R_p rep vp {40k*rscale}
C_p vp vss {500f*cscale}

* half supply, same source impedance and time constant
R_t vdd vn {80k*rscale}
R_b vn vss {80k*rscale}
C_n vn vss {500f*cscale}
.ends duty_detector
