v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -640 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -640 -370 0 0 {name=p2 lab=code6}
C {devices/ipin.sym} -640 -340 0 0 {name=p3 lab=code5}
C {devices/ipin.sym} -640 -310 0 0 {name=p4 lab=code4}
C {devices/ipin.sym} -640 -280 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -640 -250 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -640 -220 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -640 -190 0 0 {name=p8 lab=code0}
C {devices/ipin.sym} -640 -160 0 0 {name=p9 lab=half}
C {devices/opin.sym} -560 -400 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -640 -100 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -640 -70 0 1 {name=p12 lab=vss}
T {codes below 64 delay the rising edge and codes above 64 the falling edge} -640 -500 0 0 0.4 0.4 {}
T {every loaded node falls through a weak rvt pull-down, so both sides spread alike over corners} -640 -460 0 0 0.3 0.3 {}
T {input stage, the ring's load} -240 -180 0 0 0.3 0.3 {}
T {copied in the divider bench and the blocks model} -240 -150 0 0 0.2 0.2 {}
C {kit/pfet.sym} -200 0 0 0 {name=Np_in model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=n0}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=vdd}
C {kit/nfet.sym} -200 100 0 0 {name=Nn_in model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 70 0 1 {name=l5 lab=n0}
C {devices/lab_pin.sym} -220 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -180 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=vss}
T {buffer, so that the weak stage has a sharp input} 60 -180 0 0 0.2 0.2 {}
C {kit/pfet.sym} 100 0 0 0 {name=Np_xs1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l9 lab=xs1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=n0}
C {devices/lab_pin.sym} 120 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l12 lab=vdd}
C {kit/nfet.sym} 100 100 0 0 {name=Nn_xs1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 120 70 0 1 {name=l13 lab=xs1}
C {devices/lab_pin.sym} 80 100 0 0 {name=l14 lab=n0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l16 lab=vss}
T {shortening stage 1, weak rvt pull-down} 260 -180 0 0 0.2 0.2 {}
C {kit/pfet.sym} 300 0 0 0 {name=Np_s1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=ys1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=xs1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
C {kit/nfet.sym} 300 100 0 0 {name=Nn_s1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l21 lab=ys1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=xs1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
T {pull-up 3 fins, so the falling edge barely moves} 260 -150 0 0 0.2 0.2 {}
C {kit/nfet.sym} 460 0 0 0 {name=Nvs1_0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l25 lab=sds0}
C {devices/lab_pin.sym} 440 0 0 0 {name=l26 lab=ys1}
C {devices/lab_pin.sym} 480 30 0 1 {name=l27 lab=sds0}
C {devices/lab_pin.sym} 480 0 0 1 {name=l28 lab=vss}
C {kit/nfet.sym} 600 0 0 0 {name=Nvs1_1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=sds1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=ys1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=sds1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
C {kit/nfet.sym} 740 0 0 0 {name=Nvs1_2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l33 lab=sds2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l34 lab=ys1}
C {devices/lab_pin.sym} 760 30 0 1 {name=l35 lab=sds2}
C {devices/lab_pin.sym} 760 0 0 1 {name=l36 lab=vss}
C {kit/nfet.sym} 880 0 0 0 {name=Nvs1_3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l37 lab=sds3}
C {devices/lab_pin.sym} 860 0 0 0 {name=l38 lab=ys1}
C {devices/lab_pin.sym} 900 30 0 1 {name=l39 lab=sds3}
C {devices/lab_pin.sym} 900 0 0 1 {name=l40 lab=vss}
C {kit/nfet.sym} 1020 0 0 0 {name=Nvs1_4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l41 lab=sds4}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l42 lab=ys1}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l43 lab=sds4}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l44 lab=vss}
C {kit/nfet.sym} 1160 0 0 0 {name=Nvs1_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l45 lab=sds5}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l46 lab=ys1}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l47 lab=sds5}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l48 lab=vss}
C {kit/nfet.sym} 1300 0 0 0 {name=Nvs1_u model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l49 lab=us}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l50 lab=ys1}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l51 lab=us}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l52 lab=vss}
T {binary banks, one fin a stage for each step; the unit keeps code 63 one step below 64} 420 -60 0 0 0.2 0.2 {}
T {lengthening stage 1, weak rvt pull-down} 1500 -180 0 0 0.2 0.2 {}
C {kit/pfet.sym} 1540 0 0 0 {name=Np_l1 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l53 lab=xl1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l54 lab=ys1}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l56 lab=vdd}
C {kit/nfet.sym} 1540 100 0 0 {name=Nn_l1 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l57 lab=xl1}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l58 lab=ys1}
C {devices/lab_pin.sym} 1560 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1560 100 0 1 {name=l60 lab=vss}
T {pull-up 3 fins, so the rising edge barely moves} 1500 -150 0 0 0.2 0.2 {}
C {kit/nfet.sym} 1700 0 0 0 {name=Nvl1_0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l61 lab=sdl0}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l62 lab=xl1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l63 lab=sdl0}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l64 lab=vss}
C {kit/nfet.sym} 1840 0 0 0 {name=Nvl1_1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l65 lab=sdl1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l66 lab=xl1}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l67 lab=sdl1}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l68 lab=vss}
C {kit/nfet.sym} 1980 0 0 0 {name=Nvl1_2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l69 lab=sdl2}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l70 lab=xl1}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l71 lab=sdl2}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l72 lab=vss}
C {kit/nfet.sym} 2120 0 0 0 {name=Nvl1_3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l73 lab=sdl3}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l74 lab=xl1}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l75 lab=sdl3}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l76 lab=vss}
C {kit/nfet.sym} 2260 0 0 0 {name=Nvl1_4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l77 lab=sdl4}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l78 lab=xl1}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l79 lab=sdl4}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l80 lab=vss}
C {kit/nfet.sym} 2400 0 0 0 {name=Nvl1_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l81 lab=sdl5}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 lab=xl1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l83 lab=sdl5}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l84 lab=vss}
T {binary banks, one fin a stage for each step} 1660 -60 0 0 0.2 0.2 {}
T {restore, strong pull-down} 2600 -180 0 0 0.2 0.2 {}
C {kit/pfet.sym} 2640 0 0 0 {name=Np_rl1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l85 lab=yl1}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l86 lab=xl1}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l88 lab=vdd}
C {kit/nfet.sym} 2640 100 0 0 {name=Nn_rl1 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 2660 70 0 1 {name=l89 lab=yl1}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l90 lab=xl1}
C {devices/lab_pin.sym} 2660 130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l92 lab=vss}
T {3 fins lower the threshold, so the weak edge runs further and a step is about 0.83 ps} 2600 -150 0 0 0.2 0.2 {}
T {buffer} -240 370 0 0 0.2 0.2 {}
C {kit/pfet.sym} -200 550 0 0 {name=Np_xs2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 520 0 1 {name=l93 lab=xs2}
C {devices/lab_pin.sym} -220 550 0 0 {name=l94 lab=yl1}
C {devices/lab_pin.sym} -180 580 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -180 550 0 1 {name=l96 lab=vdd}
C {kit/nfet.sym} -200 650 0 0 {name=Nn_xs2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 620 0 1 {name=l97 lab=xs2}
C {devices/lab_pin.sym} -220 650 0 0 {name=l98 lab=yl1}
C {devices/lab_pin.sym} -180 680 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} -180 650 0 1 {name=l100 lab=vss}
T {shortening stage 2} -40 370 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 550 0 0 {name=Np_s2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 520 0 1 {name=l101 lab=ys2}
C {devices/lab_pin.sym} -20 550 0 0 {name=l102 lab=xs2}
C {devices/lab_pin.sym} 20 580 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l104 lab=vdd}
C {kit/nfet.sym} 0 650 0 0 {name=Nn_s2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 620 0 1 {name=l105 lab=ys2}
C {devices/lab_pin.sym} -20 650 0 0 {name=l106 lab=xs2}
C {devices/lab_pin.sym} 20 680 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l108 lab=vss}
T {pull-up 3 fins, so the falling edge barely moves} -40 400 0 0 0.2 0.2 {}
C {kit/nfet.sym} 160 550 0 0 {name=Nvs2_0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 520 0 1 {name=l109 lab=sds0}
C {devices/lab_pin.sym} 140 550 0 0 {name=l110 lab=ys2}
C {devices/lab_pin.sym} 180 580 0 1 {name=l111 lab=sds0}
C {devices/lab_pin.sym} 180 550 0 1 {name=l112 lab=vss}
C {kit/nfet.sym} 300 550 0 0 {name=Nvs2_1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 520 0 1 {name=l113 lab=sds1}
C {devices/lab_pin.sym} 280 550 0 0 {name=l114 lab=ys2}
C {devices/lab_pin.sym} 320 580 0 1 {name=l115 lab=sds1}
C {devices/lab_pin.sym} 320 550 0 1 {name=l116 lab=vss}
C {kit/nfet.sym} 440 550 0 0 {name=Nvs2_2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 460 520 0 1 {name=l117 lab=sds2}
C {devices/lab_pin.sym} 420 550 0 0 {name=l118 lab=ys2}
C {devices/lab_pin.sym} 460 580 0 1 {name=l119 lab=sds2}
C {devices/lab_pin.sym} 460 550 0 1 {name=l120 lab=vss}
C {kit/nfet.sym} 580 550 0 0 {name=Nvs2_3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 600 520 0 1 {name=l121 lab=sds3}
C {devices/lab_pin.sym} 560 550 0 0 {name=l122 lab=ys2}
C {devices/lab_pin.sym} 600 580 0 1 {name=l123 lab=sds3}
C {devices/lab_pin.sym} 600 550 0 1 {name=l124 lab=vss}
C {kit/nfet.sym} 720 550 0 0 {name=Nvs2_4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 740 520 0 1 {name=l125 lab=sds4}
C {devices/lab_pin.sym} 700 550 0 0 {name=l126 lab=ys2}
C {devices/lab_pin.sym} 740 580 0 1 {name=l127 lab=sds4}
C {devices/lab_pin.sym} 740 550 0 1 {name=l128 lab=vss}
C {kit/nfet.sym} 860 550 0 0 {name=Nvs2_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 880 520 0 1 {name=l129 lab=sds5}
C {devices/lab_pin.sym} 840 550 0 0 {name=l130 lab=ys2}
C {devices/lab_pin.sym} 880 580 0 1 {name=l131 lab=sds5}
C {devices/lab_pin.sym} 880 550 0 1 {name=l132 lab=vss}
C {kit/nfet.sym} 1000 550 0 0 {name=Nvs2_u model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l133 lab=us}
C {devices/lab_pin.sym} 980 550 0 0 {name=l134 lab=ys2}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l135 lab=us}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l136 lab=vss}
T {binary banks, one fin a stage for each step; the unit keeps code 63 one step below 64} 120 490 0 0 0.2 0.2 {}
T {lengthening stage 2} 1200 370 0 0 0.2 0.2 {}
C {kit/pfet.sym} 1240 550 0 0 {name=Np_l2 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l137 lab=xl2}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l138 lab=ys2}
C {devices/lab_pin.sym} 1260 580 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l140 lab=vdd}
C {kit/nfet.sym} 1240 650 0 0 {name=Nn_l2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l141 lab=xl2}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l142 lab=ys2}
C {devices/lab_pin.sym} 1260 680 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l144 lab=vss}
T {pull-up 3 fins, so the rising edge barely moves} 1200 400 0 0 0.2 0.2 {}
C {kit/nfet.sym} 1400 550 0 0 {name=Nvl2_0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l145 lab=sdl0}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l146 lab=xl2}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l147 lab=sdl0}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l148 lab=vss}
C {kit/nfet.sym} 1540 550 0 0 {name=Nvl2_1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1560 520 0 1 {name=l149 lab=sdl1}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l150 lab=xl2}
C {devices/lab_pin.sym} 1560 580 0 1 {name=l151 lab=sdl1}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l152 lab=vss}
C {kit/nfet.sym} 1680 550 0 0 {name=Nvl2_2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l153 lab=sdl2}
C {devices/lab_pin.sym} 1660 550 0 0 {name=l154 lab=xl2}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l155 lab=sdl2}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l156 lab=vss}
C {kit/nfet.sym} 1820 550 0 0 {name=Nvl2_3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1840 520 0 1 {name=l157 lab=sdl3}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l158 lab=xl2}
C {devices/lab_pin.sym} 1840 580 0 1 {name=l159 lab=sdl3}
C {devices/lab_pin.sym} 1840 550 0 1 {name=l160 lab=vss}
C {kit/nfet.sym} 1960 550 0 0 {name=Nvl2_4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1980 520 0 1 {name=l161 lab=sdl4}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l162 lab=xl2}
C {devices/lab_pin.sym} 1980 580 0 1 {name=l163 lab=sdl4}
C {devices/lab_pin.sym} 1980 550 0 1 {name=l164 lab=vss}
C {kit/nfet.sym} 2100 550 0 0 {name=Nvl2_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l165 lab=sdl5}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l166 lab=xl2}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l167 lab=sdl5}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l168 lab=vss}
T {binary banks, one fin a stage for each step} 1360 490 0 0 0.2 0.2 {}
T {restore, strong pull-down} 2300 370 0 0 0.2 0.2 {}
C {kit/pfet.sym} 2340 550 0 0 {name=Np_rl2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2360 520 0 1 {name=l169 lab=yl2}
C {devices/lab_pin.sym} 2320 550 0 0 {name=l170 lab=xl2}
C {devices/lab_pin.sym} 2360 580 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2360 550 0 1 {name=l172 lab=vdd}
C {kit/nfet.sym} 2340 650 0 0 {name=Nn_rl2 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 2360 620 0 1 {name=l173 lab=yl2}
C {devices/lab_pin.sym} 2320 650 0 0 {name=l174 lab=xl2}
C {devices/lab_pin.sym} 2360 680 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2360 650 0 1 {name=l176 lab=vss}
T {buffer} -240 920 0 0 0.2 0.2 {}
C {kit/pfet.sym} -200 1100 0 0 {name=Np_xs3 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 1070 0 1 {name=l177 lab=xs3}
C {devices/lab_pin.sym} -220 1100 0 0 {name=l178 lab=yl2}
C {devices/lab_pin.sym} -180 1130 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -180 1100 0 1 {name=l180 lab=vdd}
C {kit/nfet.sym} -200 1200 0 0 {name=Nn_xs3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l181 lab=xs3}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l182 lab=yl2}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l184 lab=vss}
T {shortening stage 3, two-fin pull-down} -40 920 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 1100 0 0 {name=Np_s3 model=pmos_lvt nfin=3}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l185 lab=ys3}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l186 lab=xs3}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l188 lab=vdd}
C {kit/nfet.sym} 0 1200 0 0 {name=Nn_s3 model=nmos_rvt nfin=2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l189 lab=ys3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l190 lab=xs3}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l192 lab=vss}
T {pull-up 3 fins, so the falling edge barely moves} -40 950 0 0 0.2 0.2 {}
T {2 fins halve a fin's delay, so three stages make a step of about 0.85 ps} -40 980 0 0 0.2 0.2 {}
C {kit/nfet.sym} 160 1100 0 0 {name=Nvs3_0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 180 1070 0 1 {name=l193 lab=sds0}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l194 lab=ys3}
C {devices/lab_pin.sym} 180 1130 0 1 {name=l195 lab=sds0}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l196 lab=vss}
C {kit/nfet.sym} 300 1100 0 0 {name=Nvs3_1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l197 lab=sds1}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l198 lab=ys3}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l199 lab=sds1}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l200 lab=vss}
C {kit/nfet.sym} 440 1100 0 0 {name=Nvs3_2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l201 lab=sds2}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l202 lab=ys3}
C {devices/lab_pin.sym} 460 1130 0 1 {name=l203 lab=sds2}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l204 lab=vss}
C {kit/nfet.sym} 580 1100 0 0 {name=Nvs3_3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l205 lab=sds3}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l206 lab=ys3}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l207 lab=sds3}
C {devices/lab_pin.sym} 600 1100 0 1 {name=l208 lab=vss}
C {kit/nfet.sym} 720 1100 0 0 {name=Nvs3_4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l209 lab=sds4}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l210 lab=ys3}
C {devices/lab_pin.sym} 740 1130 0 1 {name=l211 lab=sds4}
C {devices/lab_pin.sym} 740 1100 0 1 {name=l212 lab=vss}
C {kit/nfet.sym} 860 1100 0 0 {name=Nvs3_5 model=nmos_lvt nfin=31}
C {devices/lab_pin.sym} 880 1070 0 1 {name=l213 lab=sds5}
C {devices/lab_pin.sym} 840 1100 0 0 {name=l214 lab=ys3}
C {devices/lab_pin.sym} 880 1130 0 1 {name=l215 lab=sds5}
C {devices/lab_pin.sym} 880 1100 0 1 {name=l216 lab=vss}
C {kit/nfet.sym} 1000 1100 0 0 {name=Nvs3_u model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l217 lab=us}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l218 lab=ys3}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l219 lab=us}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l220 lab=vss}
T {binary banks, one fin a stage for each step; the unit keeps code 63 one step below 64} 120 1040 0 0 0.2 0.2 {}
T {bit 5 has 31 fins here, so the carry from 31 to 32 stays below 1 ps at ff} 120 1070 0 0 0.2 0.2 {}
T {output, drives the gate and the replica (about 44 fins)} 1200 920 0 0 0.2 0.2 {}
C {kit/pfet.sym} 1240 1100 0 0 {name=Np_o model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l221 lab=out}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l222 lab=ys3}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1260 1100 0 1 {name=l224 lab=vdd}
C {kit/nfet.sym} 1240 1200 0 0 {name=Nn_o model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l225 lab=out}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l226 lab=ys3}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l228 lab=vss}
T {shortening decode: nor of code6 and the bit, then a driver that pulls the bank's node low} -240 1980 0 0 0.3 0.3 {}
T {drivers sized to their banks and nor gates to the drivers, so every node settles within 100 ps at ss} -240 2010 0 0 0.2 0.2 {}
C {kit/pfet.sym} -200 2100 0 0 {name=Np_ts model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} -180 2070 0 1 {name=l229 lab=ts}
C {devices/lab_pin.sym} -220 2100 0 0 {name=l230 lab=code6}
C {devices/lab_pin.sym} -180 2130 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} -180 2100 0 1 {name=l232 lab=vdd}
C {kit/nfet.sym} -200 2200 0 0 {name=Nn_ts model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -180 2170 0 1 {name=l233 lab=ts}
C {devices/lab_pin.sym} -220 2200 0 0 {name=l234 lab=code6}
C {devices/lab_pin.sym} -180 2230 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} -180 2200 0 1 {name=l236 lab=vss}
T {ts feeds six nor gates} -240 2040 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 2100 0 0 {name=Np_us model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l237 lab=us}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l238 lab=ts}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l240 lab=vdd}
C {kit/nfet.sym} 0 2200 0 0 {name=Nn_us model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l241 lab=us}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l242 lab=ts}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l244 lab=vss}
T {unit load on code6} -40 2040 0 0 0.2 0.2 {}
C {kit/pfet.sym} 250 2100 0 0 {name=Np_ns0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 270 2070 0 1 {name=l245 lab=ns0}
C {devices/lab_pin.sym} 230 2100 0 0 {name=l246 lab=code0}
C {devices/lab_pin.sym} 270 2130 0 1 {name=l247 lab=ts}
C {devices/lab_pin.sym} 270 2100 0 1 {name=l248 lab=vdd}
C {kit/nfet.sym} 250 2200 0 0 {name=Nn_ns0a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 270 2170 0 1 {name=l249 lab=ns0}
C {devices/lab_pin.sym} 230 2200 0 0 {name=l250 lab=code0}
C {devices/lab_pin.sym} 270 2230 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 270 2200 0 1 {name=l252 lab=vss}
C {kit/nfet.sym} 400 2200 0 0 {name=Nn_ns0b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l253 lab=ns0}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l254 lab=code6}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l256 lab=vss}
C {kit/pfet.sym} 550 2100 0 0 {name=Np_ds0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 570 2070 0 1 {name=l257 lab=sds0}
C {devices/lab_pin.sym} 530 2100 0 0 {name=l258 lab=ns0}
C {devices/lab_pin.sym} 570 2130 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 570 2100 0 1 {name=l260 lab=vdd}
C {kit/nfet.sym} 550 2200 0 0 {name=Nn_ds0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 570 2170 0 1 {name=l261 lab=sds0}
C {devices/lab_pin.sym} 530 2200 0 0 {name=l262 lab=ns0}
C {devices/lab_pin.sym} 570 2230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 570 2200 0 1 {name=l264 lab=vss}
C {kit/pfet.sym} 750 2100 0 0 {name=Np_ns1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 770 2070 0 1 {name=l265 lab=ns1}
C {devices/lab_pin.sym} 730 2100 0 0 {name=l266 lab=code1}
C {devices/lab_pin.sym} 770 2130 0 1 {name=l267 lab=ts}
C {devices/lab_pin.sym} 770 2100 0 1 {name=l268 lab=vdd}
C {kit/nfet.sym} 750 2200 0 0 {name=Nn_ns1a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 770 2170 0 1 {name=l269 lab=ns1}
C {devices/lab_pin.sym} 730 2200 0 0 {name=l270 lab=code1}
C {devices/lab_pin.sym} 770 2230 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 770 2200 0 1 {name=l272 lab=vss}
C {kit/nfet.sym} 900 2200 0 0 {name=Nn_ns1b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l273 lab=ns1}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l274 lab=code6}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l276 lab=vss}
C {kit/pfet.sym} 1050 2100 0 0 {name=Np_ds1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1070 2070 0 1 {name=l277 lab=sds1}
C {devices/lab_pin.sym} 1030 2100 0 0 {name=l278 lab=ns1}
C {devices/lab_pin.sym} 1070 2130 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1070 2100 0 1 {name=l280 lab=vdd}
C {kit/nfet.sym} 1050 2200 0 0 {name=Nn_ds1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1070 2170 0 1 {name=l281 lab=sds1}
C {devices/lab_pin.sym} 1030 2200 0 0 {name=l282 lab=ns1}
C {devices/lab_pin.sym} 1070 2230 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1070 2200 0 1 {name=l284 lab=vss}
C {kit/pfet.sym} 1250 2100 0 0 {name=Np_ns2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1270 2070 0 1 {name=l285 lab=ns2}
C {devices/lab_pin.sym} 1230 2100 0 0 {name=l286 lab=code2}
C {devices/lab_pin.sym} 1270 2130 0 1 {name=l287 lab=ts}
C {devices/lab_pin.sym} 1270 2100 0 1 {name=l288 lab=vdd}
C {kit/nfet.sym} 1250 2200 0 0 {name=Nn_ns2a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1270 2170 0 1 {name=l289 lab=ns2}
C {devices/lab_pin.sym} 1230 2200 0 0 {name=l290 lab=code2}
C {devices/lab_pin.sym} 1270 2230 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1270 2200 0 1 {name=l292 lab=vss}
C {kit/nfet.sym} 1400 2200 0 0 {name=Nn_ns2b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l293 lab=ns2}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l294 lab=code6}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l296 lab=vss}
C {kit/pfet.sym} 1550 2100 0 0 {name=Np_ds2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1570 2070 0 1 {name=l297 lab=sds2}
C {devices/lab_pin.sym} 1530 2100 0 0 {name=l298 lab=ns2}
C {devices/lab_pin.sym} 1570 2130 0 1 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 1570 2100 0 1 {name=l300 lab=vdd}
C {kit/nfet.sym} 1550 2200 0 0 {name=Nn_ds2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1570 2170 0 1 {name=l301 lab=sds2}
C {devices/lab_pin.sym} 1530 2200 0 0 {name=l302 lab=ns2}
C {devices/lab_pin.sym} 1570 2230 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1570 2200 0 1 {name=l304 lab=vss}
C {kit/pfet.sym} 1750 2100 0 0 {name=Np_ns3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1770 2070 0 1 {name=l305 lab=ns3}
C {devices/lab_pin.sym} 1730 2100 0 0 {name=l306 lab=code3}
C {devices/lab_pin.sym} 1770 2130 0 1 {name=l307 lab=ts}
C {devices/lab_pin.sym} 1770 2100 0 1 {name=l308 lab=vdd}
C {kit/nfet.sym} 1750 2200 0 0 {name=Nn_ns3a model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1770 2170 0 1 {name=l309 lab=ns3}
C {devices/lab_pin.sym} 1730 2200 0 0 {name=l310 lab=code3}
C {devices/lab_pin.sym} 1770 2230 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1770 2200 0 1 {name=l312 lab=vss}
C {kit/nfet.sym} 1900 2200 0 0 {name=Nn_ns3b model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1920 2170 0 1 {name=l313 lab=ns3}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l314 lab=code6}
C {devices/lab_pin.sym} 1920 2230 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1920 2200 0 1 {name=l316 lab=vss}
C {kit/pfet.sym} 2050 2100 0 0 {name=Np_ds3 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2070 2070 0 1 {name=l317 lab=sds3}
C {devices/lab_pin.sym} 2030 2100 0 0 {name=l318 lab=ns3}
C {devices/lab_pin.sym} 2070 2130 0 1 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 2070 2100 0 1 {name=l320 lab=vdd}
C {kit/nfet.sym} 2050 2200 0 0 {name=Nn_ds3 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2070 2170 0 1 {name=l321 lab=sds3}
C {devices/lab_pin.sym} 2030 2200 0 0 {name=l322 lab=ns3}
C {devices/lab_pin.sym} 2070 2230 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 2070 2200 0 1 {name=l324 lab=vss}
C {kit/pfet.sym} 2250 2100 0 0 {name=Np_ns4 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 2270 2070 0 1 {name=l325 lab=ns4}
C {devices/lab_pin.sym} 2230 2100 0 0 {name=l326 lab=code4}
C {devices/lab_pin.sym} 2270 2130 0 1 {name=l327 lab=ts}
C {devices/lab_pin.sym} 2270 2100 0 1 {name=l328 lab=vdd}
C {kit/nfet.sym} 2250 2200 0 0 {name=Nn_ns4a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2270 2170 0 1 {name=l329 lab=ns4}
C {devices/lab_pin.sym} 2230 2200 0 0 {name=l330 lab=code4}
C {devices/lab_pin.sym} 2270 2230 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 2270 2200 0 1 {name=l332 lab=vss}
C {kit/nfet.sym} 2400 2200 0 0 {name=Nn_ns4b model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 2420 2170 0 1 {name=l333 lab=ns4}
C {devices/lab_pin.sym} 2380 2200 0 0 {name=l334 lab=code6}
C {devices/lab_pin.sym} 2420 2230 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 2420 2200 0 1 {name=l336 lab=vss}
C {kit/pfet.sym} 2550 2100 0 0 {name=Np_ds4 model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 2570 2070 0 1 {name=l337 lab=sds4}
C {devices/lab_pin.sym} 2530 2100 0 0 {name=l338 lab=ns4}
C {devices/lab_pin.sym} 2570 2130 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 2570 2100 0 1 {name=l340 lab=vdd}
C {kit/nfet.sym} 2550 2200 0 0 {name=Nn_ds4 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 2570 2170 0 1 {name=l341 lab=sds4}
C {devices/lab_pin.sym} 2530 2200 0 0 {name=l342 lab=ns4}
C {devices/lab_pin.sym} 2570 2230 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 2570 2200 0 1 {name=l344 lab=vss}
C {kit/pfet.sym} 2750 2100 0 0 {name=Np_ns5 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 2770 2070 0 1 {name=l345 lab=ns5}
C {devices/lab_pin.sym} 2730 2100 0 0 {name=l346 lab=code5}
C {devices/lab_pin.sym} 2770 2130 0 1 {name=l347 lab=ts}
C {devices/lab_pin.sym} 2770 2100 0 1 {name=l348 lab=vdd}
C {kit/nfet.sym} 2750 2200 0 0 {name=Nn_ns5a model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2770 2170 0 1 {name=l349 lab=ns5}
C {devices/lab_pin.sym} 2730 2200 0 0 {name=l350 lab=code5}
C {devices/lab_pin.sym} 2770 2230 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2770 2200 0 1 {name=l352 lab=vss}
C {kit/nfet.sym} 2900 2200 0 0 {name=Nn_ns5b model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 2920 2170 0 1 {name=l353 lab=ns5}
C {devices/lab_pin.sym} 2880 2200 0 0 {name=l354 lab=code6}
C {devices/lab_pin.sym} 2920 2230 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 2920 2200 0 1 {name=l356 lab=vss}
C {kit/pfet.sym} 3050 2100 0 0 {name=Np_ds5 model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 3070 2070 0 1 {name=l357 lab=sds5}
C {devices/lab_pin.sym} 3030 2100 0 0 {name=l358 lab=ns5}
C {devices/lab_pin.sym} 3070 2130 0 1 {name=l359 lab=vdd}
C {devices/lab_pin.sym} 3070 2100 0 1 {name=l360 lab=vdd}
C {kit/nfet.sym} 3050 2200 0 0 {name=Nn_ds5 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 3070 2170 0 1 {name=l361 lab=sds5}
C {devices/lab_pin.sym} 3030 2200 0 0 {name=l362 lab=ns5}
C {devices/lab_pin.sym} 3070 2230 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 3070 2200 0 1 {name=l364 lab=vss}
T {lengthening decode: nand of code6 and the bit, sized to the banks} -240 2380 0 0 0.3 0.3 {}
C {kit/pfet.sym} -200 2500 0 0 {name=Np_tl model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} -180 2470 0 1 {name=l365 lab=tl}
C {devices/lab_pin.sym} -220 2500 0 0 {name=l366 lab=code6}
C {devices/lab_pin.sym} -180 2530 0 1 {name=l367 lab=vdd}
C {devices/lab_pin.sym} -180 2500 0 1 {name=l368 lab=vdd}
C {kit/nfet.sym} -200 2600 0 0 {name=Nn_tl model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} -180 2570 0 1 {name=l369 lab=tl}
C {devices/lab_pin.sym} -220 2600 0 0 {name=l370 lab=code6}
C {devices/lab_pin.sym} -180 2630 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} -180 2600 0 1 {name=l372 lab=vss}
T {tl sinks every bank at once} -240 2440 0 0 0.2 0.2 {}
C {kit/pfet.sym} 100 2500 0 0 {name=Np_dl0a model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l373 lab=sdl0}
C {devices/lab_pin.sym} 80 2500 0 0 {name=l374 lab=code0}
C {devices/lab_pin.sym} 120 2530 0 1 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 120 2500 0 1 {name=l376 lab=vdd}
C {kit/pfet.sym} 250 2500 0 0 {name=Np_dl0b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 270 2470 0 1 {name=l377 lab=sdl0}
C {devices/lab_pin.sym} 230 2500 0 0 {name=l378 lab=code6}
C {devices/lab_pin.sym} 270 2530 0 1 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 270 2500 0 1 {name=l380 lab=vdd}
C {kit/nfet.sym} 100 2600 0 0 {name=Nn_dl0 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l381 lab=sdl0}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l382 lab=code0}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l383 lab=tl}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l384 lab=vss}
C {kit/pfet.sym} 500 2500 0 0 {name=Np_dl1a model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 520 2470 0 1 {name=l385 lab=sdl1}
C {devices/lab_pin.sym} 480 2500 0 0 {name=l386 lab=code1}
C {devices/lab_pin.sym} 520 2530 0 1 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 520 2500 0 1 {name=l388 lab=vdd}
C {kit/pfet.sym} 650 2500 0 0 {name=Np_dl1b model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 670 2470 0 1 {name=l389 lab=sdl1}
C {devices/lab_pin.sym} 630 2500 0 0 {name=l390 lab=code6}
C {devices/lab_pin.sym} 670 2530 0 1 {name=l391 lab=vdd}
C {devices/lab_pin.sym} 670 2500 0 1 {name=l392 lab=vdd}
C {kit/nfet.sym} 500 2600 0 0 {name=Nn_dl1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l393 lab=sdl1}
C {devices/lab_pin.sym} 480 2600 0 0 {name=l394 lab=code1}
C {devices/lab_pin.sym} 520 2630 0 1 {name=l395 lab=tl}
C {devices/lab_pin.sym} 520 2600 0 1 {name=l396 lab=vss}
C {kit/pfet.sym} 900 2500 0 0 {name=Np_dl2a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l397 lab=sdl2}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l398 lab=code2}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l400 lab=vdd}
C {kit/pfet.sym} 1050 2500 0 0 {name=Np_dl2b model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1070 2470 0 1 {name=l401 lab=sdl2}
C {devices/lab_pin.sym} 1030 2500 0 0 {name=l402 lab=code6}
C {devices/lab_pin.sym} 1070 2530 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1070 2500 0 1 {name=l404 lab=vdd}
C {kit/nfet.sym} 900 2600 0 0 {name=Nn_dl2 model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l405 lab=sdl2}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l406 lab=code2}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l407 lab=tl}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l408 lab=vss}
C {kit/pfet.sym} 1300 2500 0 0 {name=Np_dl3a model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1320 2470 0 1 {name=l409 lab=sdl3}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l410 lab=code3}
C {devices/lab_pin.sym} 1320 2530 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1320 2500 0 1 {name=l412 lab=vdd}
C {kit/pfet.sym} 1450 2500 0 0 {name=Np_dl3b model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1470 2470 0 1 {name=l413 lab=sdl3}
C {devices/lab_pin.sym} 1430 2500 0 0 {name=l414 lab=code6}
C {devices/lab_pin.sym} 1470 2530 0 1 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 1470 2500 0 1 {name=l416 lab=vdd}
C {kit/nfet.sym} 1300 2600 0 0 {name=Nn_dl3 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l417 lab=sdl3}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l418 lab=code3}
C {devices/lab_pin.sym} 1320 2630 0 1 {name=l419 lab=tl}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l420 lab=vss}
C {kit/pfet.sym} 1700 2500 0 0 {name=Np_dl4a model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1720 2470 0 1 {name=l421 lab=sdl4}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l422 lab=code4}
C {devices/lab_pin.sym} 1720 2530 0 1 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 1720 2500 0 1 {name=l424 lab=vdd}
C {kit/pfet.sym} 1850 2500 0 0 {name=Np_dl4b model=pmos_lvt nfin=8}
C {devices/lab_pin.sym} 1870 2470 0 1 {name=l425 lab=sdl4}
C {devices/lab_pin.sym} 1830 2500 0 0 {name=l426 lab=code6}
C {devices/lab_pin.sym} 1870 2530 0 1 {name=l427 lab=vdd}
C {devices/lab_pin.sym} 1870 2500 0 1 {name=l428 lab=vdd}
C {kit/nfet.sym} 1700 2600 0 0 {name=Nn_dl4 model=nmos_lvt nfin=16}
C {devices/lab_pin.sym} 1720 2570 0 1 {name=l429 lab=sdl4}
C {devices/lab_pin.sym} 1680 2600 0 0 {name=l430 lab=code4}
C {devices/lab_pin.sym} 1720 2630 0 1 {name=l431 lab=tl}
C {devices/lab_pin.sym} 1720 2600 0 1 {name=l432 lab=vss}
C {kit/pfet.sym} 2100 2500 0 0 {name=Np_dl5a model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 2120 2470 0 1 {name=l433 lab=sdl5}
C {devices/lab_pin.sym} 2080 2500 0 0 {name=l434 lab=code5}
C {devices/lab_pin.sym} 2120 2530 0 1 {name=l435 lab=vdd}
C {devices/lab_pin.sym} 2120 2500 0 1 {name=l436 lab=vdd}
C {kit/pfet.sym} 2250 2500 0 0 {name=Np_dl5b model=pmos_lvt nfin=16}
C {devices/lab_pin.sym} 2270 2470 0 1 {name=l437 lab=sdl5}
C {devices/lab_pin.sym} 2230 2500 0 0 {name=l438 lab=code6}
C {devices/lab_pin.sym} 2270 2530 0 1 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 2270 2500 0 1 {name=l440 lab=vdd}
C {kit/nfet.sym} 2100 2600 0 0 {name=Nn_dl5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 2120 2570 0 1 {name=l441 lab=sdl5}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l442 lab=code5}
C {devices/lab_pin.sym} 2120 2630 0 1 {name=l443 lab=tl}
C {devices/lab_pin.sym} 2120 2600 0 1 {name=l444 lab=vss}
T {half-step load, one fin on the first lengthening stage where a step has two} -240 2810 0 0 0.3 0.3 {}
C {kit/pfet.sym} -200 2900 0 0 {name=Np_dh model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -180 2870 0 1 {name=l445 lab=sdh}
C {devices/lab_pin.sym} -220 2900 0 0 {name=l446 lab=half}
C {devices/lab_pin.sym} -180 2930 0 1 {name=l447 lab=vdd}
C {devices/lab_pin.sym} -180 2900 0 1 {name=l448 lab=vdd}
C {kit/nfet.sym} -200 3000 0 0 {name=Nn_dh model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -180 2970 0 1 {name=l449 lab=sdh}
C {devices/lab_pin.sym} -220 3000 0 0 {name=l450 lab=half}
C {devices/lab_pin.sym} -180 3030 0 1 {name=l451 lab=vss}
C {devices/lab_pin.sym} -180 3000 0 1 {name=l452 lab=vss}
C {kit/nfet.sym} 100 2900 0 0 {name=Nvl1_h model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l453 lab=sdh}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l454 lab=xl1}
C {devices/lab_pin.sym} 120 2930 0 1 {name=l455 lab=sdh}
C {devices/lab_pin.sym} 120 2900 0 1 {name=l456 lab=vss}
T {rvt, about 0.45 of a step, so half a step stays below 0.5 ps at ss} 60 2840 0 0 0.2 0.2 {}
T {wire loads} -240 3160 0 0 0.3 0.3 {}
C {kit/cap.sym} -200 3250 0 0 {name=Cw_n0 value=\{cwire\}}
C {devices/lab_pin.sym} -200 3220 0 0 {name=l457 lab=n0}
C {devices/lab_pin.sym} -200 3280 0 0 {name=l458 lab=vss}
C {kit/cap.sym} -60 3250 0 0 {name=Cw_xs1 value=\{cwire\}}
C {devices/lab_pin.sym} -60 3220 0 0 {name=l459 lab=xs1}
C {devices/lab_pin.sym} -60 3280 0 0 {name=l460 lab=vss}
C {kit/cap.sym} 80 3250 0 0 {name=Cw_ys1 value=\{cwire\}}
C {devices/lab_pin.sym} 80 3220 0 0 {name=l461 lab=ys1}
C {devices/lab_pin.sym} 80 3280 0 0 {name=l462 lab=vss}
C {kit/cap.sym} 220 3250 0 0 {name=Cw_xl1 value=\{cwire\}}
C {devices/lab_pin.sym} 220 3220 0 0 {name=l463 lab=xl1}
C {devices/lab_pin.sym} 220 3280 0 0 {name=l464 lab=vss}
C {kit/cap.sym} 360 3250 0 0 {name=Cw_yl1 value=\{cwire\}}
C {devices/lab_pin.sym} 360 3220 0 0 {name=l465 lab=yl1}
C {devices/lab_pin.sym} 360 3280 0 0 {name=l466 lab=vss}
C {kit/cap.sym} 500 3250 0 0 {name=Cw_xs2 value=\{cwire\}}
C {devices/lab_pin.sym} 500 3220 0 0 {name=l467 lab=xs2}
C {devices/lab_pin.sym} 500 3280 0 0 {name=l468 lab=vss}
C {kit/cap.sym} 640 3250 0 0 {name=Cw_ys2 value=\{cwire\}}
C {devices/lab_pin.sym} 640 3220 0 0 {name=l469 lab=ys2}
C {devices/lab_pin.sym} 640 3280 0 0 {name=l470 lab=vss}
C {kit/cap.sym} 780 3250 0 0 {name=Cw_xl2 value=\{cwire\}}
C {devices/lab_pin.sym} 780 3220 0 0 {name=l471 lab=xl2}
C {devices/lab_pin.sym} 780 3280 0 0 {name=l472 lab=vss}
C {kit/cap.sym} 920 3250 0 0 {name=Cw_yl2 value=\{cwire\}}
C {devices/lab_pin.sym} 920 3220 0 0 {name=l473 lab=yl2}
C {devices/lab_pin.sym} 920 3280 0 0 {name=l474 lab=vss}
C {kit/cap.sym} 1060 3250 0 0 {name=Cw_xs3 value=\{cwire\}}
C {devices/lab_pin.sym} 1060 3220 0 0 {name=l475 lab=xs3}
C {devices/lab_pin.sym} 1060 3280 0 0 {name=l476 lab=vss}
C {kit/cap.sym} 1200 3250 0 0 {name=Cw_ys3 value=\{cwire\}}
C {devices/lab_pin.sym} 1200 3220 0 0 {name=l477 lab=ys3}
C {devices/lab_pin.sym} 1200 3280 0 0 {name=l478 lab=vss}
C {kit/cap.sym} 1340 3250 0 0 {name=Cw_ts value=\{cwire\}}
C {devices/lab_pin.sym} 1340 3220 0 0 {name=l479 lab=ts}
C {devices/lab_pin.sym} 1340 3280 0 0 {name=l480 lab=vss}
C {kit/cap.sym} 1480 3250 0 0 {name=Cw_us value=\{cwire\}}
C {devices/lab_pin.sym} 1480 3220 0 0 {name=l481 lab=us}
C {devices/lab_pin.sym} 1480 3280 0 0 {name=l482 lab=vss}
C {kit/cap.sym} 1620 3250 0 0 {name=Cw_tl value=\{cwire\}}
C {devices/lab_pin.sym} 1620 3220 0 0 {name=l483 lab=tl}
C {devices/lab_pin.sym} 1620 3280 0 0 {name=l484 lab=vss}
C {kit/cap.sym} 1760 3250 0 0 {name=Cw_sdh value=\{cwire\}}
C {devices/lab_pin.sym} 1760 3220 0 0 {name=l485 lab=sdh}
C {devices/lab_pin.sym} 1760 3280 0 0 {name=l486 lab=vss}
C {kit/cap.sym} 1900 3250 0 0 {name=Cw_ns0 value=\{cwire\}}
C {devices/lab_pin.sym} 1900 3220 0 0 {name=l487 lab=ns0}
C {devices/lab_pin.sym} 1900 3280 0 0 {name=l488 lab=vss}
C {kit/cap.sym} 2040 3250 0 0 {name=Cw_ns1 value=\{cwire\}}
C {devices/lab_pin.sym} 2040 3220 0 0 {name=l489 lab=ns1}
C {devices/lab_pin.sym} 2040 3280 0 0 {name=l490 lab=vss}
C {kit/cap.sym} 2180 3250 0 0 {name=Cw_ns2 value=\{cwire\}}
C {devices/lab_pin.sym} 2180 3220 0 0 {name=l491 lab=ns2}
C {devices/lab_pin.sym} 2180 3280 0 0 {name=l492 lab=vss}
C {kit/cap.sym} 2320 3250 0 0 {name=Cw_ns3 value=\{cwire\}}
C {devices/lab_pin.sym} 2320 3220 0 0 {name=l493 lab=ns3}
C {devices/lab_pin.sym} 2320 3280 0 0 {name=l494 lab=vss}
C {kit/cap.sym} 2460 3250 0 0 {name=Cw_ns4 value=\{cwire\}}
C {devices/lab_pin.sym} 2460 3220 0 0 {name=l495 lab=ns4}
C {devices/lab_pin.sym} 2460 3280 0 0 {name=l496 lab=vss}
C {kit/cap.sym} -200 3380 0 0 {name=Cw_ns5 value=\{cwire\}}
C {devices/lab_pin.sym} -200 3350 0 0 {name=l497 lab=ns5}
C {devices/lab_pin.sym} -200 3410 0 0 {name=l498 lab=vss}
C {kit/cap.sym} -60 3380 0 0 {name=Cw_sds0 value=\{cwire\}}
C {devices/lab_pin.sym} -60 3350 0 0 {name=l499 lab=sds0}
C {devices/lab_pin.sym} -60 3410 0 0 {name=l500 lab=vss}
C {kit/cap.sym} 80 3380 0 0 {name=Cw_sds1 value=\{cwire\}}
C {devices/lab_pin.sym} 80 3350 0 0 {name=l501 lab=sds1}
C {devices/lab_pin.sym} 80 3410 0 0 {name=l502 lab=vss}
C {kit/cap.sym} 220 3380 0 0 {name=Cw_sds2 value=\{cwire\}}
C {devices/lab_pin.sym} 220 3350 0 0 {name=l503 lab=sds2}
C {devices/lab_pin.sym} 220 3410 0 0 {name=l504 lab=vss}
C {kit/cap.sym} 360 3380 0 0 {name=Cw_sds3 value=\{cwire\}}
C {devices/lab_pin.sym} 360 3350 0 0 {name=l505 lab=sds3}
C {devices/lab_pin.sym} 360 3410 0 0 {name=l506 lab=vss}
C {kit/cap.sym} 500 3380 0 0 {name=Cw_sds4 value=\{cwire\}}
C {devices/lab_pin.sym} 500 3350 0 0 {name=l507 lab=sds4}
C {devices/lab_pin.sym} 500 3410 0 0 {name=l508 lab=vss}
C {kit/cap.sym} 640 3380 0 0 {name=Cw_sds5 value=\{cwire\}}
C {devices/lab_pin.sym} 640 3350 0 0 {name=l509 lab=sds5}
C {devices/lab_pin.sym} 640 3410 0 0 {name=l510 lab=vss}
C {kit/cap.sym} 780 3380 0 0 {name=Cw_sdl0 value=\{cwire\}}
C {devices/lab_pin.sym} 780 3350 0 0 {name=l511 lab=sdl0}
C {devices/lab_pin.sym} 780 3410 0 0 {name=l512 lab=vss}
C {kit/cap.sym} 920 3380 0 0 {name=Cw_sdl1 value=\{cwire\}}
C {devices/lab_pin.sym} 920 3350 0 0 {name=l513 lab=sdl1}
C {devices/lab_pin.sym} 920 3410 0 0 {name=l514 lab=vss}
C {kit/cap.sym} 1060 3380 0 0 {name=Cw_sdl2 value=\{cwire\}}
C {devices/lab_pin.sym} 1060 3350 0 0 {name=l515 lab=sdl2}
C {devices/lab_pin.sym} 1060 3410 0 0 {name=l516 lab=vss}
C {kit/cap.sym} 1200 3380 0 0 {name=Cw_sdl3 value=\{cwire\}}
C {devices/lab_pin.sym} 1200 3350 0 0 {name=l517 lab=sdl3}
C {devices/lab_pin.sym} 1200 3410 0 0 {name=l518 lab=vss}
C {kit/cap.sym} 1340 3380 0 0 {name=Cw_sdl4 value=\{cwire\}}
C {devices/lab_pin.sym} 1340 3350 0 0 {name=l519 lab=sdl4}
C {devices/lab_pin.sym} 1340 3410 0 0 {name=l520 lab=vss}
C {kit/cap.sym} 1480 3380 0 0 {name=Cw_sdl5 value=\{cwire\}}
C {devices/lab_pin.sym} 1480 3350 0 0 {name=l521 lab=sdl5}
C {devices/lab_pin.sym} 1480 3410 0 0 {name=l522 lab=vss}
