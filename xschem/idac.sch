v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=1 W=0.5 nf=1 mult=160 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.125 uA a unit} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mb0 L=1 W=0.5 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=sb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {32 uA floor, t63 window at ss} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mb1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=xb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msb0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=trim_base[0]}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=xb0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mb2 L=1 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=xb1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Msb1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=sb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=trim_base[1]}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=xb1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mb3 L=1 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=xb2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Msb2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=sb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=trim_base[2]}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=xb2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mb4 L=1 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=xb3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Msb3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=sb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=trim_base[3]}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=xb3}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mb5 L=1 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=xb4}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Msb4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=sb}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=trim_base[4]}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=xb4}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mb6 L=1 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 lab=xb5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=Msb5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l53 lab=sb}
C {devices/lab_pin.sym} 180 260 0 0 {name=l54 lab=trim_base[5]}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=xb5}
C {devices/lab_pin.sym} 220 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mb7 L=1 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 lab=xb6}
C {devices/lab_pin.sym} 380 260 0 0 {name=l58 lab=ibias}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 260 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Msb6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 580 260 0 0 {name=l62 lab=trim_base[6]}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=xb6}
C {devices/lab_pin.sym} 620 260 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Mb8 L=1 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 lab=xb7}
C {devices/lab_pin.sym} 780 260 0 0 {name=l66 lab=ibias}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Msb7 L=0.15 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l69 lab=sb}
C {devices/lab_pin.sym} 980 260 0 0 {name=l70 lab=trim_base[7]}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 lab=xb7}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=Mpb L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l74 lab=sb}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l75 lab=sb}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l76 lab=vdd}
T {base mirror} 1140 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 260 0 0 {name=Mpbo L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l79 lab=iout}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=Mpbi L=1 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l82 lab=sb}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l83 lab=i0}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=Ml0 L=1 W=0.5 nf=1 mult=77 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l85 lab=sl}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l88 lab=vss}
T {mirror of 24: code 0 reaches 483 ps on the ss process at 25 C, where the trim needs 516} 1740 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Ml1 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l89 lab=xl0}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l90 lab=ibias}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=Msl0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l93 lab=sl}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l94 lab=trim_fs[0]}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l95 lab=xl0}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Ml2 L=1 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l97 lab=xl1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l98 lab=ibias}
C {devices/lab_pin.sym} 20 550 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Msl1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l101 lab=sl}
C {devices/lab_pin.sym} 180 520 0 0 {name=l102 lab=trim_fs[1]}
C {devices/lab_pin.sym} 220 550 0 0 {name=l103 lab=xl1}
C {devices/lab_pin.sym} 220 520 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=Ml3 L=1 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l105 lab=xl2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 420 550 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 520 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Msl2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l109 lab=sl}
C {devices/lab_pin.sym} 580 520 0 0 {name=l110 lab=trim_fs[2]}
C {devices/lab_pin.sym} 620 550 0 0 {name=l111 lab=xl2}
C {devices/lab_pin.sym} 620 520 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=Ml4 L=1 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l113 lab=xl3}
C {devices/lab_pin.sym} 780 520 0 0 {name=l114 lab=ibias}
C {devices/lab_pin.sym} 820 550 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=Msl3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l117 lab=sl}
C {devices/lab_pin.sym} 980 520 0 0 {name=l118 lab=trim_fs[3]}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l119 lab=xl3}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Ml5 L=1 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l121 lab=xl4}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=Msl4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l125 lab=sl}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l126 lab=trim_fs[4]}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l127 lab=xl4}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=Ml6 L=1 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l129 lab=xl5}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l130 lab=ibias}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=Msl5 L=0.15 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l133 lab=sl}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l134 lab=trim_fs[5]}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l135 lab=xl5}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=Ml7 L=1 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l137 lab=xl6}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l138 lab=ibias}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=Msl6 L=0.15 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l141 lab=sl}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l142 lab=trim_fs[6]}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l143 lab=xl6}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Ml8 L=1 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l145 lab=xl7}
C {devices/lab_pin.sym} -20 780 0 0 {name=l146 lab=ibias}
C {devices/lab_pin.sym} 20 810 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=Msl7 L=0.15 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l149 lab=sl}
C {devices/lab_pin.sym} 180 780 0 0 {name=l150 lab=trim_fs[7]}
C {devices/lab_pin.sym} 220 810 0 0 {name=l151 lab=xl7}
C {devices/lab_pin.sym} 220 780 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Mpl L=1 W=1 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 380 780 0 0 {name=l154 lab=sl}
C {devices/lab_pin.sym} 420 810 0 0 {name=l155 lab=sl}
C {devices/lab_pin.sym} 420 780 0 0 {name=l156 lab=vdd}
T {one unit is one lsb} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=Mc0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l158 lab=sl}
C {devices/lab_pin.sym} 620 810 0 0 {name=l159 lab=yc0}
C {devices/lab_pin.sym} 620 780 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=Msc0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l161 lab=yc0}
C {devices/lab_pin.sym} 780 780 0 0 {name=l162 lab=code[0]}
C {devices/lab_pin.sym} 820 810 0 0 {name=l163 lab=iout}
C {devices/lab_pin.sym} 820 780 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=Mc1 L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 980 780 0 0 {name=l166 lab=sl}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l167 lab=yc1}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=Msc1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l169 lab=yc1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l170 lab=code[1]}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l171 lab=iout}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=Mc2 L=1 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l174 lab=sl}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l175 lab=yc2}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=Msc2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l177 lab=yc2}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l178 lab=code[2]}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l179 lab=iout}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=Mc3 L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l182 lab=sl}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l183 lab=yc3}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=Msc3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l185 lab=yc3}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l186 lab=code[3]}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l187 lab=iout}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 780 0 0 {name=Mc4 L=1 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l190 lab=sl}
C {devices/lab_pin.sym} 2220 810 0 0 {name=l191 lab=yc4}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Msc4 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l193 lab=yc4}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l194 lab=code[4]}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l195 lab=iout}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=Mc5 L=1 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l198 lab=sl}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l199 lab=yc5}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=Msc5 L=0.15 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l201 lab=yc5}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l202 lab=code[5]}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l203 lab=iout}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=Mci L=1 W=1 nf=1 mult=63 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l206 lab=sl}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l207 lab=yci}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l208 lab=vdd}
T {code 0 copy} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=Msci L=0.15 W=1 nf=1 mult=63 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l209 lab=yci}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l211 lab=i0}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l212 lab=vdd}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=code[5:0]}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=trim_base[7:0]}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=trim_fs[7:0]}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=iout}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=i0}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
