.subckt charge_pump up upb dn dnb n4 n3 n2 n1 n0 g2 g1 g0 pre cal vpre vcal iunit ibias vctrl vdd vss
* ratio dac, 0.5 ua per step of n
Nu iunit iunit vss vss nmos_lvt nfin=4 $ 0.5 ua per fin
Nb4 s4 iunit vss vss nmos_lvt nfin=16
Nb3 s3 iunit vss vss nmos_lvt nfin=8
Nb2 s2 iunit vss vss nmos_lvt nfin=4
Nb1 s1 iunit vss vss nmos_lvt nfin=2
Nb0 s0 iunit vss vss nmos_lvt nfin=1
Ns4 nsum n4 s4 vss nmos_lvt nfin=8 $ switches scaled with their bits
Ns3 nsum n3 s3 vss nmos_lvt nfin=4
Ns2 nsum n2 s2 vss nmos_lvt nfin=2
Ns1 nsum n1 s1 vss nmos_lvt nfin=1
Ns0 nsum n0 s0 vss nmos_lvt nfin=1
Npa nsum nsum vdd vdd pmos_lvt nfin=24

* gain dac, one leg of 24 x 2^((k-3)/4) fins picked by a switch tree
Npk0 d0 nsum vdd vdd pmos_lvt nfin=14
Npk1 d1 nsum vdd vdd pmos_lvt nfin=17
Npk2 d2 nsum vdd vdd pmos_lvt nfin=20
Npk3 d3 nsum vdd vdd pmos_lvt nfin=24
Npk4 d4 nsum vdd vdd pmos_lvt nfin=29
Npk5 d5 nsum vdd vdd pmos_lvt nfin=34
Npk6 d6 nsum vdd vdd pmos_lvt nfin=40
Npk7 d7 nsum vdd vdd pmos_lvt nfin=48
Ng0i g0b g0 vss vss nmos_lvt nfin=1
Ng0j g0b g0 vdd vdd pmos_lvt nfin=1
Ng1i g1b g1 vss vss nmos_lvt nfin=1
Ng1j g1b g1 vdd vdd pmos_lvt nfin=1
Ng2i g2b g2 vss vss nmos_lvt nfin=1
Ng2j g2b g2 vdd vdd pmos_lvt nfin=1
Nt00 e0 g0 d0 vdd pmos_lvt nfin=16 $ lvt, slvt switches leaked microamps into rd at 125 c
Nt01 e0 g0b d1 vdd pmos_lvt nfin=16
Nt02 e1 g0 d2 vdd pmos_lvt nfin=16
Nt03 e1 g0b d3 vdd pmos_lvt nfin=16
Nt04 e2 g0 d4 vdd pmos_lvt nfin=16
Nt05 e2 g0b d5 vdd pmos_lvt nfin=16
Nt06 e3 g0 d6 vdd pmos_lvt nfin=16
Nt07 e3 g0b d7 vdd pmos_lvt nfin=16
Nt10 f0 g1 e0 vdd pmos_lvt nfin=16
Nt11 f0 g1b e1 vdd pmos_lvt nfin=16
Nt12 f1 g1 e2 vdd pmos_lvt nfin=16
Nt13 f1 g1b e3 vdd pmos_lvt nfin=16
Nt20 rd g2 f0 vdd pmos_lvt nfin=16
Nt21 rd g2b f1 vdd pmos_lvt nfin=16

* sink reference, a quarter of the main source
* an amplifier holds the reference drain (rd) at nsum, so the gain legs work at the
* drain voltage of their diode and the ratios hold from 19 to 96 ua
Nra rd gref ra vss nmos_lvt nfin=12
Nrb ra gref vss vss nmos_lvt nfin=12
Nrt tr vbp vdd vdd pmos_lvt nfin=4
Nr1 o2x rd tr vdd pmos_slvt nfin=8
Nr2 gref nsum tr vdd pmos_slvt nfin=8
Nr3 o2x o2x vss vss nmos_slvt nfin=4
Nr4 gref o2x vss vss nmos_slvt nfin=4
Cr gref vss {20f*cscale}

* main sources, two fins in series for output resistance
Nmna ns gref mn vss nmos_lvt nfin=48
Nmnb mn gref vss vss nmos_lvt nfin=48
Nmpa ps vgp mp vdd pmos_lvt nfin=32 $ wider rings the replica loop at 19 ua
Nmpb mp vgp vdd vdd pmos_lvt nfin=32

* steering switches
Nswu vctrl up ns vss nmos_slvt nfin=16
Nswub vdum upb ns vss nmos_slvt nfin=16
Nswd vctrl dnb ps vdd pmos_slvt nfin=24
Nswdb vdum dn ps vdd pmos_slvt nfin=24

* replica branch at a quarter scale, switches held on
Nrna rn gref rna vss nmos_lvt nfin=12
Nrnb rna gref vss vss nmos_lvt nfin=12
Nrsn vrep vdd rn vss nmos_slvt nfin=4
Nrsp vrep vss rp vdd pmos_slvt nfin=6
Nrpa rp vgp rpa vdd pmos_lvt nfin=8
Nrpb rpa vgp vdd vdd pmos_lvt nfin=8

* tail bias from ibias
Nib ibias ibias vss vss nmos_lvt nfin=2
Nibm vbp ibias vss vss nmos_lvt nfin=2
Nibp vbp vbp vdd vdd pmos_lvt nfin=2

* matching amplifier, holds vrep at vctrl by trimming the source
Nqt tb vbp vdd vdd pmos_lvt nfin=2
Nq1 o1x vctrl tb vdd pmos_slvt nfin=8 $ weak inversion for input range up to 0.45 v
Nq2 o1 vrep tb vdd pmos_slvt nfin=8
Nq3 o1x o1x vss vss nmos_slvt nfin=4
Nq4 o1 o1x vss vss nmos_slvt nfin=4
Ncs vgp o1 vss vss nmos_slvt nfin=10
Npd1 vgp vgp pd vdd pmos_lvt nfin=2
Npd2 pd vgp vdd vdd pmos_lvt nfin=2
Cc o1 vss {0.5p*cscale}

* dummy follower, also the preset driver
* while pre is high it follows vpre, or vcal with cal, and senses vctrl so that
* the drop of the output pass gate is inside its loop
Npi preb pre vss vss nmos_lvt nfin=1
Npj preb pre vdd vdd pmos_lvt nfin=1
Nci calb cal vss vss nmos_lvt nfin=1
Ncj calb cal vdd vdd pmos_lvt nfin=1
Nsp1 vset calb vpre vss nmos_lvt nfin=1
Nsp2 vset cal vpre vdd pmos_lvt nfin=1
Nsc1 vset cal vcal vss nmos_lvt nfin=1
Nsc2 vset calb vcal vdd pmos_lvt nfin=1
Nin1 inp preb vctrl vss nmos_lvt nfin=1
Nin1p inp pre vctrl vdd pmos_lvt nfin=1
Nin2 inp pre vset vss nmos_lvt nfin=1
Nin2p inp preb vset vdd pmos_lvt nfin=1
Nfb1 fb preb vdum vss nmos_lvt nfin=1
Nfb1p fb pre vdum vdd pmos_lvt nfin=1
Nfb2 fb pre vctrl vss nmos_lvt nfin=1
Nfb2p fb preb vctrl vdd pmos_lvt nfin=1
Nat ta vbp vdd vdd pmos_lvt nfin=4
Nbs tbs vbp vdd vdd pmos_lvt nfin=12 $ tail boost for the preset
Nbe ta preb tbs vdd pmos_lvt nfin=12
Na1 a1 inp ta vdd pmos_slvt nfin=32 $ wide for a low vsg, so the tail keeps its headroom at vcal at ss
Na2 a2 fb ta vdd pmos_slvt nfin=32
Na3 a1 a1 vss vss nmos_lvt nfin=2
Na4 a2 a2 vss vss nmos_lvt nfin=2
Na5 vdum a1 vss vss nmos_lvt nfin=160 $ 80x mirrors set the preset's settling at ss, up to about 1.6 ma at ff
Na6 a6 a2 vss vss nmos_lvt nfin=2
Na7 a6 a6 vdd vdd pmos_lvt nfin=2
Na8 vdum a6 vdd vdd pmos_lvt nfin=160
Cdum vdum vss {0.2p*cscale}
Npo vctrl pre vdum vss nmos_slvt nfin=48
Npp vctrl preb vdum vdd pmos_slvt nfin=48

Cw_s4 s4 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_nsum nsum vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_g0b g0b vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g2b g2b vss {cwire}
Cw_gref gref vss {cwire}
Cw_rd rd vss {cwire}
Cw_tr tr vss {cwire}
Cw_o2x o2x vss {cwire}
Cw_ra ra vss {cwire}
Cw_ns ns vss {cwire}
Cw_mn mn vss {cwire}
Cw_ps ps vss {cwire}
Cw_mp mp vss {cwire}
Cw_vdum vdum vss {cwire}
Cw_rn rn vss {cwire}
Cw_rna rna vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_rp rp vss {cwire}
Cw_rpa rpa vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_tb tb vss {cwire}
Cw_o1x o1x vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_vgp vgp vss {cwire}
Cw_pd pd vss {cwire}
Cw_preb preb vss {cwire}
Cw_calb calb vss {cwire}
Cw_vset vset vss {cwire}
Cw_inp inp vss {cwire}
Cw_fb fb vss {cwire}
Cw_ta ta vss {cwire}
Cw_tbs tbs vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a6 a6 vss {cwire}
.ends charge_pump
