v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=q_b}
C {devices/iopin.sym} -400 -280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p7 lab=vss}
T {STRONGARM} 340 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 sel=true lab=tail}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l2 sel=true lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l3 sel=true lab=clk}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 sel=true lab=vss}
T {W 6u tail: fast turn-on sets the aperture} 470 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sel=true lab=dp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sel=true lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sel=true lab=in_p}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sel=true lab=vss}
T {W 4u pair: rail inputs, speed over offset} 470 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M3 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sel=true lab=dn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 sel=true lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 sel=true lab=in_n}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 sel=true lab=sa_p}
C {devices/lab_pin.sym} 420 430 0 1 {name=l14 sel=true lab=dp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 sel=true lab=sa_n}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 sel=true lab=vss}
T {latch n 2u / p 2u} 470 330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l17 sel=true lab=sa_n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l18 sel=true lab=dn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l19 sel=true lab=sa_p}
C {devices/lab_pin.sym} 420 600 0 1 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l21 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l22 sel=true lab=sa_p}
C {devices/lab_pin.sym} 380 800 0 0 {name=l23 sel=true lab=sa_n}
C {devices/lab_pin.sym} 420 800 0 1 {name=l24 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l26 sel=true lab=sa_n}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l27 sel=true lab=sa_p}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l28 sel=true lab=vdd}
T {PRECHARGE} 740 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l30 sel=true lab=sa_p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l31 sel=true lab=clk}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 sel=true lab=vdd}
T {W 0.5u: resets in T/2 at ss, small load on sa nodes} 870 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 30 0 1 {name=l34 sel=true lab=sa_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l35 sel=true lab=clk}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l38 sel=true lab=dp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l39 sel=true lab=clk}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 sel=true lab=vdd}
T {inner nodes reset too, no memory of the last bit} 870 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 430 0 1 {name=l42 sel=true lab=dn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l43 sel=true lab=clk}
C {devices/lab_pin.sym} 820 400 0 1 {name=l44 sel=true lab=vdd}
T {SR LATCH} 1140 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M12na L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l45 sel=true lab=q}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l46 sel=true lab=m12_x}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l47 sel=true lab=sa_p}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l48 sel=true lab=vss}
T {NAND latch holds while both sides precharge high} 1270 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M12nb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 sel=true lab=m12_x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 sel=true lab=q_b}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M12pa L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l54 sel=true lab=q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 sel=true lab=sa_p}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12pb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l57 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l58 sel=true lab=q}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l59 sel=true lab=q_b}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l60 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M13na L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sel=true lab=q_b}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l62 sel=true lab=m13_x}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l63 sel=true lab=sa_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M13nb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l65 sel=true lab=m13_x}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l66 sel=true lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l67 sel=true lab=q}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M13pa L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l69 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l70 sel=true lab=q_b}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l71 sel=true lab=sa_n}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l72 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M13pb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l73 sel=true lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l74 sel=true lab=q_b}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l75 sel=true lab=q}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l76 sel=true lab=vdd}
