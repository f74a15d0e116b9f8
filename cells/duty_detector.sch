v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mean of the replica, about 20 ns} 0 -260 0 0 0.3 0.3 {}
T {mean of its complement, the same filter} 300 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -120 -320 0 0 {name=p1 lab=rep}
C {devices/ipin.sym} -120 -350 0 0 {name=p6 lab=repb}
C {devices/opin.sym} -40 -320 0 0 {name=p2 lab=vp}
C {devices/opin.sym} -40 -290 0 0 {name=p3 lab=vn}
C {devices/iopin.sym} -120 -290 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -120 -260 0 1 {name=p5 lab=vss}
C {kit/res.sym} 60 -180 0 0 {name=R_p value="\{40k*rscale\}"}
C {devices/lab_pin.sym} 60 -210 0 0 {name=l1 lab=rep}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l2 lab=vp}
C {kit/cap.sym} 160 -120 0 0 {name=C_p value="\{500f*cscale\}"}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l3 lab=vp}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l4 lab=vss}
C {kit/res.sym} 360 -180 0 0 {name=R_n value="\{40k*rscale\}"}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l5 lab=repb}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l6 lab=vn}
C {kit/cap.sym} 460 -120 0 0 {name=C_n value="\{500f*cscale\}"}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l9 lab=vn}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l10 lab=vss}
