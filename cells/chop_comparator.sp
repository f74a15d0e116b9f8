.subckt chop_comparator vp vn swap clk dec vdd vss

* control inverters
Np_sw swapb swap vdd vdd pmos_lvt nfin=1
Nn_sw swapb swap vss vss nmos_lvt nfin=1
Np_ck clkb clk vdd vdd pmos_lvt nfin=1
Nn_ck clkb clk vss vss nmos_lvt nfin=1

* chop phase, static toggle on the falling edge of clk
* the output cross moves only after the latch has precharged both outputs
Np_t1 m1 clkb s3 vdd pmos_lvt nfin=1
Nn_t1 m1 clk s3 vss nmos_lvt nfin=1
Np_t2 m2 m1 vdd vdd pmos_lvt nfin=1
Nn_t2 m2 m1 vss vss nmos_lvt nfin=1
Np_t3 m3 m2 vdd vdd pmos_lvt nfin=1
Nn_t3 m3 m2 vss vss nmos_lvt nfin=1
Np_t4 m1 clk m3 vdd pmos_lvt nfin=1
Nn_t4 m1 clkb m3 vss nmos_lvt nfin=1
Np_t5 s1 clk m2 vdd pmos_lvt nfin=1
Nn_t5 s1 clkb m2 vss nmos_lvt nfin=1
Np_t6 chop s1 vdd vdd pmos_lvt nfin=1
Nn_t6 chop s1 vss vss nmos_lvt nfin=1
Np_t7 s3 chop vdd vdd pmos_lvt nfin=1
Nn_t7 s3 chop vss vss nmos_lvt nfin=1
Np_t8 s1 clkb s3 vdd pmos_lvt nfin=1
Nn_t8 s1 clk s3 vss nmos_lvt nfin=1

* input cross for swap, then for the chop phase
Nn_i1 a swapb vp vss nmos_lvt nfin=2
Nn_i2 a swap vn vss nmos_lvt nfin=2
Nn_i3 b swapb vn vss nmos_lvt nfin=2
Nn_i4 b swap vp vss nmos_lvt nfin=2
Nn_i5 ip s3 a vss nmos_lvt nfin=2
Nn_i6 ip chop b vss nmos_lvt nfin=2
Nn_i7 im s3 b vss nmos_lvt nfin=2
Nn_i8 im chop a vss nmos_lvt nfin=2

* strongarm latch, evaluates while clk is high
Nn_tail tail clk vss vss nmos_lvt nfin=4
Nn_in1 d1 ip tail vss nmos_lvt nfin=8 $ wide pair for a 1 mV decision
Nn_in2 d2 im tail vss nmos_lvt nfin=8
Nn_x1 o1 o2 d1 vss nmos_lvt nfin=2
Nn_x2 o2 o1 d2 vss nmos_lvt nfin=2
Np_x1 o1 o2 vdd vdd pmos_lvt nfin=2
Np_x2 o2 o1 vdd vdd pmos_lvt nfin=2
Np_p1 o1 clk vdd vdd pmos_lvt nfin=1
Np_p2 o2 clk vdd vdd pmos_lvt nfin=1
Np_p3 d1 clk vdd vdd pmos_lvt nfin=1
Np_p4 d2 clk vdd vdd pmos_lvt nfin=1

* output buffers keep the latch load equal on both sides
Np_b1 z1 o1 vdd vdd pmos_lvt nfin=1
Nn_b1 z1 o1 vss vss nmos_lvt nfin=1
Np_b2 z2 o2 vdd vdd pmos_lvt nfin=1
Nn_b2 z2 o2 vss vss nmos_lvt nfin=1

* output uncross
Np_u1 sb chop z1 vdd pmos_lvt nfin=1
Nn_u1 sb s3 z1 vss nmos_lvt nfin=1
Np_u2 sb s3 z2 vdd pmos_lvt nfin=1
Nn_u2 sb chop z2 vss nmos_lvt nfin=1
Np_u3 rb chop z2 vdd pmos_lvt nfin=1
Nn_u3 rb s3 z2 vss nmos_lvt nfin=1
Np_u4 rb s3 z1 vdd pmos_lvt nfin=1
Nn_u4 rb chop z1 vss nmos_lvt nfin=1

* sr latch holds dec between decisions
Np_l1 l1 rb vdd vdd pmos_lvt nfin=1
Np_l2 q qb l1 vdd pmos_lvt nfin=1
Nn_l1 q rb vss vss nmos_lvt nfin=1
Nn_l2 q qb vss vss nmos_lvt nfin=1
Np_l3 l2 sb vdd vdd pmos_lvt nfin=1
Np_l4 qb q l2 vdd pmos_lvt nfin=1
Nn_l3 qb sb vss vss nmos_lvt nfin=1
Nn_l4 qb q vss vss nmos_lvt nfin=1
Np_dec dec qb vdd vdd pmos_lvt nfin=1
Nn_dec dec qb vss vss nmos_lvt nfin=1

Cw_swapb swapb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_chop chop vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_ip ip vss {cwire}
Cw_im im vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_sb sb vss {cwire}
Cw_rb rb vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
.ends chop_comparator
