v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -180 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=trim[4:0]}
C {devices/ipin.sym} -200 -120 0 0 {name=p4 lab=cal}
C {devices/opin.sym} -200 -100 0 0 {name=p5 lab=out}
C {devices/opin.sym} -200 -80 0 0 {name=p6 lab=out_b}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -200 -40 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M4 L=0.5 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 960 100 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd}
T {tail 500 uA, for the small bit after a full one at ss} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M5 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l18 lab=left}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l19 lab=gate_p}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {bulk on vdd: a well cap on tail cost 60 ps of jitter at ss} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M6 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l22 lab=right}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l23 lab=gate_n}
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
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M11 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l41 lab=mirror_r}
C {devices/lab_pin.sym} 740 330 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 700 300 0 0 {name=l43 lab=right}
C {devices/lab_pin.sym} 740 300 0 0 {name=l44 lab=vss}
T {1.5x into the PMOS diode} 740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M12 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 lab=mirror_r}
C {devices/lab_pin.sym} 960 300 0 0 {name=l47 lab=mirror_r}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M13 L=0.2 W=3.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l49 lab=high}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l51 lab=left}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l52 lab=vss}
T {W 3.65 against M14's 4: NMOS pull and PMOS push meet near mid-code over the corners} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M14 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l54 lab=high}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l55 lab=mirror_r}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 lab=high_b}
C {devices/lab_pin.sym} 220 530 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 180 500 0 0 {name=l67 lab=high}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 lab=vss}
T {R1 L 1.5 and a wider inverter clamp high, so it recovers within the UI} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=M18 L=0.15 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 480 530 0 0 {name=l70 lab=high_b}
C {devices/lab_pin.sym} 440 500 0 0 {name=l71 lab=high}
C {devices/lab_pin.sym} 480 500 0 0 {name=l72 lab=vdd}
T {W 9 evens the rise and fall delays at ss} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 500 0 0 {name=R1 W=0.35 L=1.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 470 0 0 {name=l73 lab=high_b}
C {devices/lab_pin.sym} 720 530 0 0 {name=l74 lab=high}
C {devices/lab_pin.sym} 700 500 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 960 500 0 0 {name=l78 lab=high_b}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l79 lab=vss}
T {drives out, dq_match and the out_b inverter} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=M20 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l82 lab=high_b}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l95 lab=out_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 180 700 0 0 {name=l97 lab=out}
C {devices/lab_pin.sym} 220 700 0 0 {name=l98 lab=vss}
T {out_b is out inverted, so the outputs cross near mid-supply at balance} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l100 lab=out_b}
C {devices/lab_pin.sym} 440 700 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 480 700 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l103 lab=cal_b}
C {devices/lab_pin.sym} 740 730 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l105 lab=cal}
C {devices/lab_pin.sym} 740 700 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l108 lab=cal_b}
C {devices/lab_pin.sym} 960 700 0 0 {name=l109 lab=cal}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l111 lab=gate_p}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l112 lab=in}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l113 lab=cal_b}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l114 lab=vss}
T {NMOS only: inputs stay below 0.45 V} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l115 lab=gate_p}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l116 lab=vref}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l117 lab=cal}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 700 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 670 0 0 {name=l119 lab=gate_n}
C {devices/lab_pin.sym} 1780 730 0 0 {name=l120 lab=vref}
C {devices/lab_pin.sym} 1740 700 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l122 lab=vss}
T {always on, matches M27} 1800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 700 0 0 {name=M30[4:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l123 lab=trim_b[4:0]}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2000 700 0 0 {name=l125 lab=trim[4:0]}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M31[4:0] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 0 {name=l128 lab=trim_b[4:0]}
C {devices/lab_pin.sym} 180 900 0 0 {name=l129 lab=trim[4:0]}
C {devices/lab_pin.sym} 220 900 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=M32 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 0 {name=l131 lab=sink0}
C {devices/lab_pin.sym} 480 930 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 440 900 0 0 {name=l133 lab=ibias}
C {devices/lab_pin.sym} 480 900 0 0 {name=l134 lab=vss}
T {unit sink, W 1.5 so the trim spans +-60 mV at ss and -20 C (5.1 mV a step at tt)} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l135 lab=left}
C {devices/lab_pin.sym} 740 930 0 0 {name=l136 lab=sink0}
C {devices/lab_pin.sym} 700 900 0 0 {name=l137 lab=trim[0]}
C {devices/lab_pin.sym} 740 900 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l139 lab=right}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l140 lab=sink0}
C {devices/lab_pin.sym} 960 900 0 0 {name=l141 lab=trim_b[0]}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 900 0 0 {name=M33 L=1 W=1.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l143 lab=sink1}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l145 lab=ibias}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l147 lab=left}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l148 lab=sink1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l149 lab=trim[1]}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 900 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 0 {name=l151 lab=right}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l152 lab=sink1}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l153 lab=trim_b[1]}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 900 0 0 {name=M34 L=1 W=1.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 870 0 0 {name=l155 lab=sink2}
C {devices/lab_pin.sym} 2040 930 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2000 900 0 0 {name=l157 lab=ibias}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l159 lab=left}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l160 lab=sink2}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l161 lab=trim[2]}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l163 lab=right}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l164 lab=sink2}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l165 lab=trim_b[2]}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M35 L=1 W=1.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l167 lab=sink3}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l169 lab=ibias}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l171 lab=left}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l172 lab=sink3}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l173 lab=trim[3]}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1100 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l175 lab=right}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l176 lab=sink3}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l177 lab=trim_b[3]}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M36 L=1 W=1.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l179 lab=sink4}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l181 lab=ibias}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1100 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1070 0 0 {name=l183 lab=left}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l184 lab=sink4}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l185 lab=trim[4]}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1100 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1070 0 0 {name=l187 lab=right}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l188 lab=sink4}
C {devices/lab_pin.sym} 2000 1100 0 0 {name=l189 lab=trim_b[4]}
C {devices/lab_pin.sym} 2040 1100 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M47 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l191 lab=right}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l193 lab=ibias}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l194 lab=vss}
T {extra unit centres code 16} 240 1240 0 0 0.2 0.2 {}
