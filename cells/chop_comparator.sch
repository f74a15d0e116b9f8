v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swap inverter} -100 -960 0 0 0.3 0.3 {}
T {chop state, static toggle on the falling edge of swap} -100 -692 0 0 0.3 0.3 {}
T {held for a whole trim, so that both searches see one chop state} -100 -662 0 0 0.2 0.2 {}
T {input cross for swap, then for the chop phase} -100 -60 0 0 0.3 0.3 {}
T {strongarm latch, evaluates while clk is high} -100 330 0 0 0.3 0.3 {}
T {wide pair for a 1 mV decision} -230 690 0 0 0.2 0.2 {}
T {output buffers keep the latch load
equal on both sides} 1080 330 0 0 0.3 0.3 {}
T {output uncross} -100 930 0 0 0.3 0.3 {}
T {SR latch holds dec between decisions} -100 1200 0 0 0.3 0.3 {}
T {wire loads} 1900 -960 0 0 0.3 0.3 {}
N 20 -850 20 -880 {}
N 20 -750 20 -720 {}
N 20 -820 20 -780 {}
N -20 -850 -40 -850 {}
N -40 -850 -40 -750 {}
N -40 -750 -20 -750 {}
N 20 -800 80 -800 {}
N 20 -550 100 -550 {}
N 260 -550 340 -550 {}
N 20 -580 20 -600 {}
N 20 -600 260 -600 {}
N 260 -600 260 -580 {}
N 20 -520 20 -500 {}
N 20 -500 260 -500 {}
N 260 -500 260 -520 {}
N 580 -600 580 -630 {}
N 580 -500 580 -470 {}
N 580 -570 580 -530 {}
N 540 -600 520 -600 {}
N 520 -600 520 -500 {}
N 520 -500 540 -500 {}
N 580 -550 640 -550 {}
N 820 -600 820 -630 {}
N 820 -500 820 -470 {}
N 820 -570 820 -530 {}
N 780 -600 760 -600 {}
N 760 -600 760 -500 {}
N 760 -500 780 -500 {}
N 820 -550 880 -550 {}
N 1100 -550 1180 -550 {}
N 1340 -550 1420 -550 {}
N 1100 -580 1100 -600 {}
N 1100 -600 1340 -600 {}
N 1340 -600 1340 -580 {}
N 1100 -520 1100 -500 {}
N 1100 -500 1340 -500 {}
N 1340 -500 1340 -520 {}
N 20 -300 100 -300 {}
N 260 -300 340 -300 {}
N 20 -330 20 -350 {}
N 20 -350 260 -350 {}
N 260 -350 260 -330 {}
N 20 -270 20 -250 {}
N 20 -250 260 -250 {}
N 260 -250 260 -270 {}
N 580 -350 580 -380 {}
N 580 -250 580 -220 {}
N 580 -320 580 -280 {}
N 540 -350 520 -350 {}
N 520 -350 520 -250 {}
N 520 -250 540 -250 {}
N 580 -300 640 -300 {}
N 820 -350 820 -380 {}
N 820 -250 820 -220 {}
N 820 -320 820 -280 {}
N 780 -350 760 -350 {}
N 760 -350 760 -250 {}
N 760 -250 780 -250 {}
N 820 -300 880 -300 {}
N 1100 -300 1180 -300 {}
N 1340 -300 1420 -300 {}
N 1100 -330 1100 -350 {}
N 1100 -350 1340 -350 {}
N 1340 -350 1340 -330 {}
N 1100 -270 1100 -250 {}
N 1100 -250 1340 -250 {}
N 1340 -250 1340 -270 {}
N 20 100 100 100 {}
N 260 100 340 100 {}
N 20 70 20 50 {}
N 20 50 260 50 {}
N 260 50 260 70 {}
N 500 100 580 100 {}
N 740 100 820 100 {}
N 500 70 500 50 {}
N 500 50 740 50 {}
N 740 50 740 70 {}
N 980 100 1060 100 {}
N 1220 100 1300 100 {}
N 980 70 980 50 {}
N 980 50 1220 50 {}
N 1220 50 1220 70 {}
N 1460 100 1540 100 {}
N 1700 100 1780 100 {}
N 1460 70 1460 50 {}
N 1460 50 1700 50 {}
N 1700 50 1700 70 {}
N 220 480 220 450 {}
N 220 510 220 550 {}
N 220 530 300 530 {}
N 220 580 300 580 {}
N 220 610 220 670 {}
N 220 640 300 640 {}
N 220 700 300 700 {}
N 580 480 580 450 {}
N 580 510 580 550 {}
N 580 530 660 530 {}
N 580 580 660 580 {}
N 580 610 580 670 {}
N 580 640 660 640 {}
N 580 700 660 700 {}
N 220 730 220 760 {}
N 220 760 580 760 {}
N 580 760 580 730 {}
N 400 760 400 790 {}
N 400 820 400 850 {}
N -140 480 -140 450 {}
N -140 620 -140 590 {}
N 860 480 860 450 {}
N 860 620 860 590 {}
N 1220 470 1220 440 {}
N 1220 570 1220 600 {}
N 1220 500 1220 540 {}
N 1180 470 1160 470 {}
N 1160 470 1160 570 {}
N 1160 570 1180 570 {}
N 1220 520 1280 520 {}
N 1220 710 1220 680 {}
N 1220 810 1220 840 {}
N 1220 740 1220 780 {}
N 1180 710 1160 710 {}
N 1160 710 1160 810 {}
N 1160 810 1180 810 {}
N 1220 760 1280 760 {}
N 20 1050 100 1050 {}
N 260 1050 340 1050 {}
N 20 1020 20 1000 {}
N 20 1000 260 1000 {}
N 260 1000 260 1020 {}
N 20 1080 20 1100 {}
N 20 1100 260 1100 {}
N 260 1100 260 1080 {}
N 500 1050 580 1050 {}
N 740 1050 820 1050 {}
N 500 1020 500 1000 {}
N 500 1000 740 1000 {}
N 740 1000 740 1020 {}
N 500 1080 500 1100 {}
N 500 1100 740 1100 {}
N 740 1100 740 1080 {}
N 980 1050 1060 1050 {}
N 1220 1050 1300 1050 {}
N 980 1020 980 1000 {}
N 980 1000 1220 1000 {}
N 1220 1000 1220 1020 {}
N 980 1080 980 1100 {}
N 980 1100 1220 1100 {}
N 1220 1100 1220 1080 {}
N 1460 1050 1540 1050 {}
N 1700 1050 1780 1050 {}
N 1460 1020 1460 1000 {}
N 1460 1000 1700 1000 {}
N 1700 1000 1700 1020 {}
N 1460 1080 1460 1100 {}
N 1460 1100 1700 1100 {}
N 1700 1100 1700 1080 {}
N 20 1330 20 1300 {}
N 20 1360 20 1380 {}
N 20 1410 100 1410 {}
N 20 1440 20 1500 {}
N 20 1470 260 1470 {}
N 260 1470 260 1500 {}
N 20 1530 20 1560 {}
N 260 1530 260 1560 {}
N 580 1330 580 1300 {}
N 580 1360 580 1380 {}
N 580 1410 660 1410 {}
N 580 1440 580 1500 {}
N 580 1470 820 1470 {}
N 820 1470 820 1500 {}
N 580 1530 580 1560 {}
N 820 1530 820 1560 {}
N 1220 1400 1220 1370 {}
N 1220 1500 1220 1530 {}
N 1220 1430 1220 1470 {}
N 1180 1400 1160 1400 {}
N 1160 1400 1160 1500 {}
N 1160 1500 1180 1500 {}
N 1220 1450 1280 1450 {}
C {devices/ipin.sym} -100 -1100 0 0 {name=p1 lab=vp}
C {devices/ipin.sym} -100 -1070 0 0 {name=p2 lab=vn}
C {devices/ipin.sym} -100 -1040 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} -100 -1010 0 0 {name=p4 lab=clk}
C {devices/opin.sym} 0 -1100 0 0 {name=p5 lab=dec}
C {devices/iopin.sym} 0 -1070 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -1040 0 0 {name=p7 lab=vss}
C {kit/pfet.sym} 0 -850 2 1 {name=Np_sw model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -880 0 1 {name=l1 lab=vdd}
C {kit/nfet.sym} 0 -750 0 0 {name=Nn_sw model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l3 lab=swap}
C {devices/lab_pin.sym} 80 -800 0 1 {name=l4 lab=swapb}
C {kit/pfet.sym} 240 -550 0 0 {name=Np_t1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 -550 0 0 {name=l9 lab=swapb}
C {devices/lab_pin.sym} 340 -550 0 1 {name=l10 lab=vdd}
C {kit/nfet.sym} 0 -550 0 0 {name=Nn_t1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l11 lab=swap}
C {devices/lab_pin.sym} 100 -550 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l14 lab=s3}
C {kit/pfet.sym} 560 -600 2 1 {name=Np_t2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l15 lab=vdd}
C {kit/nfet.sym} 560 -500 0 0 {name=Nn_t2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 640 -550 0 1 {name=l18 lab=m2}
C {kit/pfet.sym} 800 -600 2 1 {name=Np_t3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l19 lab=vdd}
C {kit/nfet.sym} 800 -500 0 0 {name=Nn_t3 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 880 -550 0 1 {name=l21 lab=m3}
C {kit/pfet.sym} 1320 -550 0 0 {name=Np_t4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1300 -550 0 0 {name=l22 lab=swap}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l23 lab=vdd}
C {kit/nfet.sym} 1080 -550 0 0 {name=Nn_t4 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1060 -550 0 0 {name=l24 lab=swapb}
C {devices/lab_pin.sym} 1180 -550 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l27 lab=m3}
C {kit/pfet.sym} 240 -300 0 0 {name=Np_t5 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l28 lab=swap}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l29 lab=vdd}
C {kit/nfet.sym} 0 -300 0 0 {name=Nn_t5 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l30 lab=swapb}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l32 lab=s1}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l33 lab=m2}
C {kit/pfet.sym} 560 -350 2 1 {name=Np_t6 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l34 lab=vdd}
C {kit/nfet.sym} 560 -250 0 0 {name=Nn_t6 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l36 lab=s1}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l37 lab=chop}
C {kit/pfet.sym} 800 -350 2 1 {name=Np_t7 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l38 lab=vdd}
C {kit/nfet.sym} 800 -250 0 0 {name=Nn_t7 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l40 lab=s3}
C {kit/pfet.sym} 1320 -300 0 0 {name=Np_t8 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l41 lab=swapb}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l42 lab=vdd}
C {kit/nfet.sym} 1080 -300 0 0 {name=Nn_t8 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l43 lab=swap}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l46 lab=s3}
C {kit/nfet.sym} 0 100 0 0 {name=Nn_i1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l47 lab=swapb}
C {devices/lab_pin.sym} 100 100 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 130 0 1 {name=l49 lab=vp}
C {devices/lab_pin.sym} 20 50 0 0 {name=l50 lab=a}
C {kit/nfet.sym} 240 100 0 0 {name=Nn_i2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 100 0 0 {name=l51 lab=swap}
C {devices/lab_pin.sym} 340 100 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 260 130 0 1 {name=l53 lab=vn}
C {kit/nfet.sym} 480 100 0 0 {name=Nn_i3 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 460 100 0 0 {name=l54 lab=swapb}
C {devices/lab_pin.sym} 580 100 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 500 130 0 1 {name=l56 lab=vn}
C {devices/lab_pin.sym} 500 50 0 0 {name=l57 lab=b}
C {kit/nfet.sym} 720 100 0 0 {name=Nn_i4 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 700 100 0 0 {name=l58 lab=swap}
C {devices/lab_pin.sym} 820 100 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 740 130 0 1 {name=l60 lab=vp}
C {kit/nfet.sym} 960 100 0 0 {name=Nn_i5 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 940 100 0 0 {name=l61 lab=s3}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 980 130 0 1 {name=l63 lab=a}
C {devices/lab_pin.sym} 980 50 0 0 {name=l64 lab=ip}
C {kit/nfet.sym} 1200 100 0 0 {name=Nn_i6 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l65 lab=chop}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l67 lab=b}
C {kit/nfet.sym} 1440 100 0 0 {name=Nn_i7 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l68 lab=s3}
C {devices/lab_pin.sym} 1540 100 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l70 lab=b}
C {devices/lab_pin.sym} 1460 50 0 0 {name=l71 lab=im}
C {kit/nfet.sym} 1680 100 0 0 {name=Nn_i8 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l72 lab=chop}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l74 lab=a}
C {kit/nfet.sym} 380 820 0 0 {name=Nn_tail model=nmos_lvt nfin=4}
C {devices/lab_pin.sym} 360 820 0 0 {name=l75 lab=clk}
C {devices/lab_pin.sym} 400 850 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 400 775 0 1 {name=l77 lab=tail}
C {kit/nfet.sym} 200 700 0 0 {name=Nn_in1 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 180 700 0 0 {name=l78 lab=ip}
C {devices/lab_pin.sym} 300 700 0 1 {name=l79 lab=vss}
C {kit/nfet.sym} 560 700 0 0 {name=Nn_in2 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 540 700 0 0 {name=l80 lab=im}
C {devices/lab_pin.sym} 660 700 0 1 {name=l81 lab=vss}
C {kit/nfet.sym} 200 580 0 0 {name=Nn_x1 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 180 580 0 0 {name=l82 lab=o2}
C {devices/lab_pin.sym} 300 580 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 300 640 0 1 {name=l84 lab=d1}
C {kit/nfet.sym} 560 580 0 0 {name=Nn_x2 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 540 580 0 0 {name=l85 lab=o1}
C {devices/lab_pin.sym} 660 580 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l87 lab=d2}
C {kit/pfet.sym} 200 480 2 1 {name=Np_x1 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 220 450 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 180 480 0 0 {name=l89 lab=o2}
C {devices/lab_pin.sym} 300 530 0 1 {name=l90 lab=o1}
C {kit/pfet.sym} 560 480 2 1 {name=Np_x2 model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 580 450 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l92 lab=o1}
C {devices/lab_pin.sym} 660 530 0 1 {name=l93 lab=o2}
C {kit/pfet.sym} -160 480 2 1 {name=Np_p1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -140 450 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} -180 480 0 0 {name=l95 lab=clk}
C {devices/lab_pin.sym} -140 510 0 1 {name=l96 lab=o1}
C {kit/pfet.sym} 840 480 2 1 {name=Np_p2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 860 450 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l98 lab=clk}
C {devices/lab_pin.sym} 860 510 0 1 {name=l99 lab=o2}
C {kit/pfet.sym} -160 620 2 1 {name=Np_p3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -140 590 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} -180 620 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} -140 650 0 1 {name=l102 lab=d1}
C {kit/pfet.sym} 840 620 2 1 {name=Np_p4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 860 590 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 620 0 0 {name=l104 lab=clk}
C {devices/lab_pin.sym} 860 650 0 1 {name=l105 lab=d2}
C {kit/pfet.sym} 1200 470 2 1 {name=Np_b1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l106 lab=vdd}
C {kit/nfet.sym} 1200 570 0 0 {name=Nn_b1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1160 520 0 0 {name=l108 lab=o1}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l109 lab=z1}
C {kit/pfet.sym} 1200 710 2 1 {name=Np_b2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l110 lab=vdd}
C {kit/nfet.sym} 1200 810 0 0 {name=Nn_b2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1160 760 0 0 {name=l112 lab=o2}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l113 lab=z2}
C {kit/pfet.sym} 240 1050 0 0 {name=Np_u1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l114 lab=chop}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l115 lab=vdd}
C {kit/nfet.sym} 0 1050 0 0 {name=Nn_u1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l116 lab=s3}
C {devices/lab_pin.sym} 100 1050 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l118 lab=sb}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l119 lab=z1}
C {kit/pfet.sym} 720 1050 0 0 {name=Np_u2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 700 1050 0 0 {name=l120 lab=s3}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l121 lab=vdd}
C {kit/nfet.sym} 480 1050 0 0 {name=Nn_u2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l122 lab=chop}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l124 lab=sb}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l125 lab=z2}
C {kit/pfet.sym} 1200 1050 0 0 {name=Np_u3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l126 lab=chop}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=l127 lab=vdd}
C {kit/nfet.sym} 960 1050 0 0 {name=Nn_u3 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 940 1050 0 0 {name=l128 lab=s3}
C {devices/lab_pin.sym} 1060 1050 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l130 lab=rb}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l131 lab=z2}
C {kit/pfet.sym} 1680 1050 0 0 {name=Np_u4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1660 1050 0 0 {name=l132 lab=s3}
C {devices/lab_pin.sym} 1780 1050 0 1 {name=l133 lab=vdd}
C {kit/nfet.sym} 1440 1050 0 0 {name=Nn_u4 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l134 lab=chop}
C {devices/lab_pin.sym} 1540 1050 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l136 lab=rb}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l137 lab=z1}
C {kit/pfet.sym} 0 1330 2 1 {name=Np_l1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} -20 1330 0 0 {name=l139 lab=rb}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l140 lab=l1}
C {kit/pfet.sym} 0 1410 2 1 {name=Np_l2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} -20 1410 0 0 {name=l141 lab=qb}
C {devices/lab_pin.sym} 100 1410 0 1 {name=l142 lab=vdd}
C {kit/nfet.sym} 0 1530 0 0 {name=Nn_l1 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} -20 1530 0 0 {name=l143 lab=rb}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l144 lab=vss}
C {kit/nfet.sym} 240 1530 0 0 {name=Nn_l2 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l145 lab=qb}
C {devices/lab_pin.sym} 260 1560 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 260 1470 0 1 {name=l147 lab=q}
C {kit/pfet.sym} 560 1330 2 1 {name=Np_l3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l149 lab=sb}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l150 lab=l2}
C {kit/pfet.sym} 560 1410 2 1 {name=Np_l4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l151 lab=q}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l152 lab=vdd}
C {kit/nfet.sym} 560 1530 0 0 {name=Nn_l3 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l153 lab=sb}
C {devices/lab_pin.sym} 580 1560 0 1 {name=l154 lab=vss}
C {kit/nfet.sym} 800 1530 0 0 {name=Nn_l4 model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l155 lab=q}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l157 lab=qb}
C {kit/pfet.sym} 1200 1400 2 1 {name=Np_dec model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l158 lab=vdd}
C {kit/nfet.sym} 1200 1500 0 0 {name=Nn_dec model=nmos_lvt nfin=1}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1160 1450 0 0 {name=l160 lab=qb}
C {devices/lab_pin.sym} 1280 1450 0 1 {name=l161 lab=dec}
C {devices/lab_pin.sym} 760 -550 0 0 {name=l162 lab=m2}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l163 lab=chop}
C {kit/cap.sym} 1900 -800 0 0 {name=Cw_swapb value="\{cwire\}"}
C {devices/lab_pin.sym} 1900 -830 0 0 {name=l200 lab=swapb}
C {devices/lab_pin.sym} 1900 -770 0 0 {name=l201 lab=vss}
C {kit/cap.sym} 2160 -800 0 0 {name=Cw_m1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2160 -830 0 0 {name=l204 lab=m1}
C {devices/lab_pin.sym} 2160 -770 0 0 {name=l205 lab=vss}
C {kit/cap.sym} 2290 -800 0 0 {name=Cw_m2 value="\{cwire\}"}
C {devices/lab_pin.sym} 2290 -830 0 0 {name=l206 lab=m2}
C {devices/lab_pin.sym} 2290 -770 0 0 {name=l207 lab=vss}
C {kit/cap.sym} 2420 -800 0 0 {name=Cw_m3 value="\{cwire\}"}
C {devices/lab_pin.sym} 2420 -830 0 0 {name=l208 lab=m3}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l209 lab=vss}
C {kit/cap.sym} 1900 -660 0 0 {name=Cw_s1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1900 -690 0 0 {name=l210 lab=s1}
C {devices/lab_pin.sym} 1900 -630 0 0 {name=l211 lab=vss}
C {kit/cap.sym} 2030 -660 0 0 {name=Cw_s3 value="\{cwire\}"}
C {devices/lab_pin.sym} 2030 -690 0 0 {name=l212 lab=s3}
C {devices/lab_pin.sym} 2030 -630 0 0 {name=l213 lab=vss}
C {kit/cap.sym} 2160 -660 0 0 {name=Cw_chop value="\{cwire\}"}
C {devices/lab_pin.sym} 2160 -690 0 0 {name=l214 lab=chop}
C {devices/lab_pin.sym} 2160 -630 0 0 {name=l215 lab=vss}
C {kit/cap.sym} 2290 -660 0 0 {name=Cw_a value="\{cwire\}"}
C {devices/lab_pin.sym} 2290 -690 0 0 {name=l216 lab=a}
C {devices/lab_pin.sym} 2290 -630 0 0 {name=l217 lab=vss}
C {kit/cap.sym} 2420 -660 0 0 {name=Cw_b value="\{cwire\}"}
C {devices/lab_pin.sym} 2420 -690 0 0 {name=l218 lab=b}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l219 lab=vss}
C {kit/cap.sym} 1900 -520 0 0 {name=Cw_ip value="\{cwire\}"}
C {devices/lab_pin.sym} 1900 -550 0 0 {name=l220 lab=ip}
C {devices/lab_pin.sym} 1900 -490 0 0 {name=l221 lab=vss}
C {kit/cap.sym} 2030 -520 0 0 {name=Cw_im value="\{cwire\}"}
C {devices/lab_pin.sym} 2030 -550 0 0 {name=l222 lab=im}
C {devices/lab_pin.sym} 2030 -490 0 0 {name=l223 lab=vss}
C {kit/cap.sym} 2160 -520 0 0 {name=Cw_tail value="\{cwire\}"}
C {devices/lab_pin.sym} 2160 -550 0 0 {name=l224 lab=tail}
C {devices/lab_pin.sym} 2160 -490 0 0 {name=l225 lab=vss}
C {kit/cap.sym} 2290 -520 0 0 {name=Cw_d1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2290 -550 0 0 {name=l226 lab=d1}
C {devices/lab_pin.sym} 2290 -490 0 0 {name=l227 lab=vss}
C {kit/cap.sym} 2420 -520 0 0 {name=Cw_d2 value="\{cwire\}"}
C {devices/lab_pin.sym} 2420 -550 0 0 {name=l228 lab=d2}
C {devices/lab_pin.sym} 2420 -490 0 0 {name=l229 lab=vss}
C {kit/cap.sym} 1900 -380 0 0 {name=Cw_o1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1900 -410 0 0 {name=l230 lab=o1}
C {devices/lab_pin.sym} 1900 -350 0 0 {name=l231 lab=vss}
C {kit/cap.sym} 2030 -380 0 0 {name=Cw_o2 value="\{cwire\}"}
C {devices/lab_pin.sym} 2030 -410 0 0 {name=l232 lab=o2}
C {devices/lab_pin.sym} 2030 -350 0 0 {name=l233 lab=vss}
C {kit/cap.sym} 2160 -380 0 0 {name=Cw_z1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2160 -410 0 0 {name=l234 lab=z1}
C {devices/lab_pin.sym} 2160 -350 0 0 {name=l235 lab=vss}
C {kit/cap.sym} 2290 -380 0 0 {name=Cw_z2 value="\{cwire\}"}
C {devices/lab_pin.sym} 2290 -410 0 0 {name=l236 lab=z2}
C {devices/lab_pin.sym} 2290 -350 0 0 {name=l237 lab=vss}
C {kit/cap.sym} 2420 -380 0 0 {name=Cw_sb value="\{cwire\}"}
C {devices/lab_pin.sym} 2420 -410 0 0 {name=l238 lab=sb}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l239 lab=vss}
C {kit/cap.sym} 1900 -240 0 0 {name=Cw_rb value="\{cwire\}"}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l240 lab=rb}
C {devices/lab_pin.sym} 1900 -210 0 0 {name=l241 lab=vss}
C {kit/cap.sym} 2030 -240 0 0 {name=Cw_q value="\{cwire\}"}
C {devices/lab_pin.sym} 2030 -270 0 0 {name=l242 lab=q}
C {devices/lab_pin.sym} 2030 -210 0 0 {name=l243 lab=vss}
C {kit/cap.sym} 2160 -240 0 0 {name=Cw_qb value="\{cwire\}"}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=l244 lab=qb}
C {devices/lab_pin.sym} 2160 -210 0 0 {name=l245 lab=vss}
C {kit/cap.sym} 2290 -240 0 0 {name=Cw_l1 value="\{cwire\}"}
C {devices/lab_pin.sym} 2290 -270 0 0 {name=l246 lab=l1}
C {devices/lab_pin.sym} 2290 -210 0 0 {name=l247 lab=vss}
C {kit/cap.sym} 2420 -240 0 0 {name=Cw_l2 value="\{cwire\}"}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l248 lab=l2}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=l249 lab=vss}
T {charge for the latch kickback, so that it does not flow} 1900 40 0 0 0.2 0.2 {}
T {through the swap cross, whose on-resistance mismatch} 1900 55 0 0 0.2 0.2 {}
T {would leave an offset that the swap cannot cancel} 1900 70 0 0 0.2 0.2 {}
C {kit/cap.sym} 1940 140 0 0 {name=C_a value="\{20f*cscale\}"}
C {devices/lab_pin.sym} 1940 110 0 0 {name=l400 lab=a}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l401 lab=vss}
C {kit/cap.sym} 2060 140 0 0 {name=C_b value="\{20f*cscale\}"}
C {devices/lab_pin.sym} 2060 110 0 0 {name=l402 lab=b}
C {devices/lab_pin.sym} 2060 170 0 0 {name=l403 lab=vss}
