v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock and reset buffers} -60 -400 0 0 0.4 0.4 {}
T {first synchroniser stage, tspc, q1 is the inverse of gate_en} 400 -400 0 0 0.4 0.4 {}
T {second synchroniser stage, q2 follows gate_en} 1240 -400 0 0 0.4 0.4 {}
T {reset sets q1} 1105 -265 0 0 0.2 0.2 {}
T {reset clears q2} 1925 -65 0 0 0.2 0.2 {}
T {enable latch, open while clk is low} -60 150 0 0 0.4 0.4 {}
T {clki and clkb close it after clk rises at the gate,} -60 190 0 0 0.25 0.25 {}
T {and q2 moves only a clock-to-q later} -60 212 0 0 0.25 0.25 {}
T {reset closes the gate} 210 295 0 0 0.2 0.2 {}
T {gate and output driver} 600 150 0 0 0.4 0.4 {}
T {stacked, so wider} 750 435 0 0 0.2 0.2 {}
T {50 fF at 6 GHz} 1110 335 0 0 0.2 0.2 {}
T {with full phases at ss} 1110 350 0 0 0.2 0.2 {}
T {ungated replica for the duty detector} 1380 150 0 0 0.4 0.4 {}
T {off, matches the gate} 1625 295 0 0 0.2 0.2 {}
T {Np_m1 one fin short of the gate, so that} 1380 190 0 0 0.2 0.2 {}
T {the detector nulls at 50 % at out} 1380 205 0 0 0.2 0.2 {}
T {same load as the pin} 1890 500 0 0 0.2 0.2 {}
T {wire loads} -60 720 0 0 0.4 0.4 {}
C {devices/ipin.sym} -440 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -440 -370 0 0 {name=p2 lab=gate_en}
C {devices/ipin.sym} -440 -340 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -360 -400 0 0 {name=p4 lab=out}
C {devices/opin.sym} -360 -370 0 0 {name=p5 lab=rep}
C {devices/opin.sym} -360 -340 0 0 {name=p8 lab=repb}
C {devices/iopin.sym} -440 -310 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -440 -280 0 1 {name=p7 lab=vss}

C {kit/pfet.sym} 0 -200 2 1 {name=Np_cb model=pmos_lvt nfin=2}
C {kit/nfet.sym} 0 -100 0 0 {name=Nn_cb model=nmos_lvt nfin=2}
C {kit/pfet.sym} 200 -200 2 1 {name=Np_ci model=pmos_lvt nfin=2}
C {kit/nfet.sym} 200 -100 0 0 {name=Nn_ci model=nmos_lvt nfin=2}
N 20 -200 20 -230 {}
N 20 -100 20 -70 {}
N -20 -200 -20 -150 {}
N -20 -150 -20 -100 {}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
N 20 -150 180 -150 {}
N 220 -200 220 -230 {}
N 220 -100 220 -70 {}
N 180 -200 180 -150 {}
N 180 -150 180 -100 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 220 -150 300 -150 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 80 -150 0 1 {name=l4 lab=clkb}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 -150 0 1 {name=l7 lab=clki}
C {kit/pfet.sym} 0 0 2 1 {name=Np_rb model=pmos_lvt nfin=1}
C {kit/nfet.sym} 0 100 0 0 {name=Nn_rb model=nmos_lvt nfin=1}
N 20 0 20 -30 {}
N 20 100 20 130 {}
N -20 0 -20 50 {}
N -20 50 -20 100 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N 20 50 100 50 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 50 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 100 50 0 1 {name=l11 lab=rstb}

C {kit/pfet.sym} 460 -280 2 1 {name=Np_a1 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 460 -200 2 1 {name=Np_a2 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 460 -120 0 0 {name=Nn_a1 model=nmos_lvt nfin=1}
N 480 -280 480 -310 {}
N 480 -250 480 -230 {}
N 480 -170 480 -150 {}
N 480 -120 480 -90 {}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l13 lab=gate_en}
C {devices/lab_pin.sym} 480 -240 0 1 {name=l14 lab=a1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l15 lab=clki}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l18 lab=gate_en}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l19 lab=vss}

C {kit/pfet.sym} 680 -200 2 1 {name=Np_b1 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 680 -120 0 0 {name=Nn_b1 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 680 -40 0 0 {name=Nn_b2 model=nmos_lvt nfin=1}
N 700 -200 700 -230 {}
N 700 -170 700 -150 {}
N 700 -90 700 -70 {}
N 700 -40 700 -10 {}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l21 lab=clki}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l22 lab=y1}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l23 lab=x1}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l25 lab=b1}
C {devices/lab_pin.sym} 660 -40 0 0 {name=l26 lab=clki}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l27 lab=vss}

C {kit/pfet.sym} 900 -200 2 1 {name=Np_c1 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 1080 -200 2 1 {name=Np_c2 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 900 -120 0 0 {name=Nn_c1 model=nmos_lvt nfin=2}
C {kit/nfet.sym} 900 -40 0 0 {name=Nn_c2 model=nmos_lvt nfin=2}
C {kit/nfet.sym} 900 40 0 0 {name=Nn_c3 model=nmos_lvt nfin=2}
N 920 -200 920 -230 {}
N 1100 -200 1100 -230 {}
N 920 -170 920 -160 {}
N 920 -160 920 -150 {}
N 920 -160 1100 -160 {}
N 1100 -160 1100 -170 {}
N 920 -90 920 -70 {}
N 920 -10 920 10 {}
N 920 40 920 70 {}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=y1}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l31 lab=rstb}
C {devices/lab_pin.sym} 990 -160 0 1 {name=l32 lab=q1}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l33 lab=rstb}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l35 lab=c1}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l36 lab=clki}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l38 lab=c2}
C {devices/lab_pin.sym} 880 40 0 0 {name=l39 lab=y1}
C {devices/lab_pin.sym} 920 70 0 1 {name=l40 lab=vss}

C {kit/pfet.sym} 1300 -280 2 1 {name=Np_d1 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 1300 -200 2 1 {name=Np_d2 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 1300 -120 0 0 {name=Nn_d1 model=nmos_lvt nfin=1}
N 1320 -280 1320 -310 {}
N 1320 -250 1320 -230 {}
N 1320 -170 1320 -150 {}
N 1320 -120 1320 -90 {}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l42 lab=q1}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l43 lab=d1}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l44 lab=clki}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l46 lab=x2}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l47 lab=q1}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l48 lab=vss}

C {kit/pfet.sym} 1520 -200 2 1 {name=Np_e1 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 1520 -120 0 0 {name=Nn_e1 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1520 -40 0 0 {name=Nn_e2 model=nmos_lvt nfin=1}
N 1540 -200 1540 -230 {}
N 1540 -170 1540 -150 {}
N 1540 -90 1540 -70 {}
N 1540 -40 1540 -10 {}
C {devices/lab_pin.sym} 1540 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l50 lab=clki}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=l51 lab=y2}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l52 lab=x2}
C {devices/lab_pin.sym} 1540 -120 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1540 -80 0 1 {name=l54 lab=e1}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=l55 lab=clki}
C {devices/lab_pin.sym} 1540 -10 0 1 {name=l56 lab=vss}

C {kit/pfet.sym} 1740 -280 2 1 {name=Np_f1 model=pmos_lvt nfin=2}
C {kit/pfet.sym} 1740 -200 2 1 {name=Np_f2 model=pmos_lvt nfin=2}
C {kit/nfet.sym} 1740 -120 0 0 {name=Nn_f1 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1740 -40 0 0 {name=Nn_f2 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 1920 -120 0 0 {name=Nn_f3 model=nmos_lvt nfin=1}
N 1760 -280 1760 -310 {}
N 1760 -250 1760 -230 {}
N 1760 -170 1760 -160 {}
N 1760 -160 1760 -150 {}
N 1760 -160 1940 -160 {}
N 1940 -160 1940 -150 {}
N 1760 -90 1760 -70 {}
N 1760 -40 1760 -10 {}
N 1940 -120 1940 -90 {}
C {devices/lab_pin.sym} 1760 -310 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l58 lab=rst}
C {devices/lab_pin.sym} 1760 -240 0 1 {name=l59 lab=f1}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l60 lab=y2}
C {devices/lab_pin.sym} 1760 -200 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1830 -160 0 1 {name=l62 lab=q2}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l63 lab=clki}
C {devices/lab_pin.sym} 1760 -120 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l65 lab=f2}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l66 lab=y2}
C {devices/lab_pin.sym} 1760 -10 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l68 lab=rst}
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l69 lab=vss}

C {kit/pfet.sym} 0 280 2 1 {name=Np_g1 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 0 360 2 1 {name=Np_g2 model=pmos_lvt nfin=1}
C {kit/pfet.sym} 180 360 2 1 {name=Np_g3 model=pmos_lvt nfin=1}
C {kit/nfet.sym} 0 440 0 0 {name=Nn_g1 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 0 520 0 0 {name=Nn_g2 model=nmos_lvt nfin=1}
C {kit/nfet.sym} 0 600 0 0 {name=Nn_g3 model=nmos_lvt nfin=1}
N 20 280 20 250 {}
N 20 310 20 330 {}
N 200 360 200 330 {}
N 20 390 20 400 {}
N 20 400 20 410 {}
N 20 400 200 400 {}
N 200 400 200 390 {}
N 20 470 20 490 {}
N 20 550 20 570 {}
N 20 600 20 630 {}
C {devices/lab_pin.sym} 20 250 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l71 lab=q2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l72 lab=g1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l73 lab=clki}
C {devices/lab_pin.sym} 20 360 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 200 330 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 160 360 0 0 {name=l76 lab=rstb}
C {devices/lab_pin.sym} 90 400 0 1 {name=l77 lab=lqb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l78 lab=clkb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l80 lab=g2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l81 lab=q2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 560 0 1 {name=l83 lab=g3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l84 lab=rstb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l85 lab=vss}
C {kit/pfet.sym} 360 360 2 1 {name=Np_h model=pmos_lvt nfin=1}
C {kit/nfet.sym} 360 460 0 0 {name=Nn_h model=nmos_lvt nfin=1}
N 380 360 380 330 {}
N 380 460 380 490 {}
N 340 360 340 410 {}
N 340 410 340 460 {}
N 380 390 380 410 {}
N 380 410 380 430 {}
N 380 410 460 410 {}
C {devices/lab_pin.sym} 380 330 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 380 490 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 340 410 0 0 {name=l88 lab=lqb}
C {devices/lab_pin.sym} 460 410 0 1 {name=l89 lab=en}

C {kit/pfet.sym} 640 360 2 1 {name=Np_k1 model=pmos_lvt nfin=8}
C {kit/pfet.sym} 800 360 2 1 {name=Np_k2 model=pmos_lvt nfin=8}
C {kit/nfet.sym} 640 440 0 0 {name=Nn_k1 model=nmos_lvt nfin=14}
C {kit/nfet.sym} 640 520 0 0 {name=Nn_k2 model=nmos_lvt nfin=14}
N 660 360 660 330 {}
N 820 360 820 330 {}
N 660 390 660 400 {}
N 660 400 660 410 {}
N 660 400 820 400 {}
N 820 400 820 390 {}
N 820 400 980 400 {}
N 660 470 660 490 {}
N 660 520 660 550 {}
C {devices/lab_pin.sym} 660 330 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 620 360 0 0 {name=l92 lab=clk}
C {devices/lab_pin.sym} 780 360 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 880 400 0 1 {name=l94 lab=outb}
C {devices/lab_pin.sym} 620 440 0 0 {name=l95 lab=clk}
C {devices/lab_pin.sym} 660 440 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 660 480 0 1 {name=l97 lab=k1}
C {devices/lab_pin.sym} 620 520 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 660 550 0 1 {name=l99 lab=vss}
C {kit/pfet.sym} 1000 350 2 1 {name=Np_o model=pmos_lvt nfin=40}
C {kit/nfet.sym} 1000 450 0 0 {name=Nn_o model=nmos_lvt nfin=40}
N 1020 350 1020 320 {}
N 1020 450 1020 480 {}
N 980 350 980 400 {}
N 980 400 980 450 {}
N 1020 380 1020 400 {}
N 1020 400 1020 420 {}
N 1020 400 1100 400 {}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l102 lab=out}

C {kit/pfet.sym} 1420 360 2 1 {name=Np_m1 model=pmos_lvt nfin=7}
C {kit/pfet.sym} 1600 360 2 1 {name=Np_m2 model=pmos_lvt nfin=8}
C {kit/nfet.sym} 1420 440 0 0 {name=Nn_m1 model=nmos_lvt nfin=14}
C {kit/nfet.sym} 1420 520 0 0 {name=Nn_m2 model=nmos_lvt nfin=14}
N 1440 360 1440 330 {}
N 1620 360 1620 330 {}
N 1440 390 1440 400 {}
N 1440 400 1440 410 {}
N 1440 400 1620 400 {}
N 1620 400 1620 390 {}
N 1620 400 1800 400 {}
N 1440 470 1440 490 {}
N 1440 520 1440 550 {}
C {devices/lab_pin.sym} 1440 330 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1400 360 0 0 {name=l105 lab=clk}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l107 lab=repb}
C {devices/lab_pin.sym} 1400 440 0 0 {name=l108 lab=clk}
C {devices/lab_pin.sym} 1440 440 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1440 480 0 1 {name=l110 lab=m1}
C {devices/lab_pin.sym} 1400 520 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1440 550 0 1 {name=l112 lab=vss}
C {kit/pfet.sym} 1820 350 2 1 {name=Np_r model=pmos_lvt nfin=40}
C {kit/nfet.sym} 1820 450 0 0 {name=Nn_r model=nmos_lvt nfin=40}
C {kit/cap.sym} 1960 430 0 0 {name=Cl_rep value="\{50f*cscale\}"}
N 1840 350 1840 320 {}
N 1840 450 1840 480 {}
N 1800 350 1800 400 {}
N 1800 400 1800 450 {}
N 1840 380 1840 400 {}
N 1840 400 1840 420 {}
N 1840 400 1960 400 {}
C {devices/lab_pin.sym} 1840 320 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l115 lab=rep}
C {devices/lab_pin.sym} 1960 460 0 1 {name=l116 lab=vss}

C {kit/cap.sym} 0 800 0 0 {name=Cw_clkb value=\{cwire\}}
C {kit/cap.sym} 140 800 0 0 {name=Cw_clki value=\{cwire\}}
C {kit/cap.sym} 280 800 0 0 {name=Cw_rstb value=\{cwire\}}
C {kit/cap.sym} 420 800 0 0 {name=Cw_a1 value=\{cwire\}}
C {kit/cap.sym} 560 800 0 0 {name=Cw_x1 value=\{cwire\}}
C {kit/cap.sym} 700 800 0 0 {name=Cw_y1 value=\{cwire\}}
C {kit/cap.sym} 840 800 0 0 {name=Cw_b1 value=\{cwire\}}
C {kit/cap.sym} 980 800 0 0 {name=Cw_q1 value=\{cwire\}}
C {kit/cap.sym} 1120 800 0 0 {name=Cw_c1 value=\{cwire\}}
C {kit/cap.sym} 1260 800 0 0 {name=Cw_c2 value=\{cwire\}}
C {kit/cap.sym} 1400 800 0 0 {name=Cw_d1 value=\{cwire\}}
C {kit/cap.sym} 1540 800 0 0 {name=Cw_x2 value=\{cwire\}}
C {kit/cap.sym} 1680 800 0 0 {name=Cw_y2 value=\{cwire\}}
C {kit/cap.sym} 0 930 0 0 {name=Cw_e1 value=\{cwire\}}
C {kit/cap.sym} 140 930 0 0 {name=Cw_f1 value=\{cwire\}}
C {kit/cap.sym} 280 930 0 0 {name=Cw_f2 value=\{cwire\}}
C {kit/cap.sym} 420 930 0 0 {name=Cw_q2 value=\{cwire\}}
C {kit/cap.sym} 560 930 0 0 {name=Cw_g1 value=\{cwire\}}
C {kit/cap.sym} 700 930 0 0 {name=Cw_g2 value=\{cwire\}}
C {kit/cap.sym} 840 930 0 0 {name=Cw_g3 value=\{cwire\}}
C {kit/cap.sym} 980 930 0 0 {name=Cw_lqb value=\{cwire\}}
C {kit/cap.sym} 1120 930 0 0 {name=Cw_en value=\{cwire\}}
C {kit/cap.sym} 1260 930 0 0 {name=Cw_outb value=\{cwire\}}
C {kit/cap.sym} 1400 930 0 0 {name=Cw_k1 value=\{cwire\}}
C {kit/cap.sym} 1540 930 0 0 {name=Cw_repb value=\{cwire\}}
C {kit/cap.sym} 1680 930 0 0 {name=Cw_m1 value=\{cwire\}}
C {devices/lab_pin.sym} 0 770 0 0 {name=l117 lab=clkb}
C {devices/lab_pin.sym} 140 770 0 0 {name=l118 lab=clki}
C {devices/lab_pin.sym} 280 770 0 0 {name=l119 lab=rstb}
C {devices/lab_pin.sym} 420 770 0 0 {name=l120 lab=a1}
C {devices/lab_pin.sym} 560 770 0 0 {name=l121 lab=x1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l122 lab=y1}
C {devices/lab_pin.sym} 840 770 0 0 {name=l123 lab=b1}
C {devices/lab_pin.sym} 980 770 0 0 {name=l124 lab=q1}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l125 lab=c1}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l126 lab=c2}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l127 lab=d1}
C {devices/lab_pin.sym} 1540 770 0 0 {name=l128 lab=x2}
C {devices/lab_pin.sym} 1680 770 0 0 {name=l129 lab=y2}
C {devices/lab_pin.sym} 0 900 0 0 {name=l130 lab=e1}
C {devices/lab_pin.sym} 140 900 0 0 {name=l131 lab=f1}
C {devices/lab_pin.sym} 280 900 0 0 {name=l132 lab=f2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l133 lab=q2}
C {devices/lab_pin.sym} 560 900 0 0 {name=l134 lab=g1}
C {devices/lab_pin.sym} 700 900 0 0 {name=l135 lab=g2}
C {devices/lab_pin.sym} 840 900 0 0 {name=l136 lab=g3}
C {devices/lab_pin.sym} 980 900 0 0 {name=l137 lab=lqb}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l138 lab=en}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l139 lab=outb}
C {devices/lab_pin.sym} 1400 900 0 0 {name=l140 lab=k1}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l141 lab=repb}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l142 lab=m1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 140 830 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 280 830 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 420 830 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 560 830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 700 830 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 840 830 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 980 830 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1540 830 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1680 830 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 0 960 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 140 960 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 280 960 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 560 960 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 700 960 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 840 960 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 980 960 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1400 960 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l168 lab=vss}
