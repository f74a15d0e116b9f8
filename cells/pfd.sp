.subckt pfd_inv in out vdd vss
Nn out in vss vss nmos_lvt nfin=2
Np out in vdd vdd pmos_lvt nfin=2
.ends pfd_inv

* x precharges while clk is low. yb falls on the rising edge and holds
* until rst pulls x low, so a long clk high phase cannot retrigger it.
.subckt pfd_half clk rst yb vdd vss
Np1 m rst vdd vdd pmos_lvt nfin=2
Np2 x clk m vdd pmos_lvt nfin=2
Nn1 x rst vss vss nmos_lvt nfin=1 $ no contention, p1 is off
Np3 yb x vdd vdd pmos_lvt nfin=2
Nn2 yb clk k vss nmos_lvt nfin=2
Nn3 k x vss vss nmos_lvt nfin=2
Cw_m m vss {cwire}
Cw_x x vss {cwire}
Cw_k k vss {cwire}
.ends pfd_half

.subckt pfd ref_in div en up upb dn dnb vdd vss
* input receivers
Xr1 ref_in ref1 vdd vss pfd_inv
Xr2 ref1 refc vdd vss pfd_inv
Xd1 div div1 vdd vss pfd_inv
Xd2 div1 divc vdd vss pfd_inv

Xhu refc rst ybu vdd vss pfd_half
Xhd divc rst ybd vdd vss pfd_half

* reset: rst0 = not((ybu or ybd) and en)
Nrp1 rs1 ybu vdd vdd pmos_lvt nfin=2
Nrp2 rst0 ybd rs1 vdd pmos_lvt nfin=2
Nrp3 rst0 en vdd vdd pmos_lvt nfin=1
Nrn1 rs2 ybu vss vss nmos_lvt nfin=1
Nrn2 rs2 ybd vss vss nmos_lvt nfin=1
Nrn3 rst0 en rs2 vss nmos_lvt nfin=1

* reset delay, sets the pulse width for the dead zone
Nrdn1 rst1 rst0 vss vss nmos_lvt nfin=1
Nrdp1 rst1 rst0 vdd vdd pmos_lvt nfin=1
Nrdn2 rst rst1 vss vss nmos_lvt nfin=1
Nrdp2 rst rst1 vdd vdd pmos_lvt nfin=1
Cdly rst1 vss {0.6f*cscale}

* outputs, complement through a pass gate to match the inverter delay
Nun up ybu vss vss nmos_lvt nfin=2
Nup up ybu vdd vdd pmos_lvt nfin=2
Ntun upb vdd ybu vss nmos_lvt nfin=1
Ntup upb vss ybu vdd pmos_lvt nfin=1
Ndn dn ybd vss vss nmos_lvt nfin=2
Ndp dn ybd vdd vdd pmos_lvt nfin=2
Ntdn dnb vdd ybd vss nmos_lvt nfin=1
Ntdp dnb vss ybd vdd pmos_lvt nfin=1

Cw_ref1 ref1 vss {cwire}
Cw_refc refc vss {cwire}
Cw_div1 div1 vss {cwire}
Cw_divc divc vss {cwire}
Cw_ybu ybu vss {cwire}
Cw_ybd ybd vss {cwire}
Cw_rst0 rst0 vss {cwire}
Cw_rst1 rst1 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rs2 rs2 vss {cwire}
.ends pfd
