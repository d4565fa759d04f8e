v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=code[5:0]}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p6 lab=vss}
T {DELAY CHAIN} 340 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MI0n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 sel=true lab=node1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l2 sel=true lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l3 sel=true lab=in}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 sel=true lab=vss}
T {W 1.27u / 2.54u: every node is driven alike, so a unit load adds the same step anywhere} 470 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI0p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sel=true lab=node1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sel=true lab=in}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MI1n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sel=true lab=node2}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 sel=true lab=node1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MI1p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l14 sel=true lab=node2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 sel=true lab=node1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MI2n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l17 sel=true lab=node3}
C {devices/lab_pin.sym} 420 630 0 1 {name=l18 sel=true lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l19 sel=true lab=node2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MI2p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l21 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l22 sel=true lab=node3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l23 sel=true lab=node2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l24 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MI3n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l25 sel=true lab=node4}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l26 sel=true lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l27 sel=true lab=node3}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MI3p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l29 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l30 sel=true lab=node4}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l31 sel=true lab=node3}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l32 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MI4n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l33 sel=true lab=node5}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l34 sel=true lab=vss}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l35 sel=true lab=node4}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MI4p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l37 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l38 sel=true lab=node5}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l39 sel=true lab=node4}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l40 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MI5n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l41 sel=true lab=node6}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l42 sel=true lab=vss}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l43 sel=true lab=node5}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MI5p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l45 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l46 sel=true lab=node6}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l47 sel=true lab=node5}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MI6n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l49 sel=true lab=node7}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l51 sel=true lab=node6}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MI6p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l54 sel=true lab=node7}
C {devices/lab_pin.sym} 680 0 0 0 {name=l55 sel=true lab=node6}
C {devices/lab_pin.sym} 720 0 0 1 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MI7n L=0.15 W=1.27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l57 sel=true lab=node8}
C {devices/lab_pin.sym} 720 230 0 1 {name=l58 sel=true lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l59 sel=true lab=node7}
C {devices/lab_pin.sym} 720 200 0 1 {name=l60 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MI7p L=0.15 W=2.54 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l61 sel=true lab=vdd}
C {devices/lab_pin.sym} 720 430 0 1 {name=l62 sel=true lab=node8}
C {devices/lab_pin.sym} 680 400 0 0 {name=l63 sel=true lab=node7}
C {devices/lab_pin.sym} 720 400 0 1 {name=l64 sel=true lab=vdd}
T {LOADS OF CODE[5]} 1040 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=C5_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l65 sel=true lab=node1}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l66 sel=true lab=bot5_1}
T {MIM 1.25u x 1.25u, 4 per node, for 340 ps of range at ff. Lower bits use slightly longer units, because a unit of the upper bits, spread over all eight nodes, weighed about 1.5 % more and gave a large carry step at code 32} 1170 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS5_1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l67 sel=true lab=bot5_1}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l68 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l69 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l70 sel=true lab=vss}
T {switch 1.5u per unit: off leaves only its junction in series} 1170 -70 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C5_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l71 sel=true lab=node2}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l72 sel=true lab=bot5_2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MS5_2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l73 sel=true lab=bot5_2}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l74 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l75 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l76 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C5_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l77 sel=true lab=node3}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l78 sel=true lab=bot5_3}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MS5_3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l79 sel=true lab=bot5_3}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l80 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l81 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l82 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=C5_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l83 sel=true lab=node4}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l84 sel=true lab=bot5_4}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MS5_4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l85 sel=true lab=bot5_4}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l86 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l87 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l88 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=C5_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 1 {name=l89 sel=true lab=node5}
C {devices/lab_pin.sym} 1100 1430 0 1 {name=l90 sel=true lab=bot5_5}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=MS5_5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l91 sel=true lab=bot5_5}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l92 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l93 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l94 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1800 0 0 {name=C5_6 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l95 sel=true lab=node6}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l96 sel=true lab=bot5_6}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=MS5_6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l97 sel=true lab=bot5_6}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l98 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l99 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l100 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=C5_7 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l101 sel=true lab=node7}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l102 sel=true lab=bot5_7}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MS5_7 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l103 sel=true lab=bot5_7}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l104 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l105 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C5_8 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l107 sel=true lab=node8}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l108 sel=true lab=bot5_8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MS5_8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l109 sel=true lab=bot5_8}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l110 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l111 sel=true lab=code[5]}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l112 sel=true lab=vss}
T {LOADS OF CODE[4]} 1740 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C4_1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l113 sel=true lab=node1}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l114 sel=true lab=bot4_1}
T {MIM 1.25u x 1.25u, 2 per node} 1870 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MS4_1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l115 sel=true lab=bot4_1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l116 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l117 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l118 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C4_2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l119 sel=true lab=node2}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l120 sel=true lab=bot4_2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MS4_2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l121 sel=true lab=bot4_2}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l122 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l123 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l124 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C4_3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l125 sel=true lab=node3}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l126 sel=true lab=bot4_3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MS4_3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l127 sel=true lab=bot4_3}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l128 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l129 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l130 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=C4_4 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 1 {name=l131 sel=true lab=node4}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l132 sel=true lab=bot4_4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MS4_4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l133 sel=true lab=bot4_4}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l134 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l135 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l136 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=C4_5 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 1 {name=l137 sel=true lab=node5}
C {devices/lab_pin.sym} 1800 1430 0 1 {name=l138 sel=true lab=bot4_5}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MS4_5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l139 sel=true lab=bot4_5}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l140 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l141 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l142 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1800 0 0 {name=C4_6 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1770 0 1 {name=l143 sel=true lab=node6}
C {devices/lab_pin.sym} 1800 1830 0 1 {name=l144 sel=true lab=bot4_6}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MS4_6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l145 sel=true lab=bot4_6}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l146 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l147 sel=true lab=code[4]}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l148 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -200 0 0 {name=C4_7 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l149 sel=true lab=node7}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l150 sel=true lab=bot4_7}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MS4_7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l151 sel=true lab=bot4_7}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l152 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l153 sel=true lab=code[4]}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l154 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=C4_8 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l155 sel=true lab=node8}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l156 sel=true lab=bot4_8}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MS4_8 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l157 sel=true lab=bot4_8}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l158 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l159 sel=true lab=code[4]}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l160 sel=true lab=vss}
T {LOADS OF CODE[3]} 2440 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=C3_1 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l161 sel=true lab=node1}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l162 sel=true lab=bot3_1}
T {MIM 1.25u x 1.256u, 1 per node} 2570 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MS3_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l163 sel=true lab=bot3_1}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l164 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l165 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l166 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=C3_2 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l167 sel=true lab=node2}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l168 sel=true lab=bot3_2}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MS3_2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l169 sel=true lab=bot3_2}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l170 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l171 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l172 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=C3_3 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l173 sel=true lab=node3}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l174 sel=true lab=bot3_3}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MS3_3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l175 sel=true lab=bot3_3}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l176 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l177 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l178 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1000 0 0 {name=C3_4 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 970 0 1 {name=l179 sel=true lab=node4}
C {devices/lab_pin.sym} 2500 1030 0 1 {name=l180 sel=true lab=bot3_4}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MS3_4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l181 sel=true lab=bot3_4}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l182 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l183 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l184 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1400 0 0 {name=C3_5 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1370 0 1 {name=l185 sel=true lab=node5}
C {devices/lab_pin.sym} 2500 1430 0 1 {name=l186 sel=true lab=bot3_5}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=MS3_5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 1 {name=l187 sel=true lab=bot3_5}
C {devices/lab_pin.sym} 2520 1630 0 1 {name=l188 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l189 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l190 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1800 0 0 {name=C3_6 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1770 0 1 {name=l191 sel=true lab=node6}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l192 sel=true lab=bot3_6}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2000 0 0 {name=MS3_6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1970 0 1 {name=l193 sel=true lab=bot3_6}
C {devices/lab_pin.sym} 2520 2030 0 1 {name=l194 sel=true lab=vss}
C {devices/lab_pin.sym} 2480 2000 0 0 {name=l195 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2520 2000 0 1 {name=l196 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=C3_7 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l197 sel=true lab=node7}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l198 sel=true lab=bot3_7}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MS3_7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l199 sel=true lab=bot3_7}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l200 sel=true lab=vss}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l201 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l202 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=C3_8 model=cap_mim_m3_1 W=1.25 L=1.256 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 1 {name=l203 sel=true lab=node8}
C {devices/lab_pin.sym} 2800 230 0 1 {name=l204 sel=true lab=bot3_8}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MS3_8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l205 sel=true lab=bot3_8}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l206 sel=true lab=vss}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l207 sel=true lab=code[3]}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l208 sel=true lab=vss}
T {LOADS OF CODE[2]} 3140 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -200 0 0 {name=C2_1 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l209 sel=true lab=node1}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=l210 sel=true lab=bot2_1}
T {MIM 1.25u x 1.269u, 1 per node} 3270 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MS2_1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l211 sel=true lab=bot2_1}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l212 sel=true lab=vss}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l213 sel=true lab=code[2]}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l214 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 200 0 0 {name=C2_2 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l215 sel=true lab=node2}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l216 sel=true lab=bot2_2}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MS2_2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l217 sel=true lab=bot2_2}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l218 sel=true lab=vss}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l219 sel=true lab=code[2]}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l220 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C2_5 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 570 0 1 {name=l221 sel=true lab=node5}
C {devices/lab_pin.sym} 3200 630 0 1 {name=l222 sel=true lab=bot2_5}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=MS2_5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l223 sel=true lab=bot2_5}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l224 sel=true lab=vss}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l225 sel=true lab=code[2]}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l226 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1000 0 0 {name=C2_6 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 970 0 1 {name=l227 sel=true lab=node6}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l228 sel=true lab=bot2_6}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=MS2_6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l229 sel=true lab=bot2_6}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l230 sel=true lab=vss}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l231 sel=true lab=code[2]}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l232 sel=true lab=vss}
T {LOADS OF CODE[1]} 3540 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -200 0 0 {name=C1_3 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -230 0 1 {name=l233 sel=true lab=node3}
C {devices/lab_pin.sym} 3600 -170 0 1 {name=l234 sel=true lab=bot1_3}
T {MIM 1.25u x 1.269u, 1 per node} 3670 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MS1_3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l235 sel=true lab=bot1_3}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l236 sel=true lab=vss}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l237 sel=true lab=code[1]}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l238 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 200 0 0 {name=C1_4 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l239 sel=true lab=node4}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l240 sel=true lab=bot1_4}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MS1_4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l241 sel=true lab=bot1_4}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l242 sel=true lab=vss}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l243 sel=true lab=code[1]}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l244 sel=true lab=vss}
T {LOADS OF CODE[0]} 3940 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -200 0 0 {name=C0_7 model=cap_mim_m3_1 W=1.25 L=1.269 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -230 0 1 {name=l245 sel=true lab=node7}
C {devices/lab_pin.sym} 4000 -170 0 1 {name=l246 sel=true lab=bot0_7}
T {MIM 1.25u x 1.269u, 1 per node} 4070 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MS0_7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l247 sel=true lab=bot0_7}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l248 sel=true lab=vss}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l249 sel=true lab=code[0]}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l250 sel=true lab=vss}
T {SPLITTER} 4340 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -200 0 0 {name=MP1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l251 sel=true lab=split_p}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l252 sel=true lab=vss}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l253 sel=true lab=node8}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l254 sel=true lab=vss}
T {two inversions to out_p} 4470 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MP1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l255 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l256 sel=true lab=split_p}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l257 sel=true lab=node8}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l258 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MP2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l259 sel=true lab=out_p}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l260 sel=true lab=vss}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l261 sel=true lab=split_p}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l262 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=MP2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 370 0 1 {name=l263 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 430 0 1 {name=l264 sel=true lab=out_p}
C {devices/lab_pin.sym} 4380 400 0 0 {name=l265 sel=true lab=split_p}
C {devices/lab_pin.sym} 4420 400 0 1 {name=l266 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MT1n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l267 sel=true lab=split_n}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l268 sel=true lab=node8}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l269 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l270 sel=true lab=vss}
T {always-on TG stands in for one inverter delay} 4470 530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=MT1p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l271 sel=true lab=node8}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l272 sel=true lab=split_n}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l273 sel=true lab=vss}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l274 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1000 0 0 {name=MN2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 970 0 1 {name=l275 sel=true lab=out_n}
C {devices/lab_pin.sym} 4420 1030 0 1 {name=l276 sel=true lab=vss}
C {devices/lab_pin.sym} 4380 1000 0 0 {name=l277 sel=true lab=split_n}
C {devices/lab_pin.sym} 4420 1000 0 1 {name=l278 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1200 0 0 {name=MN2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l279 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l280 sel=true lab=out_n}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l281 sel=true lab=split_n}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l282 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1400 0 0 {name=MX1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1370 0 1 {name=l283 sel=true lab=out_n}
C {devices/lab_pin.sym} 4420 1430 0 1 {name=l284 sel=true lab=vss}
C {devices/lab_pin.sym} 4380 1400 0 0 {name=l285 sel=true lab=out_p}
C {devices/lab_pin.sym} 4420 1400 0 1 {name=l286 sel=true lab=vss}
T {weak cross-coupling aligns the crossing} 4470 1330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1600 0 0 {name=MX1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1570 0 1 {name=l287 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 1630 0 1 {name=l288 sel=true lab=out_n}
C {devices/lab_pin.sym} 4380 1600 0 0 {name=l289 sel=true lab=out_p}
C {devices/lab_pin.sym} 4420 1600 0 1 {name=l290 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=MX2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1770 0 1 {name=l291 sel=true lab=out_p}
C {devices/lab_pin.sym} 4420 1830 0 1 {name=l292 sel=true lab=vss}
C {devices/lab_pin.sym} 4380 1800 0 0 {name=l293 sel=true lab=out_n}
C {devices/lab_pin.sym} 4420 1800 0 1 {name=l294 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 2000 0 0 {name=MX2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1970 0 1 {name=l295 sel=true lab=vdd}
C {devices/lab_pin.sym} 4420 2030 0 1 {name=l296 sel=true lab=out_p}
C {devices/lab_pin.sym} 4380 2000 0 0 {name=l297 sel=true lab=out_n}
C {devices/lab_pin.sym} 4420 2000 0 1 {name=l298 sel=true lab=vdd}
