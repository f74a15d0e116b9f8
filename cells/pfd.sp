.subckt pfd_inv in out vdd vss
Nn out in vss vss nmos_lvt nfin=2
Np out in vdd vdd pmos_lvt nfin=2
.ends pfd_inv

.subckt pfd_inv1 in out vdd vss
Nn out in vss vss nmos_lvt nfin=1
Np out in vdd vdd pmos_lvt nfin=1
.ends pfd_inv1

.subckt pfd_nor in1 in2 out vdd vss
Np1 s in1 vdd vdd pmos_lvt nfin=2
Np2 out in2 s vdd pmos_lvt nfin=2
Nn1 out in1 vss vss nmos_lvt nfin=1
Nn2 out in2 vss vss nmos_lvt nfin=1
Cw_s s vss {cwire}
.ends pfd_nor

* x precharges while clk is low. yb falls on the rising edge and holds
* until rst pulls x low, so a long clk high phase cannot retrigger it.
* The dynamic nodes carry storage capacitors. With wire capacitance alone the
* clock and reset edges kicked them past the rails and a 5 ps step failed.
.subckt pfd_half clk rst yb vdd vss
Np1 m rst vdd vdd pmos_lvt nfin=2
Np2 x clk m vdd pmos_lvt nfin=2
Nn1 x rst vss vss nmos_lvt nfin=4
Np3 yb x vdd vdd pmos_lvt nfin=4
Nn2 yb clk k vss nmos_lvt nfin=3
Nn3 k x vss vss nmos_lvt nfin=3
Cx x vss {0.1f*cscale}
Cm m vss {0.3f*cscale}
Ck k vss {0.3f*cscale}
Cw_m m vss {cwire}
Cw_x x vss {cwire}
Cw_k k vss {cwire}
.ends pfd_half

.subckt pfd ref_in div en up upb dn dnb slip vdd vss
* input receivers
Xr1 ref_in ref1 vdd vss pfd_inv
Xr2 ref1 refc vdd vss pfd_inv
Xd1 div div1 vdd vss pfd_inv
Xd2 div1 divc vdd vss pfd_inv

Xhu refc rst ybu vdd vss pfd_half
Xhd divc rst ybd vdd vss pfd_half

* reset: rst0 = not((ybu or ybd) and en)
Nrp1 rs1 ybu vdd vdd pmos_lvt nfin=3
Nrp2 rst0 ybd rs1 vdd pmos_lvt nfin=3
Nrp3 rst0 en vdd vdd pmos_lvt nfin=1
Nrn1 rs2 ybu vss vss nmos_lvt nfin=1
Nrn2 rs2 ybd vss vss nmos_lvt nfin=1
Nrn3 rst0 en rs2 vss nmos_lvt nfin=1
Crs1 rs1 vss {0.3f*cscale}
Crs2 rs2 vss {0.3f*cscale}

* reset delay
* rdly into a gate sets about 17 ps of the pulse. It moves only with rscale,
* which keeps the pulse within 30 to 60 ps where gate delays alone spread 1.9 times.
Nrdn1 rst0b rst0 vss vss nmos_lvt nfin=2
Nrdp1 rst0b rst0 vdd vdd pmos_lvt nfin=2
Rdly rst0b rst1 {40k*rscale}
Nrdn2 rst rst1 vss vss nmos_lvt nfin=2
Nrdp2 rst rst1 vdd vdd pmos_lvt nfin=2

* outputs
* a buffer keeps the pump's switch gates off yb, the complement goes through a
* pass gate to match the inverter delay
Xou1 ybu nu vdd vss pfd_inv
Xou2 nu ybu2 vdd vss pfd_inv
Nun up ybu2 vss vss nmos_lvt nfin=4
Nup up ybu2 vdd vdd pmos_lvt nfin=4
Ntun upb vdd ybu2 vss nmos_lvt nfin=2
Ntup upb vss ybu2 vdd pmos_lvt nfin=2
Xod1 ybd nd vdd vss pfd_inv
Xod2 nd ybd2 vdd vss pfd_inv
Ndn dn ybd2 vss vss nmos_lvt nfin=4
Ndp dn ybd2 vdd vdd pmos_lvt nfin=4
Ntdn dnb vdd ybd2 vss nmos_lvt nfin=2
Ntdp dnb vss ybd2 vdd pmos_lvt nfin=2

* phase error pulse, peb low while up and dn differ
Nx1 peb up xa vss nmos_lvt nfin=1
Nx2 xa dnb vss vss nmos_lvt nfin=1
Nx3 peb dn xb vss nmos_lvt nfin=1
Nx4 xb upb vss vss nmos_lvt nfin=1
Nx5 xc up vdd vdd pmos_lvt nfin=1
Nx6 xc dnb vdd vdd pmos_lvt nfin=1
Nx7 peb dn xc vdd pmos_lvt nfin=1
Nx8 peb upb xc vdd pmos_lvt nfin=1

* width discriminator and flag
* set needs peb and its delayed copy low together, so only an error pulse
* longer than the rpe delay (about 50 ps) sets the flag
Xpe peb pe vdd vss pfd_inv1
Rpe pe ped {100k*rscale}
Xpd ped pedb vdd vss pfd_inv
Xset peb pedb set vdd vss pfd_nor
Xl1 clr flagb flag vdd vss pfd_nor
Xl2 set flag flagb vdd vss pfd_nor

* clocks from the received reference
* ckd loads div1 like ckn loads ref1, so both paths keep the same delay
Xc0 ref1 ckn vdd vss pfd_inv1
Xc0d div1 ckd vdd vss pfd_inv1
Xc1 ckn ck vdd vss pfd_inv1

* clear pulse after the falling reference edge, once the register has sampled the flag
Xc2 ckn cd1 vdd vss pfd_inv1
Xc3 cd1 cd2 vdd vss pfd_inv1
Xc4 cd2 cd3 vdd vss pfd_inv1
Rclr cd3 cd4 {60k*rscale}
Xc5 cd4 cd5 vdd vss pfd_inv1
Xc6 cd5 cd6 vdd vss pfd_inv1
Xclr cd2 cd6 clr vdd vss pfd_nor

* slip register, master transparent while the reference is high
Nm1 m1 flag vdd vdd pmos_lvt nfin=1
Nm2 mb ck m1 vdd pmos_lvt nfin=1
Nm3 mb ckn m3 vss nmos_lvt nfin=1
Nm4 m3 flag vss vss nmos_lvt nfin=1
Xm5 mb ma vdd vss pfd_inv1
Nm6 m6 ma vdd vdd pmos_lvt nfin=1
Nm7 mb ckn m6 vdd pmos_lvt nfin=1
Nm8 mb ck m8 vss nmos_lvt nfin=1
Nm9 m8 ma vss vss nmos_lvt nfin=1
Ns1 s1 mb vdd vdd pmos_lvt nfin=1
Ns2 sq ckn s1 vdd pmos_lvt nfin=1
Ns3 sq ck s3 vss nmos_lvt nfin=1
Ns4 s3 mb vss vss nmos_lvt nfin=1
Xs5 sq sb vdd vss pfd_inv1
Ns6 s6 sb vdd vdd pmos_lvt nfin=1
Ns7 sq ck s6 vdd pmos_lvt nfin=1
Ns8 sq ckn s8 vss nmos_lvt nfin=1
Ns9 s8 sb vss vss nmos_lvt nfin=1
Xso sb slip vdd vss pfd_inv

Cw_ref1 ref1 vss {cwire}
Cw_refc refc vss {cwire}
Cw_div1 div1 vss {cwire}
Cw_divc divc vss {cwire}
Cw_ybu ybu vss {cwire}
Cw_ybd ybd vss {cwire}
Cw_nu nu vss {cwire}
Cw_nd nd vss {cwire}
Cw_ybu2 ybu2 vss {cwire}
Cw_ybd2 ybd2 vss {cwire}
Cw_rst0 rst0 vss {cwire}
Cw_rst0b rst0b vss {cwire}
Cw_rst1 rst1 vss {cwire}
Cw_rst rst vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rs2 rs2 vss {cwire}
Cw_peb peb vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_xc xc vss {cwire}
Cw_pe pe vss {cwire}
Cw_ped ped vss {cwire}
Cw_pedb pedb vss {cwire}
Cw_set set vss {cwire}
Cw_flag flag vss {cwire}
Cw_flagb flagb vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ck ck vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_cd3 cd3 vss {cwire}
Cw_cd4 cd4 vss {cwire}
Cw_cd5 cd5 vss {cwire}
Cw_cd6 cd6 vss {cwire}
Cw_clr clr vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_mb mb vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_ma ma vss {cwire}
Cw_m6 m6 vss {cwire}
Cw_m8 m8 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_sq sq vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_sb sb vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s8 s8 vss {cwire}
.ends pfd
