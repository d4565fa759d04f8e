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
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Miep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l42 lab=ya}
C {devices/lab_pin.sym} 20 290 0 0 {name=l43 lab=ye}
C {devices/lab_pin.sym} 20 260 0 0 {name=l44 lab=vdd}
T {small first load on the amp} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=Mien L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l45 lab=ye}
C {devices/lab_pin.sym} 180 260 0 0 {name=l46 lab=ya}
C {devices/lab_pin.sym} 220 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=Miop L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 380 260 0 0 {name=l50 lab=yb}
C {devices/lab_pin.sym} 420 290 0 0 {name=l51 lab=yo}
C {devices/lab_pin.sym} 420 260 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Mion L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l53 lab=yo}
C {devices/lab_pin.sym} 580 260 0 0 {name=l54 lab=yb}
C {devices/lab_pin.sym} 620 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=Msep L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 260 0 0 {name=l58 lab=ye}
C {devices/lab_pin.sym} 820 290 0 0 {name=l59 lab=se}
C {devices/lab_pin.sym} 820 260 0 0 {name=l60 lab=vdd}
T {fanout 3 toward the clock load} 740 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Msen L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l61 lab=se}
C {devices/lab_pin.sym} 980 260 0 0 {name=l62 lab=ye}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=Msop L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l66 lab=yo}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l67 lab=so}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=Mson L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l69 lab=so}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l70 lab=yo}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=Mkep L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l74 lab=se}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l75 lab=so}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l76 lab=vdd}
T {interlock, 2/3 of stage 2: the amps rise through a mirror and fall directly, and this pulls both phases to the mean} 1540 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=Mken L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l77 lab=so}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l78 lab=se}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mkop L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l82 lab=so}
C {devices/lab_pin.sym} 20 550 0 0 {name=l83 lab=se}
C {devices/lab_pin.sym} 20 520 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Mkon L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l85 lab=se}
C {devices/lab_pin.sym} 180 520 0 0 {name=l86 lab=so}
C {devices/lab_pin.sym} 220 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 220 520 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=Mtep L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 380 520 0 0 {name=l90 lab=se}
C {devices/lab_pin.sym} 420 550 0 0 {name=l91 lab=te}
C {devices/lab_pin.sym} 420 520 0 0 {name=l92 lab=vdd}
T {fanout 3} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mten L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l93 lab=te}
C {devices/lab_pin.sym} 580 520 0 0 {name=l94 lab=se}
C {devices/lab_pin.sym} 620 550 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=Mtop L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 780 520 0 0 {name=l98 lab=so}
C {devices/lab_pin.sym} 820 550 0 0 {name=l99 lab=to}
C {devices/lab_pin.sym} 820 520 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=Mton L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l101 lab=to}
C {devices/lab_pin.sym} 980 520 0 0 {name=l102 lab=so}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=Mjep L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l106 lab=te}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l107 lab=to}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l108 lab=vdd}
T {second interlock, 0.4 of stage 3} 1140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=Mjen L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l109 lab=to}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l110 lab=te}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=Mjop L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l114 lab=to}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l115 lab=te}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=Mjon L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l117 lab=te}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l118 lab=to}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=Mbep L=0.15 W=56 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l122 lab=te}
C {devices/lab_pin.sym} 20 810 0 0 {name=l123 lab=clk_e}
C {devices/lab_pin.sym} 20 780 0 0 {name=l124 lab=vdd}
T {drives the byte on clk_e, about 340 fF} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 780 0 0 {name=Mben L=0.15 W=34 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l125 lab=clk_e}
C {devices/lab_pin.sym} 180 780 0 0 {name=l126 lab=te}
C {devices/lab_pin.sym} 220 810 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 220 780 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=Mbop L=0.15 W=38 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 780 0 0 {name=l130 lab=to}
C {devices/lab_pin.sym} 420 810 0 0 {name=l131 lab=clk_o}
C {devices/lab_pin.sym} 420 780 0 0 {name=l132 lab=vdd}
T {drives the byte on clk_o, about 270 fF, scaled so both phases match} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Mbon L=0.15 W=23 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l133 lab=clk_o}
C {devices/lab_pin.sym} 580 780 0 0 {name=l134 lab=to}
C {devices/lab_pin.sym} 620 810 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l136 lab=vss}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=in_b}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=clk_e}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=clk_o}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
