.subckt pulse_swallow pclk m2 m1 m0 s1 s0 mc div vdd vss

* main counter
* a johnson ring of three shortened to m states, legal states only in one or two cycles
* a1' = nor(a2 and (m1b or a1b), a3 and (m1 or m0)), a2' = a1, a3' = a2
* m2 is high for every legal ratio and is not decoded
xff1 pclk a2 m1b a1b a3 m1 m0 a1 vdd vss pulse_swallow_main_ff
xff2 pclk a1b a2 vdd vss pulse_swallow_ff
xff3 pclk a2b a3 vdd vss pulse_swallow_ff
xinv_a1 a1 a1b vdd vss pulse_swallow_inv
xinv_a2 a2 a2b vdd vss pulse_swallow_inv
xinv_m1 m1 m1b vdd vss pulse_swallow_inv

* swallow decode
* mc is high in s of the states 110, 011 and 001 (a2 a3, then a3, then a2 or a3)
* minimum fins, mc has three clock cycles to settle
Nmc_n1 mcb s1 xm1 vss nmos_lvt nfin=1
Nmc_n2 xm1 a3 vss vss nmos_lvt nfin=1
Nmc_n3 mcb s0 xm2 vss nmos_lvt nfin=1
Nmc_n4 xm2 a2 xm3 vss nmos_lvt nfin=1
Nmc_n5 xm3 a3 vss vss nmos_lvt nfin=1
Nmc_n6 xm3 s1 vss vss nmos_lvt nfin=1
Nmc_p1 xm4 s1 vdd vdd pmos_lvt nfin=1
Nmc_p2 xm4 a3 vdd vdd pmos_lvt nfin=1
Nmc_p3 mcb s0 xm4 vdd pmos_lvt nfin=1
Nmc_p4 mcb a2 xm4 vdd pmos_lvt nfin=1
Nmc_p5 xm5 a3 xm4 vdd pmos_lvt nfin=1
Nmc_p6 mcb s1 xm5 vdd pmos_lvt nfin=1
xinv_mc mcb mc vdd vss pulse_swallow_inv

* div retiming
* div is high for the pclk cycle after state 100. mc is low in state 100, so that
* cycle is always four clock cycles long. The flop output stays low between pulses,
* where a tspc output stage does not dip.
xff_div pclk a1b a2 divq vdd vss pulse_swallow_nor_ff
xbuf_div divq divb vdd vss pulse_swallow_inv
Ndiv_p div divb vdd vdd pmos_lvt nfin=2 $ pfd input and wire
Ndiv_n div divb vss vss nmos_lvt nfin=2

Cw_a1 a1 vss {cwire}
Cw_a1b a1b vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a2b a2b vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_m1b m1b vss {cwire}
Cw_mcb mcb vss {cwire}
Cw_xm1 xm1 vss {cwire}
Cw_xm2 xm2 vss {cwire}
Cw_xm3 xm3 vss {cwire}
Cw_xm4 xm4 vss {cwire}
Cw_xm5 xm5 vss {cwire}
Cw_divq divq vss {cwire}
Cw_divb divb vss {cwire}
.ends pulse_swallow

.subckt pulse_swallow_inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 $ one gate load
Nn y a vss vss nmos_lvt nfin=1
.ends pulse_swallow_inv

* tspc flip-flop, q = not d after the rising edge
* the output stage dips while q stays high, so its pmos outsizes the nmos stack
.subckt pulse_swallow_ff clk d q vdd vss
Np1a x1 d vdd vdd pmos_lvt nfin=1 $ input stage at minimum
Np1b n1 clk x1 vdd pmos_lvt nfin=1
Nn1 n1 d vss vss nmos_lvt nfin=1
Np2 n2 clk vdd vdd pmos_lvt nfin=1 $ precharge only
Nn2a n2 n1 y2 vss nmos_lvt nfin=2 $ fast discharge limits the dip
Nn2b y2 clk vss vss nmos_lvt nfin=2
Np3 q n2 vdd vdd pmos_lvt nfin=2
Nn3a q clk y3 vss nmos_lvt nfin=1
Nn3b y3 n2 vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
.ends pulse_swallow_ff

* tspc flip-flop with an and-or input stage
* q = nor(a and (b or c), d and (e or f)) after the rising edge
* the clock pmos sits next to n1, so that precharged stack nodes cannot share charge
* into n1 while the inputs move during the high phase
.subckt pulse_swallow_main_ff clk a b c d e f q vdd vss
Np1a x2 a vdd vdd pmos_lvt nfin=2 $ five-high pull-up stack
Np1b x3 b vdd vdd pmos_lvt nfin=2
Np1c x2 c x3 vdd pmos_lvt nfin=2
Np1d x1 d x2 vdd pmos_lvt nfin=2
Np1e x4 e x2 vdd pmos_lvt nfin=2
Np1f x1 f x4 vdd pmos_lvt nfin=2
Np1g n1 clk x1 vdd pmos_lvt nfin=2
Nn1a n1 a z1 vss nmos_lvt nfin=1
Nn1b z1 b vss vss nmos_lvt nfin=1
Nn1c z1 c vss vss nmos_lvt nfin=1
Nn1d n1 d z2 vss nmos_lvt nfin=1
Nn1e z2 e vss vss nmos_lvt nfin=1
Nn1f z2 f vss vss nmos_lvt nfin=1
Np2 n2 clk vdd vdd pmos_lvt nfin=1
Nn2a n2 n1 y2 vss nmos_lvt nfin=2
Nn2b y2 clk vss vss nmos_lvt nfin=2
Np3 q n2 vdd vdd pmos_lvt nfin=2
Nn3a q clk y3 vss nmos_lvt nfin=1
Nn3b y3 n2 vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
.ends pulse_swallow_main_ff

* tspc flip-flop with a nor input stage, q = nor(a, b) after the rising edge
.subckt pulse_swallow_nor_ff clk a b q vdd vss
Np1a x1 a vdd vdd pmos_lvt nfin=2 $ three-high pull-up stack
Np1b x2 b x1 vdd pmos_lvt nfin=2
Np1c n1 clk x2 vdd pmos_lvt nfin=2
Nn1a n1 a vss vss nmos_lvt nfin=1
Nn1b n1 b vss vss nmos_lvt nfin=1
Np2 n2 clk vdd vdd pmos_lvt nfin=1
Nn2a n2 n1 y2 vss nmos_lvt nfin=2
Nn2b y2 clk vss vss nmos_lvt nfin=2
Np3 q n2 vdd vdd pmos_lvt nfin=2
Nn3a q clk y3 vss nmos_lvt nfin=1
Nn3b y3 n2 vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_y3 y3 vss {cwire}
.ends pulse_swallow_nor_ff
