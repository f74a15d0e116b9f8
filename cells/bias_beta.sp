.subckt bias_beta en iunit ibias vpre vcal vdd vss

* beta multiplier
Np1a pm1 pb vdd vdd pmos_lvt nfin=2 $ two-fin stacks for output resistance
Np1b pb pb pm1 vdd pmos_lvt nfin=2
Np2a pm2 pb vdd vdd pmos_lvt nfin=2
Np2b na pb pm2 vdd pmos_lvt nfin=2
Nn1 na na vss vss nmos_lvt nfin=1
Nn2 pb na ns vss nmos_lvt nfin=4 $ ratio 4 sets the delta vgs
Rs ns vss {30k*rscale}
* cpb and cna slow the regenerative start-up edge. Without them the trap time step
* collapses during a supply ramp.
Cpb pb vdd {100f*cscale}
Cna na vss {50f*cscale}

* start-up
Nsu pb su na vss nmos_lvt nfin=1
* the pull-up is fed from en, so start-up stays off while the bias is disabled
Nsup1 su vss sum vdd pmos_lvt nfin=1 $ weak stacked pull-up
Nsup2 sum vss en vdd pmos_lvt nfin=1
Nsdn su na vss vss nmos_lvt nfin=4 $ overrides pull-up once na rises

* power-down
Noffp pb en vdd vdd pmos_lvt nfin=1
Noffo gate en vdd vdd pmos_lvt nfin=1

* ibias output
Nbia ibm pb vdd vdd pmos_lvt nfin=2
Nbib ibias pb ibm vdd pmos_lvt nfin=2

* vdd/4 reference
Rr1 vdd vref {300k*rscale}
Rr2 vref vss {100k*rscale}

* amplifier
Nta tm pb vdd vdd pmos_lvt nfin=2
Ntb tail pb tm vdd pmos_lvt nfin=2
Nin1 gate vref tail vdd pmos_lvt nfin=8 $ subthreshold pair for headroom
Nin2 ld x tail vdd pmos_lvt nfin=8
Nld1a ld ld lm1 vss nmos_lvt nfin=1 $ stacked load for gain
Nld1b lm1 ld vss vss nmos_lvt nfin=1
Nld2a gate ld lm2 vss nmos_lvt nfin=1
Nld2b lm2 ld vss vss nmos_lvt nfin=1
Cc gate vdd {500f*cscale}

* unit current
* rvt keeps the amplifier output well below its tail node at ss
Nmoa mo gate vdd vdd pmos_rvt nfin=1
Nmob x gate mo vdd pmos_rvt nfin=1
Rset x vss {87.5k*rscale}
Nmua mu gate vdd vdd pmos_rvt nfin=1
Nmub iunit gate mu vdd pmos_rvt nfin=1

* vctrl preset and calibration levels, taps of one divider so that vcal - vpre is 3/14 of vdd
Rp1 vdd vcal {250k*rscale}
Rp2 vcal vpre {150k*rscale}
Rp3 vpre vss {300k*rscale}

* wire loads
Cw_pb pb vss {cwire}
Cw_na na vss {cwire}
Cw_ns ns vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_pm2 pm2 vss {cwire}
Cw_su su vss {cwire}
Cw_sum sum vss {cwire}
Cw_ibm ibm vss {cwire}
Cw_vref vref vss {cwire}
Cw_tm tm vss {cwire}
Cw_tail tail vss {cwire}
Cw_ld ld vss {cwire}
Cw_lm1 lm1 vss {cwire}
Cw_lm2 lm2 vss {cwire}
Cw_gate gate vss {cwire}
Cw_mo mo vss {cwire}
Cw_x x vss {cwire}
Cw_mu mu vss {cwire}
.ends
