v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {codes above 64 lengthen the high phase and codes below shorten it} -40 -400 0 0 0.4 0.4 {}
T {each side is split over two stages, so no node loses its swing at 6 GHz} -40 -360 0 0 0.3 0.3 {}
T {the varactors are binary, one fin a step in each stage, but for the top shortening bits} -40 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} -640 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -640 -370 0 0 {name=p2 lab=code6}
C {devices/ipin.sym} -640 -340 0 0 {name=p3 lab=code5}
C {devices/ipin.sym} -640 -310 0 0 {name=p4 lab=code4}
C {devices/ipin.sym} -640 -280 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -640 -250 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -640 -220 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -640 -190 0 0 {name=p8 lab=code0}
C {devices/ipin.sym} -640 -100 0 0 {name=p12 lab=half}
C {devices/opin.sym} -560 -400 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -640 -160 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -640 -130 0 1 {name=p11 lab=vss}

C {kit/pfet.sym} -240 -50 2 1 {name=Np_in model=pmos_lvt nfin=2}
C {kit/nfet.sym} -240 50 0 0 {name=Nn_in model=nmos_lvt nfin=2}
N -220 -50 -220 -80 {}
N -220 50 -220 80 {}
N -260 -50 -260 0 {}
N -260 0 -260 50 {}
N -220 -20 -220 0 {}
N -220 0 -220 20 {}
N -220 0 -20 0 {}
C {devices/lab_pin.sym} -220 -80 0 1 {name=li1 lab=vdd}
C {devices/lab_pin.sym} -220 80 0 1 {name=li2 lab=vss}
C {devices/lab_pin.sym} -260 0 0 0 {name=li3 lab=in}
C {devices/lab_pin.sym} -160 0 0 1 {name=li4 lab=n0}

T {shortening stage 1, weak pull-up} -40 -220 0 0 0.3 0.3 {}
T {pull-up weak, so the loads slow the rising edge} -40 -185 0 0 0.2 0.2 {}
T {pull-down strong, so the falling edge barely moves} -40 -165 0 0 0.2 0.2 {}
T {bits 3 to 5 about 3 % above binary, for the reach at ff} 560 215 0 0 0.2 0.2 {}
T {one step, so code 63 sits below 64} 980 215 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 -50 2 1 {name=Np_s1 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 0 50 0 0 {name=Nn_s1 model=nmos_lvt nfin=3}
N 20 -50 20 -80 {}
N 20 50 20 80 {}
N -20 -50 -20 0 {}
N -20 0 -20 50 {}
N 20 -20 20 0 {}
N 20 0 20 20 {}
N 20 0 140 0 {}
N 140 0 280 0 {}
N 280 0 420 0 {}
N 420 0 560 0 {}
N 560 0 700 0 {}
N 700 0 840 0 {}
N 840 0 980 0 {}
N 980 0 1100 0 {}
N 140 0 140 160 {}
N 280 0 280 160 {}
N 420 0 420 160 {}
N 560 0 560 160 {}
N 700 0 700 160 {}
N 840 0 840 160 {}
N 980 0 980 160 {}
C {devices/lab_pin.sym} 20 -80 0 1 {name=la1 lab=vdd}
C {devices/lab_pin.sym} 20 80 0 1 {name=la2 lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=la3 lab=xs1}
C {kit/pfet.sym} 160 160 2 1 {name=Nvs1_0 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 300 160 2 1 {name=Nvs1_1 model=pmos_lvt nfin=2}
C {kit/pfet.sym} 440 160 2 1 {name=Nvs1_2 model=pmos_lvt nfin=4}
C {kit/pfet.sym} 580 160 2 1 {name=Nvs1_3 model=pmos_lvt nfin=9}
C {kit/pfet.sym} 720 160 2 1 {name=Nvs1_4 model=pmos_lvt nfin=17}
C {kit/pfet.sym} 860 160 2 1 {name=Nvs1_5 model=pmos_lvt nfin=33}
C {kit/pfet.sym} 1000 160 2 1 {name=Nvs1_u model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 130 0 1 {name=la4 lab=sds0}
C {devices/lab_pin.sym} 180 160 0 1 {name=la5 lab=vdd}
C {devices/lab_pin.sym} 180 190 0 1 {name=la6 lab=sds0}
C {devices/lab_pin.sym} 320 130 0 1 {name=la7 lab=sds1}
C {devices/lab_pin.sym} 320 160 0 1 {name=la8 lab=vdd}
C {devices/lab_pin.sym} 320 190 0 1 {name=la9 lab=sds1}
C {devices/lab_pin.sym} 460 130 0 1 {name=la10 lab=sds2}
C {devices/lab_pin.sym} 460 160 0 1 {name=la11 lab=vdd}
C {devices/lab_pin.sym} 460 190 0 1 {name=la12 lab=sds2}
C {devices/lab_pin.sym} 600 130 0 1 {name=la13 lab=sds3}
C {devices/lab_pin.sym} 600 160 0 1 {name=la14 lab=vdd}
C {devices/lab_pin.sym} 600 190 0 1 {name=la15 lab=sds3}
C {devices/lab_pin.sym} 740 130 0 1 {name=la16 lab=sds4}
C {devices/lab_pin.sym} 740 160 0 1 {name=la17 lab=vdd}
C {devices/lab_pin.sym} 740 190 0 1 {name=la18 lab=sds4}
C {devices/lab_pin.sym} 880 130 0 1 {name=la19 lab=sds5}
C {devices/lab_pin.sym} 880 160 0 1 {name=la20 lab=vdd}
C {devices/lab_pin.sym} 880 190 0 1 {name=la21 lab=sds5}
C {devices/lab_pin.sym} 1020 130 0 1 {name=la22 lab=ts}
C {devices/lab_pin.sym} 1020 160 0 1 {name=la23 lab=vdd}
C {devices/lab_pin.sym} 1020 190 0 1 {name=la24 lab=ts}
C {kit/pfet.sym} 1120 -50 2 1 {name=Np_rs1 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 1120 50 0 0 {name=Nn_rs1 model=nmos_lvt nfin=2}
N 1140 -50 1140 -80 {}
N 1140 50 1140 80 {}
N 1100 -50 1100 0 {}
N 1100 0 1100 50 {}
N 1140 -20 1140 0 {}
N 1140 0 1140 20 {}
N 1140 0 1380 0 {}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=la25 lab=vdd}
C {devices/lab_pin.sym} 1140 80 0 1 {name=la26 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=la27 lab=ys1}

T {lengthening stage 1, weak pull-down} 1360 -220 0 0 0.3 0.3 {}
T {pull-up strong, so the rising edge barely moves} 1360 -185 0 0 0.2 0.2 {}
T {pull-down weak rvt, step matches the other side} 1360 -165 0 0 0.2 0.2 {}
C {kit/pfet.sym} 1400 -50 2 1 {name=Np_l1 model=pmos_lvt nfin=3}
C {kit/nfet.sym} 1400 50 0 0 {name=Nn_l1 model=nmos_rvt nfin=1}
N 1420 -50 1420 -80 {}
N 1420 50 1420 80 {}
N 1380 -50 1380 0 {}
N 1380 0 1380 50 {}
N 1420 -20 1420 0 {}
N 1420 0 1420 20 {}
N 1420 0 1540 0 {}
N 1540 0 1680 0 {}
N 1680 0 1820 0 {}
N 1820 0 1960 0 {}
N 1960 0 2100 0 {}
N 2100 0 2240 0 {}
N 2240 0 2500 0 {}
N 1540 0 1540 160 {}
N 1680 0 1680 160 {}
N 1820 0 1820 160 {}
N 1960 0 1960 160 {}
N 2100 0 2100 160 {}
N 2240 0 2240 160 {}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} 1420 80 0 1 {name=lb2 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 1 {name=lb3 lab=xl1}
C {kit/nfet.sym} 1560 160 0 0 {name=Nvl1_0 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1700 160 0 0 {name=Nvl1_1 model=nmos_lvt nfin=2}
C {kit/nfet.sym} 1840 160 0 0 {name=Nvl1_2 model=nmos_lvt nfin=4}
C {kit/nfet.sym} 1980 160 0 0 {name=Nvl1_3 model=nmos_lvt nfin=8}
C {kit/nfet.sym} 2120 160 0 0 {name=Nvl1_4 model=nmos_lvt nfin=16}
C {kit/nfet.sym} 2260 160 0 0 {name=Nvl1_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1580 130 0 1 {name=lb4 lab=sdl0}
C {devices/lab_pin.sym} 1580 160 0 1 {name=lb5 lab=vss}
C {devices/lab_pin.sym} 1580 190 0 1 {name=lb6 lab=sdl0}
C {devices/lab_pin.sym} 1720 130 0 1 {name=lb7 lab=sdl1}
C {devices/lab_pin.sym} 1720 160 0 1 {name=lb8 lab=vss}
C {devices/lab_pin.sym} 1720 190 0 1 {name=lb9 lab=sdl1}
C {devices/lab_pin.sym} 1860 130 0 1 {name=lb10 lab=sdl2}
C {devices/lab_pin.sym} 1860 160 0 1 {name=lb11 lab=vss}
C {devices/lab_pin.sym} 1860 190 0 1 {name=lb12 lab=sdl2}
C {devices/lab_pin.sym} 2000 130 0 1 {name=lb13 lab=sdl3}
C {devices/lab_pin.sym} 2000 160 0 1 {name=lb14 lab=vss}
C {devices/lab_pin.sym} 2000 190 0 1 {name=lb15 lab=sdl3}
C {devices/lab_pin.sym} 2140 130 0 1 {name=lb16 lab=sdl4}
C {devices/lab_pin.sym} 2140 160 0 1 {name=lb17 lab=vss}
C {devices/lab_pin.sym} 2140 190 0 1 {name=lb18 lab=sdl4}
C {devices/lab_pin.sym} 2280 130 0 1 {name=lb19 lab=sdl5}
C {devices/lab_pin.sym} 2280 160 0 1 {name=lb20 lab=vss}
C {devices/lab_pin.sym} 2280 190 0 1 {name=lb21 lab=sdl5}
C {kit/pfet.sym} 2520 -50 2 1 {name=Np_rl1 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 2520 50 0 0 {name=Nn_rl1 model=nmos_lvt nfin=2}
N 2540 -50 2540 -80 {}
N 2540 50 2540 80 {}
N 2500 -50 2500 0 {}
N 2500 0 2500 50 {}
N 2540 -20 2540 0 {}
N 2540 0 2540 20 {}
N 2540 0 2620 0 {}
C {devices/lab_pin.sym} 2540 -80 0 1 {name=lb22 lab=vdd}
C {devices/lab_pin.sym} 2540 80 0 1 {name=lb23 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lb24 lab=yl1}

T {shortening stage 2, weak pull-up} -40 280 0 0 0.3 0.3 {}
T {pull-up weak, so the loads slow the rising edge} -40 315 0 0 0.2 0.2 {}
T {pull-down strong, so the falling edge barely moves} -40 335 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 430 2 1 {name=Np_s2 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 0 530 0 0 {name=Nn_s2 model=nmos_lvt nfin=3}
N 20 430 20 400 {}
N 20 530 20 560 {}
N -20 430 -20 480 {}
N -20 480 -20 530 {}
N 20 460 20 480 {}
N 20 480 20 500 {}
N 20 480 140 480 {}
N 140 480 280 480 {}
N 280 480 420 480 {}
N 420 480 560 480 {}
N 560 480 700 480 {}
N 700 480 840 480 {}
N 840 480 1100 480 {}
N 140 480 140 640 {}
N 280 480 280 640 {}
N 420 480 420 640 {}
N 560 480 560 640 {}
N 700 480 700 640 {}
N 840 480 840 640 {}
C {devices/lab_pin.sym} -20 480 0 0 {name=lc1 lab=yl1}
C {devices/lab_pin.sym} 20 400 0 1 {name=lc2 lab=vdd}
C {devices/lab_pin.sym} 20 560 0 1 {name=lc3 lab=vss}
C {devices/lab_pin.sym} 60 480 0 1 {name=lc4 lab=xs2}
C {kit/pfet.sym} 160 640 2 1 {name=Nvs2_0 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 300 640 2 1 {name=Nvs2_1 model=pmos_lvt nfin=2}
C {kit/pfet.sym} 440 640 2 1 {name=Nvs2_2 model=pmos_lvt nfin=4}
C {kit/pfet.sym} 580 640 2 1 {name=Nvs2_3 model=pmos_lvt nfin=8}
C {kit/pfet.sym} 720 640 2 1 {name=Nvs2_4 model=pmos_lvt nfin=16}
C {kit/pfet.sym} 860 640 2 1 {name=Nvs2_5 model=pmos_lvt nfin=33}
C {devices/lab_pin.sym} 180 610 0 1 {name=lc5 lab=sds0}
C {devices/lab_pin.sym} 180 640 0 1 {name=lc6 lab=vdd}
C {devices/lab_pin.sym} 180 670 0 1 {name=lc7 lab=sds0}
C {devices/lab_pin.sym} 320 610 0 1 {name=lc8 lab=sds1}
C {devices/lab_pin.sym} 320 640 0 1 {name=lc9 lab=vdd}
C {devices/lab_pin.sym} 320 670 0 1 {name=lc10 lab=sds1}
C {devices/lab_pin.sym} 460 610 0 1 {name=lc11 lab=sds2}
C {devices/lab_pin.sym} 460 640 0 1 {name=lc12 lab=vdd}
C {devices/lab_pin.sym} 460 670 0 1 {name=lc13 lab=sds2}
C {devices/lab_pin.sym} 600 610 0 1 {name=lc14 lab=sds3}
C {devices/lab_pin.sym} 600 640 0 1 {name=lc15 lab=vdd}
C {devices/lab_pin.sym} 600 670 0 1 {name=lc16 lab=sds3}
C {devices/lab_pin.sym} 740 610 0 1 {name=lc17 lab=sds4}
C {devices/lab_pin.sym} 740 640 0 1 {name=lc18 lab=vdd}
C {devices/lab_pin.sym} 740 670 0 1 {name=lc19 lab=sds4}
C {devices/lab_pin.sym} 880 610 0 1 {name=lc20 lab=sds5}
C {devices/lab_pin.sym} 880 640 0 1 {name=lc21 lab=vdd}
C {devices/lab_pin.sym} 880 670 0 1 {name=lc22 lab=sds5}
C {kit/pfet.sym} 1120 430 2 1 {name=Np_rs2 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 1120 530 0 0 {name=Nn_rs2 model=nmos_lvt nfin=2}
N 1140 430 1140 400 {}
N 1140 530 1140 560 {}
N 1100 430 1100 480 {}
N 1100 480 1100 530 {}
N 1140 460 1140 480 {}
N 1140 480 1140 500 {}
N 1140 480 1380 480 {}
C {devices/lab_pin.sym} 1140 400 0 1 {name=lc23 lab=vdd}
C {devices/lab_pin.sym} 1140 560 0 1 {name=lc24 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 1 {name=lc25 lab=ys2}

T {lengthening stage 2, weak pull-down} 1360 280 0 0 0.3 0.3 {}
T {pull-up strong, so the rising edge barely moves} 1360 315 0 0 0.2 0.2 {}
T {pull-down weak rvt, step matches the other side} 1360 335 0 0 0.2 0.2 {}
T {drives the gate and the replica} 2560 370 0 0 0.2 0.2 {}
C {kit/pfet.sym} 1400 430 2 1 {name=Np_l2 model=pmos_lvt nfin=3}
C {kit/nfet.sym} 1400 530 0 0 {name=Nn_l2 model=nmos_rvt nfin=1}
N 1420 430 1420 400 {}
N 1420 530 1420 560 {}
N 1380 430 1380 480 {}
N 1380 480 1380 530 {}
N 1420 460 1420 480 {}
N 1420 480 1420 500 {}
N 1420 480 1540 480 {}
N 1540 480 1680 480 {}
N 1680 480 1820 480 {}
N 1820 480 1960 480 {}
N 1960 480 2100 480 {}
N 2100 480 2240 480 {}
N 2240 480 2500 480 {}
N 1540 480 1540 640 {}
N 1680 480 1680 640 {}
N 1820 480 1820 640 {}
N 1960 480 1960 640 {}
N 2100 480 2100 640 {}
N 2240 480 2240 640 {}
C {devices/lab_pin.sym} 1420 400 0 1 {name=ld1 lab=vdd}
C {devices/lab_pin.sym} 1420 560 0 1 {name=ld2 lab=vss}
C {devices/lab_pin.sym} 1460 480 0 1 {name=ld3 lab=xl2}
C {kit/nfet.sym} 1560 640 0 0 {name=Nvl2_0 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1700 640 0 0 {name=Nvl2_1 model=nmos_lvt nfin=2}
C {kit/nfet.sym} 1840 640 0 0 {name=Nvl2_2 model=nmos_lvt nfin=4}
C {kit/nfet.sym} 1980 640 0 0 {name=Nvl2_3 model=nmos_lvt nfin=8}
C {kit/nfet.sym} 2120 640 0 0 {name=Nvl2_4 model=nmos_lvt nfin=16}
C {kit/nfet.sym} 2260 640 0 0 {name=Nvl2_5 model=nmos_lvt nfin=32}
C {devices/lab_pin.sym} 1580 610 0 1 {name=ld4 lab=sdl0}
C {devices/lab_pin.sym} 1580 640 0 1 {name=ld5 lab=vss}
C {devices/lab_pin.sym} 1580 670 0 1 {name=ld6 lab=sdl0}
C {devices/lab_pin.sym} 1720 610 0 1 {name=ld7 lab=sdl1}
C {devices/lab_pin.sym} 1720 640 0 1 {name=ld8 lab=vss}
C {devices/lab_pin.sym} 1720 670 0 1 {name=ld9 lab=sdl1}
C {devices/lab_pin.sym} 1860 610 0 1 {name=ld10 lab=sdl2}
C {devices/lab_pin.sym} 1860 640 0 1 {name=ld11 lab=vss}
C {devices/lab_pin.sym} 1860 670 0 1 {name=ld12 lab=sdl2}
C {devices/lab_pin.sym} 2000 610 0 1 {name=ld13 lab=sdl3}
C {devices/lab_pin.sym} 2000 640 0 1 {name=ld14 lab=vss}
C {devices/lab_pin.sym} 2000 670 0 1 {name=ld15 lab=sdl3}
C {devices/lab_pin.sym} 2140 610 0 1 {name=ld16 lab=sdl4}
C {devices/lab_pin.sym} 2140 640 0 1 {name=ld17 lab=vss}
C {devices/lab_pin.sym} 2140 670 0 1 {name=ld18 lab=sdl4}
C {devices/lab_pin.sym} 2280 610 0 1 {name=ld19 lab=sdl5}
C {devices/lab_pin.sym} 2280 640 0 1 {name=ld20 lab=vss}
C {devices/lab_pin.sym} 2280 670 0 1 {name=ld21 lab=sdl5}
C {kit/pfet.sym} 2520 430 2 1 {name=Np_rl2 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 2520 530 0 0 {name=Nn_rl2 model=nmos_lvt nfin=2}
N 2540 430 2540 400 {}
N 2540 530 2540 560 {}
N 2500 430 2500 480 {}
N 2500 480 2500 530 {}
N 2540 460 2540 480 {}
N 2540 480 2540 500 {}
N 2540 480 2640 480 {}
C {devices/lab_pin.sym} 2540 400 0 1 {name=ld22 lab=vdd}
C {devices/lab_pin.sym} 2540 560 0 1 {name=ld23 lab=vss}
C {devices/lab_pin.sym} 2570 480 0 1 {name=ld24 lab=yl2}
C {kit/pfet.sym} 2660 430 2 1 {name=Np_o model=pmos_lvt nfin=8}
C {kit/nfet.sym} 2660 530 0 0 {name=Nn_o model=nmos_lvt nfin=8}
N 2680 430 2680 400 {}
N 2680 530 2680 560 {}
N 2640 430 2640 480 {}
N 2640 480 2640 530 {}
N 2680 460 2680 480 {}
N 2680 480 2680 500 {}
N 2680 480 2760 480 {}
C {devices/lab_pin.sym} 2680 400 0 1 {name=ld25 lab=vdd}
C {devices/lab_pin.sym} 2680 560 0 1 {name=ld26 lab=vss}
C {devices/lab_pin.sym} 2760 480 0 1 {name=ld27 lab=out}

T {shortening loads, nor of code6 and the bit} -40 935 0 0 0.3 0.3 {}
T {ts is the inverse of code6, so neither shared node floats at dc} -40 972 0 0 0.25 0.25 {}
T {shared by six bits} 110 1045 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 1050 2 1 {name=Np_ts model=pmos_lvt nfin=16}
C {kit/nfet.sym} 0 1150 0 0 {name=Nn_ts model=nmos_lvt nfin=1}
N 20 1050 20 1020 {}
N 20 1150 20 1180 {}
N -20 1050 -20 1100 {}
N -20 1100 -20 1150 {}
N 20 1080 20 1100 {}
N 20 1100 20 1120 {}
N 20 1100 260 1100 {}
N 260 1100 620 1100 {}
N 620 1100 980 1100 {}
N 980 1100 1340 1100 {}
N 1340 1100 1700 1100 {}
N 1700 1100 2060 1100 {}
C {devices/lab_pin.sym} 20 1020 0 1 {name=le1 lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=le2 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=le3 lab=code6}
C {devices/lab_pin.sym} 120 1100 0 1 {name=le4 lab=ts}

C {kit/pfet.sym} 240 1200 2 1 {name=Np_ds0 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 240 1300 0 0 {name=Nn_ds0a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 420 1300 0 0 {name=Nn_ds0b model=nmos_lvt nfin=1}
N 260 1100 260 1170 {}
N 260 1230 260 1250 {}
N 260 1250 260 1270 {}
N 260 1250 440 1250 {}
N 440 1250 440 1270 {}
N 260 1300 260 1330 {}
N 440 1300 440 1330 {}
C {devices/lab_pin.sym} 220 1200 0 0 {name=le5 lab=code0}
C {devices/lab_pin.sym} 260 1200 0 1 {name=le6 lab=vdd}
C {devices/lab_pin.sym} 320 1250 0 1 {name=le7 lab=sds0}
C {devices/lab_pin.sym} 220 1300 0 0 {name=le8 lab=code0}
C {devices/lab_pin.sym} 400 1300 0 0 {name=le9 lab=code6}
C {devices/lab_pin.sym} 260 1330 0 1 {name=le10 lab=vss}
C {devices/lab_pin.sym} 440 1330 0 1 {name=le11 lab=vss}

C {kit/pfet.sym} 600 1200 2 1 {name=Np_ds1 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 600 1300 0 0 {name=Nn_ds1a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 780 1300 0 0 {name=Nn_ds1b model=nmos_lvt nfin=1}
N 620 1100 620 1170 {}
N 620 1230 620 1250 {}
N 620 1250 620 1270 {}
N 620 1250 800 1250 {}
N 800 1250 800 1270 {}
N 620 1300 620 1330 {}
N 800 1300 800 1330 {}
C {devices/lab_pin.sym} 580 1200 0 0 {name=le12 lab=code1}
C {devices/lab_pin.sym} 620 1200 0 1 {name=le13 lab=vdd}
C {devices/lab_pin.sym} 680 1250 0 1 {name=le14 lab=sds1}
C {devices/lab_pin.sym} 580 1300 0 0 {name=le15 lab=code1}
C {devices/lab_pin.sym} 760 1300 0 0 {name=le16 lab=code6}
C {devices/lab_pin.sym} 620 1330 0 1 {name=le17 lab=vss}
C {devices/lab_pin.sym} 800 1330 0 1 {name=le18 lab=vss}

C {kit/pfet.sym} 960 1200 2 1 {name=Np_ds2 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 960 1300 0 0 {name=Nn_ds2a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1140 1300 0 0 {name=Nn_ds2b model=nmos_lvt nfin=1}
N 980 1100 980 1170 {}
N 980 1230 980 1250 {}
N 980 1250 980 1270 {}
N 980 1250 1160 1250 {}
N 1160 1250 1160 1270 {}
N 980 1300 980 1330 {}
N 1160 1300 1160 1330 {}
C {devices/lab_pin.sym} 940 1200 0 0 {name=le19 lab=code2}
C {devices/lab_pin.sym} 980 1200 0 1 {name=le20 lab=vdd}
C {devices/lab_pin.sym} 1040 1250 0 1 {name=le21 lab=sds2}
C {devices/lab_pin.sym} 940 1300 0 0 {name=le22 lab=code2}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=le23 lab=code6}
C {devices/lab_pin.sym} 980 1330 0 1 {name=le24 lab=vss}
C {devices/lab_pin.sym} 1160 1330 0 1 {name=le25 lab=vss}

C {kit/pfet.sym} 1320 1200 2 1 {name=Np_ds3 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 1320 1300 0 0 {name=Nn_ds3a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1500 1300 0 0 {name=Nn_ds3b model=nmos_lvt nfin=1}
N 1340 1100 1340 1170 {}
N 1340 1230 1340 1250 {}
N 1340 1250 1340 1270 {}
N 1340 1250 1520 1250 {}
N 1520 1250 1520 1270 {}
N 1340 1300 1340 1330 {}
N 1520 1300 1520 1330 {}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=le26 lab=code3}
C {devices/lab_pin.sym} 1340 1200 0 1 {name=le27 lab=vdd}
C {devices/lab_pin.sym} 1400 1250 0 1 {name=le28 lab=sds3}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=le29 lab=code3}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=le30 lab=code6}
C {devices/lab_pin.sym} 1340 1330 0 1 {name=le31 lab=vss}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=le32 lab=vss}

C {kit/pfet.sym} 1680 1200 2 1 {name=Np_ds4 model=pmos_lvt nfin=4}
C {kit/nfet.sym} 1680 1300 0 0 {name=Nn_ds4a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1860 1300 0 0 {name=Nn_ds4b model=nmos_lvt nfin=1}
N 1700 1100 1700 1170 {}
N 1700 1230 1700 1250 {}
N 1700 1250 1700 1270 {}
N 1700 1250 1880 1250 {}
N 1880 1250 1880 1270 {}
N 1700 1300 1700 1330 {}
N 1880 1300 1880 1330 {}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=le33 lab=code4}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=le34 lab=vdd}
C {devices/lab_pin.sym} 1760 1250 0 1 {name=le35 lab=sds4}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=le36 lab=code4}
C {devices/lab_pin.sym} 1840 1300 0 0 {name=le37 lab=code6}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=le38 lab=vss}
C {devices/lab_pin.sym} 1880 1330 0 1 {name=le39 lab=vss}

C {kit/pfet.sym} 2040 1200 2 1 {name=Np_ds5 model=pmos_lvt nfin=8}
C {kit/nfet.sym} 2040 1300 0 0 {name=Nn_ds5a model=nmos_lvt nfin=1}
C {kit/nfet.sym} 2220 1300 0 0 {name=Nn_ds5b model=nmos_lvt nfin=1}
N 2060 1100 2060 1170 {}
N 2060 1230 2060 1250 {}
N 2060 1250 2060 1270 {}
N 2060 1250 2240 1250 {}
N 2240 1250 2240 1270 {}
N 2060 1300 2060 1330 {}
N 2240 1300 2240 1330 {}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=le40 lab=code5}
C {devices/lab_pin.sym} 2060 1200 0 1 {name=le41 lab=vdd}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=le42 lab=sds5}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=le43 lab=code5}
C {devices/lab_pin.sym} 2200 1300 0 0 {name=le44 lab=code6}
C {devices/lab_pin.sym} 2060 1330 0 1 {name=le45 lab=vss}
C {devices/lab_pin.sym} 2240 1330 0 1 {name=le46 lab=vss}

T {lengthening loads, nand of code6 and the bit} -40 1400 0 0 0.3 0.3 {}
T {shared by six bits} 110 1755 0 0 0.2 0.2 {}
C {kit/pfet.sym} 0 1650 2 1 {name=Np_tl model=pmos_lvt nfin=1}
C {kit/nfet.sym} 0 1750 0 0 {name=Nn_tl model=nmos_lvt nfin=16}
N 20 1650 20 1620 {}
N 20 1750 20 1780 {}
N -20 1650 -20 1700 {}
N -20 1700 -20 1750 {}
N 20 1680 20 1700 {}
N 20 1700 20 1720 {}
N 20 1700 260 1700 {}
N 260 1700 620 1700 {}
N 620 1700 980 1700 {}
N 980 1700 1340 1700 {}
N 1340 1700 1700 1700 {}
N 1700 1700 2060 1700 {}
C {devices/lab_pin.sym} 20 1620 0 1 {name=lf1 lab=vdd}
C {devices/lab_pin.sym} 20 1780 0 1 {name=lf2 lab=vss}
C {devices/lab_pin.sym} -20 1700 0 0 {name=lf3 lab=code6}
C {devices/lab_pin.sym} 120 1700 0 1 {name=lf4 lab=tl}

C {kit/pfet.sym} 240 1500 2 1 {name=Np_dl0a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 420 1500 2 1 {name=Np_dl0b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 240 1600 0 0 {name=Nn_dl0 model=nmos_lvt nfin=1}
N 260 1500 260 1470 {}
N 440 1500 440 1470 {}
N 260 1530 260 1550 {}
N 440 1530 440 1550 {}
N 260 1550 440 1550 {}
N 260 1550 260 1570 {}
N 260 1630 260 1700 {}
C {devices/lab_pin.sym} 260 1470 0 1 {name=lf5 lab=vdd}
C {devices/lab_pin.sym} 440 1470 0 1 {name=lf6 lab=vdd}
C {devices/lab_pin.sym} 220 1500 0 0 {name=lf7 lab=code0}
C {devices/lab_pin.sym} 400 1500 0 0 {name=lf8 lab=code6}
C {devices/lab_pin.sym} 320 1550 0 1 {name=lf9 lab=sdl0}
C {devices/lab_pin.sym} 220 1600 0 0 {name=lf10 lab=code0}
C {devices/lab_pin.sym} 260 1600 0 1 {name=lf11 lab=vss}

C {kit/pfet.sym} 600 1500 2 1 {name=Np_dl1a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 780 1500 2 1 {name=Np_dl1b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 600 1600 0 0 {name=Nn_dl1 model=nmos_lvt nfin=1}
N 620 1500 620 1470 {}
N 800 1500 800 1470 {}
N 620 1530 620 1550 {}
N 800 1530 800 1550 {}
N 620 1550 800 1550 {}
N 620 1550 620 1570 {}
N 620 1630 620 1700 {}
C {devices/lab_pin.sym} 620 1470 0 1 {name=lf12 lab=vdd}
C {devices/lab_pin.sym} 800 1470 0 1 {name=lf13 lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=lf14 lab=code1}
C {devices/lab_pin.sym} 760 1500 0 0 {name=lf15 lab=code6}
C {devices/lab_pin.sym} 680 1550 0 1 {name=lf16 lab=sdl1}
C {devices/lab_pin.sym} 580 1600 0 0 {name=lf17 lab=code1}
C {devices/lab_pin.sym} 620 1600 0 1 {name=lf18 lab=vss}

C {kit/pfet.sym} 960 1500 2 1 {name=Np_dl2a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 1140 1500 2 1 {name=Np_dl2b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 960 1600 0 0 {name=Nn_dl2 model=nmos_lvt nfin=1}
N 980 1500 980 1470 {}
N 1160 1500 1160 1470 {}
N 980 1530 980 1550 {}
N 1160 1530 1160 1550 {}
N 980 1550 1160 1550 {}
N 980 1550 980 1570 {}
N 980 1630 980 1700 {}
C {devices/lab_pin.sym} 980 1470 0 1 {name=lf19 lab=vdd}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=lf20 lab=vdd}
C {devices/lab_pin.sym} 940 1500 0 0 {name=lf21 lab=code2}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=lf22 lab=code6}
C {devices/lab_pin.sym} 1040 1550 0 1 {name=lf23 lab=sdl2}
C {devices/lab_pin.sym} 940 1600 0 0 {name=lf24 lab=code2}
C {devices/lab_pin.sym} 980 1600 0 1 {name=lf25 lab=vss}

C {kit/pfet.sym} 1320 1500 2 1 {name=Np_dl3a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 1500 1500 2 1 {name=Np_dl3b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 1320 1600 0 0 {name=Nn_dl3 model=nmos_lvt nfin=2}
N 1340 1500 1340 1470 {}
N 1520 1500 1520 1470 {}
N 1340 1530 1340 1550 {}
N 1520 1530 1520 1550 {}
N 1340 1550 1520 1550 {}
N 1340 1550 1340 1570 {}
N 1340 1630 1340 1700 {}
C {devices/lab_pin.sym} 1340 1470 0 1 {name=lf26 lab=vdd}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=lf27 lab=vdd}
C {devices/lab_pin.sym} 1300 1500 0 0 {name=lf28 lab=code3}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=lf29 lab=code6}
C {devices/lab_pin.sym} 1400 1550 0 1 {name=lf30 lab=sdl3}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=lf31 lab=code3}
C {devices/lab_pin.sym} 1340 1600 0 1 {name=lf32 lab=vss}

C {kit/pfet.sym} 1680 1500 2 1 {name=Np_dl4a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 1860 1500 2 1 {name=Np_dl4b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 1680 1600 0 0 {name=Nn_dl4 model=nmos_lvt nfin=4}
N 1700 1500 1700 1470 {}
N 1880 1500 1880 1470 {}
N 1700 1530 1700 1550 {}
N 1880 1530 1880 1550 {}
N 1700 1550 1880 1550 {}
N 1700 1550 1700 1570 {}
N 1700 1630 1700 1700 {}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=lf33 lab=vdd}
C {devices/lab_pin.sym} 1880 1470 0 1 {name=lf34 lab=vdd}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=lf35 lab=code4}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=lf36 lab=code6}
C {devices/lab_pin.sym} 1760 1550 0 1 {name=lf37 lab=sdl4}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=lf38 lab=code4}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=lf39 lab=vss}

C {kit/pfet.sym} 2040 1500 2 1 {name=Np_dl5a model=pmos_lvt nfin=1}
C {kit/pfet.sym} 2220 1500 2 1 {name=Np_dl5b model=pmos_lvt nfin=1}
C {kit/nfet.sym} 2040 1600 0 0 {name=Nn_dl5 model=nmos_lvt nfin=8}
N 2060 1500 2060 1470 {}
N 2240 1500 2240 1470 {}
N 2060 1530 2060 1550 {}
N 2240 1530 2240 1550 {}
N 2060 1550 2240 1550 {}
N 2060 1550 2060 1570 {}
N 2060 1630 2060 1700 {}
C {devices/lab_pin.sym} 2060 1470 0 1 {name=lf40 lab=vdd}
C {devices/lab_pin.sym} 2240 1470 0 1 {name=lf41 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=lf42 lab=code5}
C {devices/lab_pin.sym} 2200 1500 0 0 {name=lf43 lab=code6}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=lf44 lab=sdl5}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=lf45 lab=code5}
C {devices/lab_pin.sym} 2060 1600 0 1 {name=lf46 lab=vss}

T {wire loads} -40 1850 0 0 0.3 0.3 {}
C {kit/cap.sym} 0 1930 0 0 {name=Cw_n0 value=\{cwire\}}
C {kit/cap.sym} 140 1930 0 0 {name=Cw_xs1 value=\{cwire\}}
C {kit/cap.sym} 280 1930 0 0 {name=Cw_ys1 value=\{cwire\}}
C {kit/cap.sym} 420 1930 0 0 {name=Cw_xl1 value=\{cwire\}}
C {kit/cap.sym} 560 1930 0 0 {name=Cw_yl1 value=\{cwire\}}
C {kit/cap.sym} 700 1930 0 0 {name=Cw_xs2 value=\{cwire\}}
C {kit/cap.sym} 840 1930 0 0 {name=Cw_ys2 value=\{cwire\}}
C {kit/cap.sym} 980 1930 0 0 {name=Cw_xl2 value=\{cwire\}}
C {kit/cap.sym} 1120 1930 0 0 {name=Cw_yl2 value=\{cwire\}}
C {kit/cap.sym} 1260 1930 0 0 {name=Cw_ts value=\{cwire\}}
C {kit/cap.sym} 1400 1930 0 0 {name=Cw_tl value=\{cwire\}}
C {kit/cap.sym} 0 2060 0 0 {name=Cw_sds0 value=\{cwire\}}
C {kit/cap.sym} 140 2060 0 0 {name=Cw_sds1 value=\{cwire\}}
C {kit/cap.sym} 280 2060 0 0 {name=Cw_sds2 value=\{cwire\}}
C {kit/cap.sym} 420 2060 0 0 {name=Cw_sds3 value=\{cwire\}}
C {kit/cap.sym} 560 2060 0 0 {name=Cw_sds4 value=\{cwire\}}
C {kit/cap.sym} 700 2060 0 0 {name=Cw_sds5 value=\{cwire\}}
C {kit/cap.sym} 840 2060 0 0 {name=Cw_sdl0 value=\{cwire\}}
C {kit/cap.sym} 980 2060 0 0 {name=Cw_sdl1 value=\{cwire\}}
C {kit/cap.sym} 1120 2060 0 0 {name=Cw_sdl2 value=\{cwire\}}
C {kit/cap.sym} 1260 2060 0 0 {name=Cw_sdl3 value=\{cwire\}}
C {kit/cap.sym} 1400 2060 0 0 {name=Cw_sdl4 value=\{cwire\}}
C {kit/cap.sym} 1540 2060 0 0 {name=Cw_sdl5 value=\{cwire\}}
C {devices/lab_pin.sym} 0 1900 0 0 {name=lw1 lab=n0}
C {devices/lab_pin.sym} 140 1900 0 0 {name=lw2 lab=xs1}
C {devices/lab_pin.sym} 280 1900 0 0 {name=lw3 lab=ys1}
C {devices/lab_pin.sym} 420 1900 0 0 {name=lw4 lab=xl1}
C {devices/lab_pin.sym} 560 1900 0 0 {name=lw5 lab=yl1}
C {devices/lab_pin.sym} 700 1900 0 0 {name=lw6 lab=xs2}
C {devices/lab_pin.sym} 840 1900 0 0 {name=lw7 lab=ys2}
C {devices/lab_pin.sym} 980 1900 0 0 {name=lw8 lab=xl2}
C {devices/lab_pin.sym} 1120 1900 0 0 {name=lw9 lab=yl2}
C {devices/lab_pin.sym} 1260 1900 0 0 {name=lw10 lab=ts}
C {devices/lab_pin.sym} 1400 1900 0 0 {name=lw11 lab=tl}
C {devices/lab_pin.sym} 0 2030 0 0 {name=lw12 lab=sds0}
C {devices/lab_pin.sym} 140 2030 0 0 {name=lw13 lab=sds1}
C {devices/lab_pin.sym} 280 2030 0 0 {name=lw14 lab=sds2}
C {devices/lab_pin.sym} 420 2030 0 0 {name=lw15 lab=sds3}
C {devices/lab_pin.sym} 560 2030 0 0 {name=lw16 lab=sds4}
C {devices/lab_pin.sym} 700 2030 0 0 {name=lw17 lab=sds5}
C {devices/lab_pin.sym} 840 2030 0 0 {name=lw18 lab=sdl0}
C {devices/lab_pin.sym} 980 2030 0 0 {name=lw19 lab=sdl1}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=lw20 lab=sdl2}
C {devices/lab_pin.sym} 1260 2030 0 0 {name=lw21 lab=sdl3}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=lw22 lab=sdl4}
C {devices/lab_pin.sym} 1540 2030 0 0 {name=lw23 lab=sdl5}
C {devices/lab_pin.sym} 0 1960 0 0 {name=lw24 lab=vss}
C {devices/lab_pin.sym} 140 1960 0 0 {name=lw25 lab=vss}
C {devices/lab_pin.sym} 280 1960 0 0 {name=lw26 lab=vss}
C {devices/lab_pin.sym} 420 1960 0 0 {name=lw27 lab=vss}
C {devices/lab_pin.sym} 560 1960 0 0 {name=lw28 lab=vss}
C {devices/lab_pin.sym} 700 1960 0 0 {name=lw29 lab=vss}
C {devices/lab_pin.sym} 840 1960 0 0 {name=lw30 lab=vss}
C {devices/lab_pin.sym} 980 1960 0 0 {name=lw31 lab=vss}
C {devices/lab_pin.sym} 1120 1960 0 0 {name=lw32 lab=vss}
C {devices/lab_pin.sym} 1260 1960 0 0 {name=lw33 lab=vss}
C {devices/lab_pin.sym} 1400 1960 0 0 {name=lw34 lab=vss}
C {devices/lab_pin.sym} 0 2090 0 0 {name=lw35 lab=vss}
C {devices/lab_pin.sym} 140 2090 0 0 {name=lw36 lab=vss}
C {devices/lab_pin.sym} 280 2090 0 0 {name=lw37 lab=vss}
C {devices/lab_pin.sym} 420 2090 0 0 {name=lw38 lab=vss}
C {devices/lab_pin.sym} 560 2090 0 0 {name=lw39 lab=vss}
C {devices/lab_pin.sym} 700 2090 0 0 {name=lw40 lab=vss}
C {devices/lab_pin.sym} 840 2090 0 0 {name=lw41 lab=vss}
C {devices/lab_pin.sym} 980 2090 0 0 {name=lw42 lab=vss}
C {devices/lab_pin.sym} 1120 2090 0 0 {name=lw43 lab=vss}
C {devices/lab_pin.sym} 1260 2090 0 0 {name=lw44 lab=vss}
C {devices/lab_pin.sym} 1400 2090 0 0 {name=lw45 lab=vss}
C {devices/lab_pin.sym} 1540 2090 0 0 {name=lw46 lab=vss}
T {half-step load, one fin on the first lengthening stage where a step has two} -40 2200 0 0 0.3 0.3 {}
C {kit/pfet.sym} 60 2300 0 0 {name=Np_dh model=pmos_lvt nfin=1}
C {kit/nfet.sym} 60 2400 0 0 {name=Nn_dh model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 40 2300 0 0 {name=lh1 lab=half}
C {devices/lab_pin.sym} 40 2400 0 0 {name=lh2 lab=half}
C {devices/lab_pin.sym} 80 2270 0 1 {name=lh3 lab=sdh}
C {devices/lab_pin.sym} 80 2300 0 1 {name=lh4 lab=vdd}
C {devices/lab_pin.sym} 80 2330 0 1 {name=lh5 lab=vdd}
C {devices/lab_pin.sym} 80 2370 0 1 {name=lh6 lab=sdh}
C {devices/lab_pin.sym} 80 2400 0 1 {name=lh7 lab=vss}
C {devices/lab_pin.sym} 80 2430 0 1 {name=lh8 lab=vss}
C {kit/nfet.sym} 300 2400 0 0 {name=Nvl1_h model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 280 2400 0 0 {name=lh9 lab=xl1}
C {devices/lab_pin.sym} 320 2370 0 1 {name=lh10 lab=sdh}
C {devices/lab_pin.sym} 320 2400 0 1 {name=lh11 lab=vss}
C {devices/lab_pin.sym} 320 2430 0 1 {name=lh12 lab=sdh}
C {kit/cap.sym} 500 2400 0 0 {name=Cw_sdh value=\{cwire\}}
C {devices/lab_pin.sym} 500 2370 0 0 {name=lh13 lab=sdh}
C {devices/lab_pin.sym} 500 2430 0 0 {name=lh14 lab=vss}
