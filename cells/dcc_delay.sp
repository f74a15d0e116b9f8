.subckt dcc_delay in code6 code5 code4 code3 code2 code1 code0 out vdd vss

Np_in n0 in vdd vdd pmos_lvt nfin=2
Nn_in n0 in vss vss nmos_lvt nfin=2

* codes above 64 lengthen the high phase and codes below shorten it
* each side is split over two stages, so no node loses its swing at 6 GHz
* the varactors are binary, one fin a step in each stage, but for the top shortening bits

* shortening stage 1, weak pull-up
Np_s1 xs1 n0 vdd vdd pmos_lvt nfin=1 $ weak, so the loads slow the rising edge
Nn_s1 xs1 n0 vss vss nmos_lvt nfin=3 $ strong, so the falling edge barely moves
Nvs1_0 sds0 xs1 sds0 vdd pmos_lvt nfin=1
Nvs1_1 sds1 xs1 sds1 vdd pmos_lvt nfin=2
Nvs1_2 sds2 xs1 sds2 vdd pmos_lvt nfin=4
Nvs1_3 sds3 xs1 sds3 vdd pmos_lvt nfin=9 $ bits 3 to 5 about 3 % above binary, for the reach at ff
Nvs1_4 sds4 xs1 sds4 vdd pmos_lvt nfin=17
Nvs1_5 sds5 xs1 sds5 vdd pmos_lvt nfin=33
Nvs1_u ts xs1 ts vdd pmos_lvt nfin=2 $ one step, so code 63 sits below 64
Np_rs1 ys1 xs1 vdd vdd pmos_lvt nfin=2
Nn_rs1 ys1 xs1 vss vss nmos_lvt nfin=2

* lengthening stage 1, weak pull-down
Np_l1 xl1 ys1 vdd vdd pmos_lvt nfin=3 $ strong, so the rising edge barely moves
Nn_l1 xl1 ys1 vss vss nmos_rvt nfin=1 $ weak rvt, step matches the other side
Nvl1_0 sdl0 xl1 sdl0 vss nmos_lvt nfin=1
Nvl1_1 sdl1 xl1 sdl1 vss nmos_lvt nfin=2
Nvl1_2 sdl2 xl1 sdl2 vss nmos_lvt nfin=4
Nvl1_3 sdl3 xl1 sdl3 vss nmos_lvt nfin=8
Nvl1_4 sdl4 xl1 sdl4 vss nmos_lvt nfin=16
Nvl1_5 sdl5 xl1 sdl5 vss nmos_lvt nfin=32
Np_rl1 yl1 xl1 vdd vdd pmos_lvt nfin=2
Nn_rl1 yl1 xl1 vss vss nmos_lvt nfin=2

* shortening stage 2, weak pull-up
Np_s2 xs2 yl1 vdd vdd pmos_lvt nfin=1 $ weak, so the loads slow the rising edge
Nn_s2 xs2 yl1 vss vss nmos_lvt nfin=3 $ strong, so the falling edge barely moves
Nvs2_0 sds0 xs2 sds0 vdd pmos_lvt nfin=1
Nvs2_1 sds1 xs2 sds1 vdd pmos_lvt nfin=2
Nvs2_2 sds2 xs2 sds2 vdd pmos_lvt nfin=4
Nvs2_3 sds3 xs2 sds3 vdd pmos_lvt nfin=8
Nvs2_4 sds4 xs2 sds4 vdd pmos_lvt nfin=16
Nvs2_5 sds5 xs2 sds5 vdd pmos_lvt nfin=33
Np_rs2 ys2 xs2 vdd vdd pmos_lvt nfin=2
Nn_rs2 ys2 xs2 vss vss nmos_lvt nfin=2

* lengthening stage 2, weak pull-down
Np_l2 xl2 ys2 vdd vdd pmos_lvt nfin=3 $ strong, so the rising edge barely moves
Nn_l2 xl2 ys2 vss vss nmos_rvt nfin=1 $ weak rvt, step matches the other side
Nvl2_0 sdl0 xl2 sdl0 vss nmos_lvt nfin=1
Nvl2_1 sdl1 xl2 sdl1 vss nmos_lvt nfin=2
Nvl2_2 sdl2 xl2 sdl2 vss nmos_lvt nfin=4
Nvl2_3 sdl3 xl2 sdl3 vss nmos_lvt nfin=8
Nvl2_4 sdl4 xl2 sdl4 vss nmos_lvt nfin=16
Nvl2_5 sdl5 xl2 sdl5 vss nmos_lvt nfin=32
Np_rl2 yl2 xl2 vdd vdd pmos_lvt nfin=2
Nn_rl2 yl2 xl2 vss vss nmos_lvt nfin=2

Np_o out yl2 vdd vdd pmos_lvt nfin=8 $ drives the gate and the replica
Nn_o out yl2 vss vss nmos_lvt nfin=8

* shortening loads, nor of code6 and the bit
* ts is the inverse of code6, so neither shared node floats at dc
Np_ts ts code6 vdd vdd pmos_lvt nfin=16 $ shared by six bits
Nn_ts ts code6 vss vss nmos_lvt nfin=1
Np_ds0 sds0 code0 ts vdd pmos_lvt nfin=1
Nn_ds0a sds0 code0 vss vss nmos_lvt nfin=1
Nn_ds0b sds0 code6 vss vss nmos_lvt nfin=1
Np_ds1 sds1 code1 ts vdd pmos_lvt nfin=1
Nn_ds1a sds1 code1 vss vss nmos_lvt nfin=1
Nn_ds1b sds1 code6 vss vss nmos_lvt nfin=1
Np_ds2 sds2 code2 ts vdd pmos_lvt nfin=1
Nn_ds2a sds2 code2 vss vss nmos_lvt nfin=1
Nn_ds2b sds2 code6 vss vss nmos_lvt nfin=1
Np_ds3 sds3 code3 ts vdd pmos_lvt nfin=2
Nn_ds3a sds3 code3 vss vss nmos_lvt nfin=1
Nn_ds3b sds3 code6 vss vss nmos_lvt nfin=1
Np_ds4 sds4 code4 ts vdd pmos_lvt nfin=4
Nn_ds4a sds4 code4 vss vss nmos_lvt nfin=1
Nn_ds4b sds4 code6 vss vss nmos_lvt nfin=1
Np_ds5 sds5 code5 ts vdd pmos_lvt nfin=8
Nn_ds5a sds5 code5 vss vss nmos_lvt nfin=1
Nn_ds5b sds5 code6 vss vss nmos_lvt nfin=1

* lengthening loads, nand of code6 and the bit
Nn_tl tl code6 vss vss nmos_lvt nfin=16 $ shared by six bits
Np_tl tl code6 vdd vdd pmos_lvt nfin=1
Nn_dl0 sdl0 code0 tl vss nmos_lvt nfin=1
Np_dl0a sdl0 code0 vdd vdd pmos_lvt nfin=1
Np_dl0b sdl0 code6 vdd vdd pmos_lvt nfin=1
Nn_dl1 sdl1 code1 tl vss nmos_lvt nfin=1
Np_dl1a sdl1 code1 vdd vdd pmos_lvt nfin=1
Np_dl1b sdl1 code6 vdd vdd pmos_lvt nfin=1
Nn_dl2 sdl2 code2 tl vss nmos_lvt nfin=1
Np_dl2a sdl2 code2 vdd vdd pmos_lvt nfin=1
Np_dl2b sdl2 code6 vdd vdd pmos_lvt nfin=1
Nn_dl3 sdl3 code3 tl vss nmos_lvt nfin=2
Np_dl3a sdl3 code3 vdd vdd pmos_lvt nfin=1
Np_dl3b sdl3 code6 vdd vdd pmos_lvt nfin=1
Nn_dl4 sdl4 code4 tl vss nmos_lvt nfin=4
Np_dl4a sdl4 code4 vdd vdd pmos_lvt nfin=1
Np_dl4b sdl4 code6 vdd vdd pmos_lvt nfin=1
Nn_dl5 sdl5 code5 tl vss nmos_lvt nfin=8
Np_dl5a sdl5 code5 vdd vdd pmos_lvt nfin=1
Np_dl5b sdl5 code6 vdd vdd pmos_lvt nfin=1

Cw_n0 n0 vss {cwire}
Cw_xs1 xs1 vss {cwire}
Cw_ys1 ys1 vss {cwire}
Cw_xl1 xl1 vss {cwire}
Cw_yl1 yl1 vss {cwire}
Cw_xs2 xs2 vss {cwire}
Cw_ys2 ys2 vss {cwire}
Cw_xl2 xl2 vss {cwire}
Cw_yl2 yl2 vss {cwire}
Cw_ts ts vss {cwire}
Cw_tl tl vss {cwire}
Cw_sds0 sds0 vss {cwire}
Cw_sds1 sds1 vss {cwire}
Cw_sds2 sds2 vss {cwire}
Cw_sds3 sds3 vss {cwire}
Cw_sds4 sds4 vss {cwire}
Cw_sds5 sds5 vss {cwire}
Cw_sdl0 sdl0 vss {cwire}
Cw_sdl1 sdl1 vss {cwire}
Cw_sdl2 sdl2 vss {cwire}
Cw_sdl3 sdl3 vss {cwire}
Cw_sdl4 sdl4 vss {cwire}
Cw_sdl5 sdl5 vss {cwire}
.ends dcc_delay
