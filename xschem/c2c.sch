v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mta L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=taila}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail from vdd, no bias port} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=ya}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=in_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=taila}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {4u pair: small overdrive on CML} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mma L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=ma}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=taila}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mda L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ma}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=ma}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Moa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ma}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=ya}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mtb L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=tailb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=yb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=tailb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mmb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=mb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=in_b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=tailb}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mdb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=mb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mob L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=mb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=yb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Miep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=ya}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 lab=ye}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
T {small first load on the amp} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mien L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=ye}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=ya}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Miop L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l50 lab=yb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=yo}
C {devices/lab_pin.sym} 20 260 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=Mion L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l53 lab=yo}
C {devices/lab_pin.sym} 180 260 0 0 {name=l54 lab=yb}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=Mbep L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l58 lab=ye}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=clk_e}
C {devices/lab_pin.sym} 420 260 0 0 {name=l60 lab=vdd}
T {drives 60 fF} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mben L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l61 lab=clk_e}
C {devices/lab_pin.sym} 580 260 0 0 {name=l62 lab=ye}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=Mbop L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 260 0 0 {name=l66 lab=yo}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 lab=clk_o}
C {devices/lab_pin.sym} 820 260 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Mbon L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l69 lab=clk_o}
C {devices/lab_pin.sym} 980 260 0 0 {name=l70 lab=yo}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l72 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=clk_e}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=clk_o}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
