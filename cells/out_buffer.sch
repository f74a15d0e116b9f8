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
C {kit/cap.sym} 1540 930 0 0 {name=Cw_repb value=\{cwire\}}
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
C {devices/lab_pin.sym} 1540 900 0 0 {name=l141 lab=repb}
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
C {devices/lab_pin.sym} 1540 960 0 0 {name=l167 lab=vss}

T {enable buffers} 360 170 0 0 0.4 0.4 {}
C {kit/pfet.sym} 380 260 2 1 {name=Np_h model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 400 290 0 1 {name=l301 lab=en}
C {devices/lab_pin.sym} 400 230 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 360 260 0 0 {name=l303 lab=lqb}
C {devices/lab_pin.sym} 400 260 0 1 {name=l304 lab=vdd}
C {kit/nfet.sym} 380 340 0 0 {name=Nn_h model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 400 310 0 1 {name=l305 lab=en}
C {devices/lab_pin.sym} 400 370 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 360 340 0 0 {name=l307 lab=lqb}
C {devices/lab_pin.sym} 400 340 0 1 {name=l308 lab=vss}
C {kit/pfet.sym} 560 260 2 1 {name=Np_eb model=pmos_lvt nfin=96}
C {devices/lab_pin.sym} 580 290 0 1 {name=l309 lab=enb}
C {devices/lab_pin.sym} 580 230 0 1 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 0 {name=l311 lab=en}
C {devices/lab_pin.sym} 580 260 0 1 {name=l312 lab=vdd}
C {kit/nfet.sym} 560 340 0 0 {name=Nn_eb model=nmos_lvt nfin=48}
C {devices/lab_pin.sym} 580 310 0 1 {name=l313 lab=enb}
C {devices/lab_pin.sym} 580 370 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 540 340 0 0 {name=l315 lab=en}
C {devices/lab_pin.sym} 580 340 0 1 {name=l316 lab=vss}
T {enb drives the 768-fin header of the pin stage} 360 400 0 0 0.2 0.2 {}
T {and settles within one low phase at ss} 360 415 0 0 0.2 0.2 {}
T {enb changes only while clk is low, when repb is high} 360 440 0 0 0.2 0.2 {}
T {and holds out low whatever enb does} 360 455 0 0 0.2 0.2 {}
T {common clock chain, repb is clk inverted} 760 170 0 0 0.4 0.4 {}
C {kit/pfet.sym} 780 260 2 1 {name=Np_ca model=pmos_lvt nfin=24}
C {devices/lab_pin.sym} 800 290 0 1 {name=l317 lab=ca}
C {devices/lab_pin.sym} 800 230 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 760 260 0 0 {name=l319 lab=clk}
C {devices/lab_pin.sym} 800 260 0 1 {name=l320 lab=vdd}
C {kit/nfet.sym} 780 340 0 0 {name=Nn_ca model=nmos_lvt nfin=20}
C {devices/lab_pin.sym} 800 310 0 1 {name=l321 lab=ca}
C {devices/lab_pin.sym} 800 370 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 760 340 0 0 {name=l323 lab=clk}
C {devices/lab_pin.sym} 800 340 0 1 {name=l324 lab=vss}
C {kit/pfet.sym} 940 260 2 1 {name=Np_cc model=pmos_slvt nfin=192}
C {devices/lab_pin.sym} 960 290 0 1 {name=l325 lab=cc}
C {devices/lab_pin.sym} 960 230 0 1 {name=l326 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l327 lab=ca}
C {devices/lab_pin.sym} 960 260 0 1 {name=l328 lab=vdd}
C {kit/nfet.sym} 940 340 0 0 {name=Nn_cc model=nmos_slvt nfin=160}
C {devices/lab_pin.sym} 960 310 0 1 {name=l329 lab=cc}
C {devices/lab_pin.sym} 960 370 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 920 340 0 0 {name=l331 lab=ca}
C {devices/lab_pin.sym} 960 340 0 1 {name=l332 lab=vss}
C {kit/pfet.sym} 1100 260 2 1 {name=Np_dv model=pmos_slvt nfin=640}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l333 lab=repb}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 1080 260 0 0 {name=l335 lab=cc}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l336 lab=vdd}
C {kit/nfet.sym} 1100 340 0 0 {name=Nn_dv model=nmos_slvt nfin=448}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l337 lab=repb}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l339 lab=cc}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l340 lab=vss}
T {first stage loads dcc_delay as the old gate did} 760 400 0 0 0.2 0.2 {}
T {slvt from cc on and a fanout near 2 into the last} 760 415 0 0 0.2 0.2 {}
T {stage, so that repb edges are sharp and a threshold} 760 430 0 0 0.2 0.2 {}
T {shift in the last stage moves its edges little} 760 445 0 0 0.2 0.2 {}
T {P over N so that the gate state moves} 1060 460 0 0 0.2 0.2 {}
T {the duty at repb least} 1060 475 0 0 0.2 0.2 {}
T {pin stage, the only device row after the split} 1260 170 0 0 0.4 0.4 {}
C {kit/pfet.sym} 1280 250 2 1 {name=Np_oe model=pmos_slvt nfin=768}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l341 lab=oe}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l343 lab=enb}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l344 lab=vdd}
C {kit/pfet.sym} 1280 330 2 1 {name=Np_od model=pmos_slvt nfin=384}
C {devices/lab_pin.sym} 1300 360 0 1 {name=l345 lab=out}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l346 lab=oe}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l347 lab=repb}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l348 lab=vdd}
C {kit/nfet.sym} 1280 420 0 0 {name=Nn_od model=nmos_slvt nfin=264}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l349 lab=out}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l350 lab=vss}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l351 lab=repb}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l352 lab=vss}
C {kit/nfet.sym} 1440 420 0 0 {name=Nn_oe model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 1460 390 0 1 {name=l353 lab=out}
C {devices/lab_pin.sym} 1460 450 0 1 {name=l354 lab=vss}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l355 lab=enb}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l356 lab=vss}
T {slvt NOR2 into 50 fF, sized for a short output delay,} 1260 480 0 0 0.2 0.2 {}
T {because mismatch moves each edge by a fixed} 1260 495 0 0 0.2 0.2 {}
T {fraction of that delay} 1260 510 0 0 0.2 0.2 {}
T {Nn_od 264 against the replica 232, so that the} 1260 530 0 0 0.2 0.2 {}
T {pin crossings equal the mean of rep} 1260 545 0 0 0.2 0.2 {}
T {holds out low when closed} 1420 460 0 0 0.2 0.2 {}
T {replica stage, enable tied active} 1640 170 0 0 0.4 0.4 {}
C {kit/pfet.sym} 1660 250 2 1 {name=Np_re model=pmos_slvt nfin=768}
C {devices/lab_pin.sym} 1680 280 0 1 {name=l357 lab=re}
C {devices/lab_pin.sym} 1680 220 0 1 {name=l358 lab=vdd}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l360 lab=vdd}
C {kit/pfet.sym} 1660 330 2 1 {name=Np_rd model=pmos_slvt nfin=384}
C {devices/lab_pin.sym} 1680 360 0 1 {name=l361 lab=rep}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l362 lab=re}
C {devices/lab_pin.sym} 1640 330 0 0 {name=l363 lab=repb}
C {devices/lab_pin.sym} 1680 330 0 1 {name=l364 lab=vdd}
C {kit/nfet.sym} 1660 420 0 0 {name=Nn_rd model=nmos_slvt nfin=232}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l365 lab=rep}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l366 lab=vss}
C {devices/lab_pin.sym} 1640 420 0 0 {name=l367 lab=repb}
C {devices/lab_pin.sym} 1680 420 0 1 {name=l368 lab=vss}
C {kit/nfet.sym} 1820 420 0 0 {name=Nn_re model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 1840 390 0 1 {name=l369 lab=rep}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l370 lab=vss}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l371 lab=vss}
C {devices/lab_pin.sym} 1840 420 0 1 {name=l372 lab=vss}
C {kit/cap.sym} 1960 420 0 0 {name=Cl_rep value="\{50f*cscale\}"}
C {devices/lab_pin.sym} 1960 390 0 1 {name=l373 lab=rep}
C {devices/lab_pin.sym} 1960 450 0 1 {name=l374 lab=vss}
T {same load as the pin} 1900 470 0 0 0.2 0.2 {}
T {off, matches the pin} 1800 460 0 0 0.2 0.2 {}
T {Nn_rd 232 sets the mean of rep against repb} 1640 495 0 0 0.2 0.2 {}
T {to half the supply at a 50 % out} 1640 510 0 0 0.2 0.2 {}
C {kit/cap.sym} 1260 1060 0 0 {name=Cw_ca value=\{cwire\}}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l375 lab=ca}
C {devices/lab_pin.sym} 1260 1090 0 0 {name=l376 lab=vss}
C {kit/cap.sym} 1400 1060 0 0 {name=Cw_cc value=\{cwire\}}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l377 lab=cc}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l378 lab=vss}
C {kit/cap.sym} 1540 1060 0 0 {name=Cw_oe value=\{cwire\}}
C {devices/lab_pin.sym} 1540 1030 0 0 {name=l379 lab=oe}
C {devices/lab_pin.sym} 1540 1090 0 0 {name=l380 lab=vss}
C {kit/cap.sym} 1680 1060 0 0 {name=Cw_re value=\{cwire\}}
C {devices/lab_pin.sym} 1680 1030 0 0 {name=l381 lab=re}
C {devices/lab_pin.sym} 1680 1090 0 0 {name=l382 lab=vss}
C {kit/cap.sym} 1960 1060 0 0 {name=Cw_enb value=\{cwire\}}
C {devices/lab_pin.sym} 1960 1030 0 0 {name=l385 lab=enb}
C {devices/lab_pin.sym} 1960 1090 0 0 {name=l386 lab=vss}
T {Np_h and Nn_h 6 drive the eb pair} 360 480 0 0 0.2 0.2 {}
T {Np_eb 96 and Nn_eb 48 drive the 768-fin header} 360 495 0 0 0.2 0.2 {}
T {Np_cc 192 and Nn_cc 160 drive the dv pair at a fanout near 3} 760 490 0 0 0.2 0.2 {}
T {Np_dv 640 and Nn_dv 448 drive the 1264 fins of both} 760 505 0 0 0.2 0.2 {}
T {NOR2 stages at a fanout of 2 to 3} 760 520 0 0 0.2 0.2 {}
T {Np_oe 768, twice the switch, so that its mismatch} 1260 570 0 0 0.2 0.2 {}
T {moves the rise little} 1260 585 0 0 0.2 0.2 {}
T {Np_od 384, twice the first switch, for a short rise} 1260 605 0 0 0.2 0.2 {}
T {into 50 fF with repb still sharp} 1260 620 0 0 0.2 0.2 {}
T {Np_re 768 and Np_rd 384 as in the pin stage} 1640 535 0 0 0.2 0.2 {}
