v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=in_t}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=in_c}
C {devices/opin.sym} -200 -140 0 0 {name=p3 lab=out}
C {devices/opin.sym} -200 -120 0 0 {name=p4 lab=out_b}
C {devices/ipin.sym} -200 -100 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -200 -80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {diode for 20 uA} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 440 100 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {50 uA} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 740 130 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 700 100 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M4 L=0.5 W=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 960 100 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
T {tail 400 uA} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l18 lab=left}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l19 lab=in_t}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {bulk on vdd: a well cap on tail cost 60 ps of jitter at ss} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l23 lab=in_c}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M7 L=0.2 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 lab=left}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l27 lab=left}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 lab=vss}
T {L 0.2: at 0.15 the mirrors left 35 mV of single-ended offset at ff} 1800 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M8 L=0.2 W=5.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 lab=right}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l31 lab=right}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M9 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 lab=mirror_l}
C {devices/lab_pin.sym} 220 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 180 300 0 0 {name=l35 lab=left}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 lab=vss}
T {1.5x into PMOS diodes} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M10 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 480 330 0 0 {name=l38 lab=mirror_l}
C {devices/lab_pin.sym} 440 300 0 0 {name=l39 lab=mirror_l}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M11 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l41 lab=mirror_r}
C {devices/lab_pin.sym} 740 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 700 300 0 0 {name=l43 lab=right}
C {devices/lab_pin.sym} 740 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M12 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 lab=mirror_r}
C {devices/lab_pin.sym} 960 300 0 0 {name=l47 lab=mirror_r}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M13 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l49 lab=high}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l51 lab=left}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l52 lab=vss}
T {0.75x both ways} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M14 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l54 lab=high}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l55 lab=mirror_r}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=M15 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l57 lab=low}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l59 lab=right}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=M16 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l62 lab=low}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l63 lab=mirror_l}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 lab=high_b}
C {devices/lab_pin.sym} 220 530 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l67 lab=high}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 lab=vss}
T {feedback holds high at the inverter trip point} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 480 530 0 0 {name=l70 lab=high_b}
C {devices/lab_pin.sym} 440 500 0 0 {name=l71 lab=high}
C {devices/lab_pin.sym} 480 500 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 720 500 0 0 {name=R1 W=0.35 L=3 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l73 lab=high_b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l74 lab=high}
C {devices/lab_pin.sym} 700 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 960 500 0 0 {name=l78 lab=high_b}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l79 lab=vss}
T {same ratio as M17/M18, so the trip points match} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l82 lab=high_b}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l84 lab=low_b}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l86 lab=low}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 500 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1780 530 0 0 {name=l89 lab=low_b}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l90 lab=low}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 2020 500 0 0 {name=R2 W=0.35 L=3 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l92 lab=low_b}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l93 lab=low}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l95 lab=out_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 180 700 0 0 {name=l97 lab=low_b}
C {devices/lab_pin.sym} 220 700 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l100 lab=out_b}
C {devices/lab_pin.sym} 440 700 0 0 {name=l101 lab=low_b}
C {devices/lab_pin.sym} 480 700 0 0 {name=l102 lab=vdd}
