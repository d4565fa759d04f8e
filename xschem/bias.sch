v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -180 0 0 {name=p1 lab=ibias[2:0]}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {diode side} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=1.0 W=10.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=degen}
C {devices/lab_pin.sym} 440 100 0 0 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {K = 4} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 720 100 0 0 {name=R1 W=1 L=20.2 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l9 lab=degen}
C {devices/lab_pin.sym} 720 130 0 0 {name=l10 lab=degen_mos}
C {devices/lab_pin.sym} 700 100 0 0 {name=l11 lab=vss}
T {n diffusion, +-10 % over the kit corners (high_po +-14 %), sets 20 uA with M9} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M3 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M4 L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M5[2:0] L=1.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l21 lab=ibias[2:0]}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l23 lab=vdd}
T {20 uA each} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=M6 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l25 lab=kick}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l27 lab=vdd}
T {weak pull-up} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l28 lab=kick}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l34 lab=kick}
C {devices/lab_pin.sym} 220 300 0 0 {name=l35 lab=vss}
T {pulls vbp low until vbn rises} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M9 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l36 lab=degen_mos}
C {devices/lab_pin.sym} 480 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 440 300 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l39 lab=vss}
T {triode, a quarter of the degeneration, whose mobility falls with heat and cancels the rise of the constant-gm current at 105 C} 500 240 0 0 0.2 0.2 {}
