.subckt ring_vco vctrl band3 band2 band1 band0 en ring vdd vss

* enable inverter
Nenp enb en vdd vdd pmos_lvt nfin=2
Nenn enb en vss vss nmos_lvt nfin=2

* header
Nhead vs enb vdd vdd pmos_lvt nfin=900 $ low drop at full ring current

* fixed current
* at a fixed current the ring runs faster when hot, so the always-on share falls with temperature.
* The gate-grounded stack is held by mobility at this overdrive and sets that slope.
Rfix vs vr {11338*rscale}
Ncold1 cm vss vs vdd pmos_slvt nfin=35 $ sets the drift, 1 fin moves it about 0.2 %
Ncold2 vr vss cm vdd pmos_slvt nfin=35

* legs that the band code removes, weighted 1, 2, 4 and 8, so the current falls as the bank grows
Rfast0 vs fa0 {9340*rscale} $ under twice Rfast1, for the rounded fins of the other bit 0 legs
Nfast0 vr band0 fa0 vdd pmos_lvt nfin=40 $ switch, small beside its resistor
Rfast1 vs fa1 {4862*rscale}
Nfast1 vr band1 fa1 vdd pmos_lvt nfin=80
Rfast2 vs fa2 {2431*rscale}
Nfast2 vr band2 fa2 vdd pmos_lvt nfin=160
Rfast3 vs fa3 {1215*rscale}
Nfast3 vr band3 fa3 vdd pmos_lvt nfin=320
Rg1 vdd vg {400k*rscale} $ vg at 3/7 of vdd, the level of vpre
Rg2 vg vss {300k*rscale}
Rw0 vs wr0 {8575*rscale}
Nw0a wm0 vg wr0 vdd pmos_slvt nfin=1
Nw0b wd0 vg wm0 vdd pmos_slvt nfin=1
Nws0 vr band0 wd0 vdd pmos_lvt nfin=4
Rw1 vs wr1 {4287*rscale}
Nw1a wm1 vg wr1 vdd pmos_slvt nfin=3
Nw1b wd1 vg wm1 vdd pmos_slvt nfin=3
Nws1 vr band1 wd1 vdd pmos_lvt nfin=12
Rw2 vs wr2 {2144*rscale}
Nw2a wm2 vg wr2 vdd pmos_slvt nfin=6
Nw2b wd2 vg wm2 vdd pmos_slvt nfin=6
Nws2 vr band2 wd2 vdd pmos_lvt nfin=24
Rw3 vs wr3 {1072*rscale}
Nw3a wm3 vg wr3 vdd pmos_slvt nfin=12
Nw3b wd3 vg wm3 vdd pmos_slvt nfin=12
Nws3 vr band3 wd3 vdd pmos_lvt nfin=48

* v-to-i
* the switched legs are on in the same bands as the fixed legs
Rtb vs tb {138*rscale}
Ntb1 tbm vctrl tb vdd pmos_slvt nfin=56 $ base leg, on in every band
Ntb2 vr vctrl tbm vdd pmos_slvt nfin=56 $ stacked for flicker
Rt0 vs tr0 {2504*rscale}
Nt0a tm0 vctrl tr0 vdd pmos_slvt nfin=2
Nt0b td0 vctrl tm0 vdd pmos_slvt nfin=2
Nts0 vr band0 td0 vdd pmos_lvt nfin=8 $ switch, small beside its leg
Rt1 vs tr1 {1252*rscale}
Nt1a tm1 vctrl tr1 vdd pmos_slvt nfin=5
Nt1b td1 vctrl tm1 vdd pmos_slvt nfin=5
Nts1 vr band1 td1 vdd pmos_lvt nfin=20
Rt2 vs tr2 {626*rscale}
Nt2a tm2 vctrl tr2 vdd pmos_slvt nfin=10
Nt2b td2 vctrl tm2 vdd pmos_slvt nfin=10
Nts2 vr band2 td2 vdd pmos_lvt nfin=40
Rt3 vs tr3 {313*rscale}
Nt3a tm3 vctrl tr3 vdd pmos_slvt nfin=19
Nt3b td3 vctrl tm3 vdd pmos_slvt nfin=19
Nts3 vr band3 td3 vdd pmos_lvt nfin=76

* ring
* two-high stacks of slvt fins, wide enough that vr stays near 0.35 V at 1.6 mA
Np0a n1 n3 pm0 vdd pmos_slvt nfin=720
Np0b pm0 n3 vr vdd pmos_slvt nfin=720
Nn0a n1 n3 nm0 vss nmos_slvt nfin=540
Nn0b nm0 n3 vss vss nmos_slvt nfin=540
Np1a n2 n1 pm1 vdd pmos_slvt nfin=720
Np1b pm1 n1 vr vdd pmos_slvt nfin=720
Nn1a n2 n1 nm1 vss nmos_slvt nfin=540
Nn1b nm1 n1 vss vss nmos_slvt nfin=540
Np2a n3 n2 pm2 vdd pmos_slvt nfin=720
Np2b pm2 n2 vr vdd pmos_slvt nfin=720
Nn2a n3 n2 nm2 vss nmos_slvt nfin=540
Nn2b nm2 n2 vss vss nmos_slvt nfin=540
Nstop n3 enb vss vss nmos_lvt nfin=2 $ parks the ring with n3 low

* band bank
Cb0 n1 vss {53.5f*cscale}
Cs00 n1 bp00 {10.9f*cscale}
Ns00 bp00 band0 vss vss nmos_lvt nfin=19
Cs01 n1 bp01 {21.8f*cscale}
Ns01 bp01 band1 vss vss nmos_lvt nfin=38
Cs02 n1 bp02 {43.7f*cscale}
Ns02 bp02 band2 vss vss nmos_lvt nfin=76
Cs03 n1 bp03 {87.4f*cscale}
Ns03 bp03 band3 vss vss nmos_lvt nfin=153
Cb1 n2 vss {53.5f*cscale}
Cs10 n2 bp10 {10.9f*cscale}
Ns10 bp10 band0 vss vss nmos_lvt nfin=19
Cs11 n2 bp11 {21.8f*cscale}
Ns11 bp11 band1 vss vss nmos_lvt nfin=38
Cs12 n2 bp12 {43.7f*cscale}
Ns12 bp12 band2 vss vss nmos_lvt nfin=76
Cs13 n2 bp13 {87.4f*cscale}
Ns13 bp13 band3 vss vss nmos_lvt nfin=153
Cb2 n3 vss {53.5f*cscale}
Cs20 n3 bp20 {10.9f*cscale}
Ns20 bp20 band0 vss vss nmos_lvt nfin=19
Cs21 n3 bp21 {21.8f*cscale}
Ns21 bp21 band1 vss vss nmos_lvt nfin=38
Cs22 n3 bp22 {43.7f*cscale}
Ns22 bp22 band2 vss vss nmos_lvt nfin=76
Cs23 n3 bp23 {87.4f*cscale}
Ns23 bp23 band3 vss vss nmos_lvt nfin=153

* output buffer
* the ring swings only to vr, so the first inverter is ac coupled and biased at its own
* threshold through rfb. This also keeps the output duty near 50 %.
Cac n3 bi {15f*cscale}
Rfb o1 bi {100k*rscale}
Nob1p o1 bi vdd vdd pmos_lvt nfin=8
Nob1n o1 bi vss vss nmos_lvt nfin=6
Nhold o1 en vdd vdd pmos_lvt nfin=2 $ output low while disabled
Nob2p ring o1 vdd vdd pmos_lvt nfin=16 $ drives prescaler and corrector inputs
Nob2n ring o1 vss vss nmos_lvt nfin=12

* wire loads
Cw_enb enb vss {cwire}
Cw_vs vs vss {cwire_fast}
Cw_vr vr vss {cwire_fast}
Cw_cm cm vss {cwire_fast}
Cw_fa0 fa0 vss {cwire_fast}
Cw_fa1 fa1 vss {cwire_fast}
Cw_fa2 fa2 vss {cwire_fast}
Cw_fa3 fa3 vss {cwire_fast}
Cw_vg vg vss {cwire_fast}
Cw_wr0 wr0 vss {cwire_fast}
Cw_wm0 wm0 vss {cwire_fast}
Cw_wd0 wd0 vss {cwire_fast}
Cw_wr1 wr1 vss {cwire_fast}
Cw_wm1 wm1 vss {cwire_fast}
Cw_wd1 wd1 vss {cwire_fast}
Cw_wr2 wr2 vss {cwire_fast}
Cw_wm2 wm2 vss {cwire_fast}
Cw_wd2 wd2 vss {cwire_fast}
Cw_wr3 wr3 vss {cwire_fast}
Cw_wm3 wm3 vss {cwire_fast}
Cw_wd3 wd3 vss {cwire_fast}
Cw_tb tb vss {cwire_fast}
Cw_tbm tbm vss {cwire_fast}
Cw_tr0 tr0 vss {cwire_fast}
Cw_tm0 tm0 vss {cwire_fast}
Cw_td0 td0 vss {cwire_fast}
Cw_tr1 tr1 vss {cwire_fast}
Cw_tm1 tm1 vss {cwire_fast}
Cw_td1 td1 vss {cwire_fast}
Cw_tr2 tr2 vss {cwire_fast}
Cw_tm2 tm2 vss {cwire_fast}
Cw_td2 td2 vss {cwire_fast}
Cw_tr3 tr3 vss {cwire_fast}
Cw_tm3 tm3 vss {cwire_fast}
Cw_td3 td3 vss {cwire_fast}
Cw_n1 n1 vss {cwire_fast}
Cw_pm0 pm0 vss {cwire_fast}
Cw_nm0 nm0 vss {cwire_fast}
Cw_n2 n2 vss {cwire_fast}
Cw_pm1 pm1 vss {cwire_fast}
Cw_nm1 nm1 vss {cwire_fast}
Cw_n3 n3 vss {cwire_fast}
Cw_pm2 pm2 vss {cwire_fast}
Cw_nm2 nm2 vss {cwire_fast}
Cw_bp00 bp00 vss {cwire_fast}
Cw_bp01 bp01 vss {cwire_fast}
Cw_bp02 bp02 vss {cwire_fast}
Cw_bp03 bp03 vss {cwire_fast}
Cw_bp10 bp10 vss {cwire_fast}
Cw_bp11 bp11 vss {cwire_fast}
Cw_bp12 bp12 vss {cwire_fast}
Cw_bp13 bp13 vss {cwire_fast}
Cw_bp20 bp20 vss {cwire_fast}
Cw_bp21 bp21 vss {cwire_fast}
Cw_bp22 bp22 vss {cwire_fast}
Cw_bp23 bp23 vss {cwire_fast}
Cw_bi bi vss {cwire_fast}
Cw_o1 o1 vss {cwire_fast}
.ends
