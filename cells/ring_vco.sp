.subckt ring_vco vctrl band3 band2 band1 band0 en ring vdd vss

* enable and band inverters
Nenp enb en vdd vdd pmos_lvt nfin=2
Nenn enb en vss vss nmos_lvt nfin=2
Nbp0 bandb0 band0 vdd vdd pmos_lvt nfin=1
Nbn0 bandb0 band0 vss vss nmos_lvt nfin=1
Nbp1 bandb1 band1 vdd vdd pmos_lvt nfin=1
Nbn1 bandb1 band1 vss vss nmos_lvt nfin=1
Nbp2 bandb2 band2 vdd vdd pmos_lvt nfin=1
Nbn2 bandb2 band2 vss vss nmos_lvt nfin=1
Nbp3 bandb3 band3 vdd vdd pmos_lvt nfin=1
Nbn3 bandb3 band3 vss vss nmos_lvt nfin=1

* header
Nhead vs enb vdd vdd pmos_lvt nfin=900 $ low drop at full ring current

* fixed current
* the fast legs drop out as the band code rises, so the fixed current falls while the
* bank capacitance grows. This evens out the band steps near band 0.
Rfix vs vr {510*rscale}
Rfast0 vs fa0 {4330*rscale}
Nfast0 vr band0 fa0 vdd pmos_lvt nfin=12 $ switch, small beside its resistor
Rfast1 vs fa1 {2165*rscale}
Nfast1 vr band1 fa1 vdd pmos_lvt nfin=24
Rfast2 vs fa2 {1083*rscale}
Nfast2 vr band2 fa2 vdd pmos_lvt nfin=48
Rfast3 vs fa3 {541*rscale}
Nfast3 vr band3 fa3 vdd pmos_lvt nfin=96

* v-to-i tuning legs
* every leg is weighted like the bank capacitance it serves, which keeps Kvco in Hz/V flat
Rtb vs tb {227*rscale}
Ntb1 tbm vctrl tb vdd pmos_slvt nfin=120 $ base leg for the fixed capacitance
Ntb2 vr vctrl tbm vdd pmos_slvt nfin=120 $ stacked for flicker
Nts0 ts0 bandb0 vs vdd pmos_lvt nfin=8 $ switch, small beside the leg
Rt0 ts0 tr0 {7500*rscale}
Nt0a tm0 vctrl tr0 vdd pmos_slvt nfin=4
Nt0b vr vctrl tm0 vdd pmos_slvt nfin=4
Nts1 ts1 bandb1 vs vdd pmos_lvt nfin=16
Rt1 ts1 tr1 {3750*rscale}
Nt1a tm1 vctrl tr1 vdd pmos_slvt nfin=8
Nt1b vr vctrl tm1 vdd pmos_slvt nfin=8
Nts2 ts2 bandb2 vs vdd pmos_lvt nfin=32
Rt2 ts2 tr2 {1875*rscale}
Nt2a tm2 vctrl tr2 vdd pmos_slvt nfin=16
Nt2b vr vctrl tm2 vdd pmos_slvt nfin=16
Nts3 ts3 bandb3 vs vdd pmos_lvt nfin=64
Rt3 ts3 tr3 {938*rscale}
Nt3a tm3 vctrl tr3 vdd pmos_slvt nfin=32
Nt3b vr vctrl tm3 vdd pmos_slvt nfin=32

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
Cb0 n1 vss {48f*cscale}
Cs00 n1 bp00 {12f*cscale}
Ns00 bp00 band0 vss vss nmos_lvt nfin=21 $ switch pole above 10 GHz
Cs01 n1 bp01 {24f*cscale}
Ns01 bp01 band1 vss vss nmos_lvt nfin=42
Cs02 n1 bp02 {48f*cscale}
Ns02 bp02 band2 vss vss nmos_lvt nfin=84
Cs03 n1 bp03 {96f*cscale}
Ns03 bp03 band3 vss vss nmos_lvt nfin=168
Cb1 n2 vss {48f*cscale}
Cs10 n2 bp10 {12f*cscale}
Ns10 bp10 band0 vss vss nmos_lvt nfin=21
Cs11 n2 bp11 {24f*cscale}
Ns11 bp11 band1 vss vss nmos_lvt nfin=42
Cs12 n2 bp12 {48f*cscale}
Ns12 bp12 band2 vss vss nmos_lvt nfin=84
Cs13 n2 bp13 {96f*cscale}
Ns13 bp13 band3 vss vss nmos_lvt nfin=168
Cb2 n3 vss {48f*cscale}
Cs20 n3 bp20 {12f*cscale}
Ns20 bp20 band0 vss vss nmos_lvt nfin=21
Cs21 n3 bp21 {24f*cscale}
Ns21 bp21 band1 vss vss nmos_lvt nfin=42
Cs22 n3 bp22 {48f*cscale}
Ns22 bp22 band2 vss vss nmos_lvt nfin=84
Cs23 n3 bp23 {96f*cscale}
Ns23 bp23 band3 vss vss nmos_lvt nfin=168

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
Cw_bandb0 bandb0 vss {cwire}
Cw_bandb1 bandb1 vss {cwire}
Cw_bandb2 bandb2 vss {cwire}
Cw_bandb3 bandb3 vss {cwire}
Cw_vs vs vss {cwire_fast}
Cw_vr vr vss {cwire_fast}
Cw_fa0 fa0 vss {cwire_fast}
Cw_fa1 fa1 vss {cwire_fast}
Cw_fa2 fa2 vss {cwire_fast}
Cw_fa3 fa3 vss {cwire_fast}
Cw_tb tb vss {cwire_fast}
Cw_tbm tbm vss {cwire_fast}
Cw_ts0 ts0 vss {cwire_fast}
Cw_ts1 ts1 vss {cwire_fast}
Cw_ts2 ts2 vss {cwire_fast}
Cw_ts3 ts3 vss {cwire_fast}
Cw_tr0 tr0 vss {cwire_fast}
Cw_tr1 tr1 vss {cwire_fast}
Cw_tr2 tr2 vss {cwire_fast}
Cw_tr3 tr3 vss {cwire_fast}
Cw_tm0 tm0 vss {cwire_fast}
Cw_tm1 tm1 vss {cwire_fast}
Cw_tm2 tm2 vss {cwire_fast}
Cw_tm3 tm3 vss {cwire_fast}
Cw_n1 n1 vss {cwire_fast}
Cw_n2 n2 vss {cwire_fast}
Cw_n3 n3 vss {cwire_fast}
Cw_pm0 pm0 vss {cwire_fast}
Cw_pm1 pm1 vss {cwire_fast}
Cw_pm2 pm2 vss {cwire_fast}
Cw_nm0 nm0 vss {cwire_fast}
Cw_nm1 nm1 vss {cwire_fast}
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
