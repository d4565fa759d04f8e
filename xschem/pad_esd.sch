v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/diode.sym} 200 100 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=32.47 perim=30 spiceprefix=X}
C {devices/lab_pin.sym} 200 130 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 200 70 0 0 {name=l2 lab=pad}
T {to vss, 62 fF at 0.2 V. The kit's ESD diode: its model takes area x 1.54 (50 um2) and puts 1.1 ohm in series instead of the plain diode's nano-ohm, whose internal node stalled the lane's first time step} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 460 100 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=64.94 perim=40 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 460 70 0 0 {name=l4 lab=vdd}
T {to vdd, 51 fF at 0.2 V. The kit's ESD diode, area x 1.54 in its model (100 um2)} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=C1 model=cap_mim_m3_1 W=6.35 L=6.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=vss}
T {pad metal, tops up to 200 fF} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 100 0 0 {name=R1 W=5.73 L=0.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 70 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 980 130 0 0 {name=l8 lab=core}
C {devices/lab_pin.sym} 960 100 0 0 {name=l9 lab=vss}
T {87 ohm secondary protection} 1010 40 0 0 0.2 0.2 {}
