.subckt prescaler45 clk mc pclk vdd vss

* divide by 4 or 5
* q1' = nor(q2, q3), q2' = q1, q3' = q2 and mc
xff1 clk q2b q3b q1b vdd vss prescaler45_nand_ff
xff2 clk q1b q2 vdd vss prescaler45_ff
xff3 clk q2 mc q3b vdd vss prescaler45_nand_ff

* odd inversion in the q1-q2 loop
Nq2b_p q2b q2 vdd vdd pmos_lvt nfin=2 $ drives ff1 and the pclk buffer
Nq2b_n q2b q2 vss vss nmos_lvt nfin=2

* pclk buffer
* pclk rises as q2 falls, so mc is sampled three clock cycles after the counters move
Nbuf1_p pbuf q2b vdd vdd pmos_lvt nfin=1 $ light load on the loop node
Nbuf1_n pbuf q2b vss vss nmos_lvt nfin=1
Nbuf2_p pclk pbuf vdd vdd pmos_lvt nfin=3 $ five counter clocks
Nbuf2_n pclk pbuf vss vss nmos_lvt nfin=3

Cw_q1b q1b vss {cwire_fast}
Cw_q2 q2 vss {cwire_fast}
Cw_q2b q2b vss {cwire_fast}
Cw_q3b q3b vss {cwire_fast}
Cw_pbuf pbuf vss {cwire_fast}
.ends prescaler45

* tspc flip-flop, q = not d after the rising edge
* the output stage dips while q stays high, so its pmos outsizes the nmos stack
.subckt prescaler45_ff clk d q vdd vss
Np1a x1 d vdd vdd pmos_lvt nfin=2 $ stacked pull-up
Np1b n1 clk x1 vdd pmos_lvt nfin=2
Nn1 n1 d vss vss nmos_lvt nfin=1
Np2 n2 clk vdd vdd pmos_lvt nfin=1 $ precharge only
Nn2a n2 n1 y2 vss nmos_lvt nfin=3 $ fast discharge limits the dip
Nn2b y2 clk vss vss nmos_lvt nfin=3
Np3 q n2 vdd vdd pmos_lvt nfin=3
Nn3a q clk y3 vss nmos_lvt nfin=1
Nn3b y3 n2 vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {cwire_fast}
Cw_n1 n1 vss {cwire_fast}
Cw_n2 n2 vss {cwire_fast}
Cw_y2 y2 vss {cwire_fast}
Cw_y3 y3 vss {cwire_fast}
.ends prescaler45_ff

* tspc flip-flop with a nand input stage, q = nand(a, b) after the rising edge
* the clock pmos sits next to n1 to keep charge on x1 out of n1 in the high phase
.subckt prescaler45_nand_ff clk a b q vdd vss
Np1a x1 a vdd vdd pmos_lvt nfin=2
Np1b x1 b vdd vdd pmos_lvt nfin=2
Np1c n1 clk x1 vdd pmos_lvt nfin=2
Nn1a n1 a z1 vss nmos_lvt nfin=2 $ stacked pull-down
Nn1b z1 b vss vss nmos_lvt nfin=2
Np2 n2 clk vdd vdd pmos_lvt nfin=1 $ precharge only
Nn2a n2 n1 y2 vss nmos_lvt nfin=3 $ fast discharge limits the dip
Nn2b y2 clk vss vss nmos_lvt nfin=3
Np3 q n2 vdd vdd pmos_lvt nfin=3
Nn3a q clk y3 vss nmos_lvt nfin=1
Nn3b y3 n2 vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {cwire_fast}
Cw_z1 z1 vss {cwire_fast}
Cw_n1 n1 vss {cwire_fast}
Cw_n2 n2 vss {cwire_fast}
Cw_y2 y2 vss {cwire_fast}
Cw_y3 y3 vss {cwire_fast}
.ends prescaler45_nand_ff
