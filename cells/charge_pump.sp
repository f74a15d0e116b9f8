.subckt charge_pump up upb dn dnb n4 n3 n2 n1 n0 g1 g0 pre vpre iunit ibias vctrl vdd vss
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
Npa nsum nsum vdd vdd pmos_lvt nfin=9 $ one fin over the dac sum trims icp to 40 ua

* gain dac, 0.75 + 0.5 g1 + 0.25 g0
Ng1i g1b g1 vss vss nmos_lvt nfin=1
Ng1j g1b g1 vdd vdd pmos_lvt nfin=1
Ng0i g0b g0 vss vss nmos_lvt nfin=1
Ng0j g0b g0 vdd vdd pmos_lvt nfin=1
Npg2 gref nsum vdd vdd pmos_lvt nfin=6
Npg1 t1 nsum vdd vdd pmos_lvt nfin=4
Npg0 t0 nsum vdd vdd pmos_lvt nfin=2
Nsg1 gref g1b t1 vdd pmos_lvt nfin=2
Nsg0 gref g0b t0 vdd pmos_lvt nfin=1

* sink reference, a quarter of the main source
Nra gref gref ra vss nmos_lvt nfin=6
Nrb ra gref vss vss nmos_lvt nfin=6

* main sources, two fins in series for output resistance
Nmna ns gref mn vss nmos_lvt nfin=24
Nmnb mn gref vss vss nmos_lvt nfin=24
Nmpa ps vgp mp vdd pmos_lvt nfin=32
Nmpb mp vgp vdd vdd pmos_lvt nfin=32

* steering switches
Nswu vctrl up ns vss nmos_slvt nfin=8
Nswub vdum upb ns vss nmos_slvt nfin=8
Nswd vctrl dnb ps vdd pmos_slvt nfin=12
Nswdb vdum dn ps vdd pmos_slvt nfin=12

* replica branch at a quarter scale, switches held on
Nrna rn gref rna vss nmos_lvt nfin=6
Nrnb rna gref vss vss nmos_lvt nfin=6
Nrsn vrep vdd rn vss nmos_slvt nfin=2
Nrsp vrep vss rp vdd pmos_slvt nfin=3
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
Ncs vgp o1 vss vss nmos_slvt nfin=10 $ same density as nq3 at code 20
Npd1 vgp vgp pd vdd pmos_lvt nfin=2
Npd2 pd vgp vdd vdd pmos_lvt nfin=2
Cc o1 vss {0.5p*cscale}

* dummy follower, also the preset driver
Npi preb pre vss vss nmos_lvt nfin=1
Npj preb pre vdd vdd pmos_lvt nfin=1
Nin1 inp preb vctrl vss nmos_lvt nfin=1
Nin2 inp pre vpre vss nmos_lvt nfin=1
Nat ta vbp vdd vdd pmos_lvt nfin=4
Nbs tbs vbp vdd vdd pmos_lvt nfin=16 $ tail boost for the preset
Nbe ta preb tbs vdd pmos_lvt nfin=4
Na1 a1 inp ta vdd pmos_slvt nfin=8
Na2 a2 vdum ta vdd pmos_slvt nfin=8
Na3 a1 a1 vss vss nmos_lvt nfin=1
Na4 a2 a2 vss vss nmos_lvt nfin=1
Na5 vdum a1 vss vss nmos_lvt nfin=40 $ 40x mirrors, 800 ua at most in preset
Na6 a6 a2 vss vss nmos_lvt nfin=1
Na7 a6 a6 vdd vdd pmos_lvt nfin=1
Na8 vdum a6 vdd vdd pmos_lvt nfin=40
Cdum vdum vss {0.2p*cscale}
Npo vctrl pre vdum vss nmos_slvt nfin=48 $ 100 ohm, both halves stay well off around 0.3 v
Npp vctrl preb vdum vdd pmos_slvt nfin=48

Cw_s4 s4 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_nsum nsum vss {cwire}
Cw_g1b g1b vss {cwire}
Cw_g0b g0b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_gref gref vss {cwire}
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
Cw_inp inp vss {cwire}
Cw_ta ta vss {cwire}
Cw_tbs tbs vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a6 a6 vss {cwire}
.ends charge_pump
