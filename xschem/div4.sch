v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=clk_div}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
T {CLOCK AND RESET} 340 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MC1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 sel=true lab=ckb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l2 sel=true lab=vss}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l3 sel=true lab=clk}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 sel=true lab=vss}
T {local clock, both phases for the TGs} 470 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MC1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 sel=true lab=ckb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sel=true lab=clk}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MC2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sel=true lab=ck}
C {devices/lab_pin.sym} 420 230 0 1 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l11 sel=true lab=ckb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MC2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l13 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l14 sel=true lab=ck}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 sel=true lab=ckb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l16 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MR1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l17 sel=true lab=rst_b}
C {devices/lab_pin.sym} 420 630 0 1 {name=l18 sel=true lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l19 sel=true lab=rst}
C {devices/lab_pin.sym} 420 600 0 1 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MR1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l21 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l22 sel=true lab=rst_b}
C {devices/lab_pin.sym} 380 800 0 0 {name=l23 sel=true lab=rst}
C {devices/lab_pin.sym} 420 800 0 1 {name=l24 sel=true lab=vdd}
T {JOHNSON COUNTER} 740 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MAT1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 sel=true lab=ma_m}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l26 sel=true lab=stage_b_n}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l27 sel=true lab=ckb}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 sel=true lab=vss}
T {stage a is clk_div, reset to 00} 870 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MAT1p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 sel=true lab=stage_b_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l30 sel=true lab=ma_m}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 sel=true lab=ck}
C {devices/lab_pin.sym} 820 0 0 1 {name=l32 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MAAna L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l33 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l34 sel=true lab=maa_x}
C {devices/lab_pin.sym} 780 200 0 0 {name=l35 sel=true lab=ma_m}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MAAnb L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l37 sel=true lab=maa_x}
C {devices/lab_pin.sym} 820 430 0 1 {name=l38 sel=true lab=vss}
C {devices/lab_pin.sym} 780 400 0 0 {name=l39 sel=true lab=rst_b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MAApa L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=l42 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l43 sel=true lab=ma_m}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MAApb L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l45 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 830 0 1 {name=l46 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 780 800 0 0 {name=l47 sel=true lab=rst_b}
C {devices/lab_pin.sym} 820 800 0 1 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MAF1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l49 sel=true lab=ma_mf}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l51 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l52 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MAF1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l54 sel=true lab=ma_mf}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l55 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MAT2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l57 sel=true lab=ma_m}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l58 sel=true lab=ma_mf}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l59 sel=true lab=ck}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l60 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MAT2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l61 sel=true lab=ma_mf}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l62 sel=true lab=ma_m}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l63 sel=true lab=ckb}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l64 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MAT3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l65 sel=true lab=ma_s}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l66 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l67 sel=true lab=ck}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MAT3p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l69 sel=true lab=ma_mb}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l70 sel=true lab=ma_s}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l71 sel=true lab=ckb}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l72 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MAOna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l73 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l74 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l75 sel=true lab=ma_s}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l76 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MAOnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l77 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l78 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l79 sel=true lab=rst}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l80 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MAOpa L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l81 sel=true lab=mao_x}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l82 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l83 sel=true lab=ma_s}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l84 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MAOpb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l85 sel=true lab=vdd}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l86 sel=true lab=mao_x}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l87 sel=true lab=rst}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l88 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MAF2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l89 sel=true lab=ma_sf}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l90 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l91 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l92 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MAF2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l93 sel=true lab=vdd}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l94 sel=true lab=ma_sf}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l95 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l96 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MAT4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l97 sel=true lab=ma_s}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l98 sel=true lab=ma_sf}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l99 sel=true lab=ckb}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l100 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MAT4p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l101 sel=true lab=ma_sf}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l102 sel=true lab=ma_s}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l103 sel=true lab=ck}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l104 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1400 0 0 {name=MBT1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1370 0 1 {name=l105 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1120 1430 0 1 {name=l106 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1080 1400 0 0 {name=l107 sel=true lab=ckb}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l108 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1600 0 0 {name=MBT1p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l109 sel=true lab=stage_a}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l110 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l111 sel=true lab=ck}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l112 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=MBAna L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l113 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l114 sel=true lab=mba_x}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l115 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l116 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=MBAnb L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l117 sel=true lab=mba_x}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l118 sel=true lab=vss}
C {devices/lab_pin.sym} 1080 2000 0 0 {name=l119 sel=true lab=rst_b}
C {devices/lab_pin.sym} 1120 2000 0 1 {name=l120 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MBApa L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l121 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l122 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l123 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l124 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MBApb L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l125 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l126 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l127 sel=true lab=rst_b}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l128 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MBF1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l129 sel=true lab=mb_mf}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l130 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l131 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l132 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MBF1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l133 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l134 sel=true lab=mb_mf}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l135 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l136 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MBT2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l137 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l138 sel=true lab=mb_mf}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l139 sel=true lab=ck}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l140 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MBT2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l141 sel=true lab=mb_mf}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l142 sel=true lab=mb_m}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l143 sel=true lab=ckb}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l144 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MBT3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l145 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l146 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l147 sel=true lab=ck}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l148 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MBT3p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l149 sel=true lab=mb_mb}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l150 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l151 sel=true lab=ckb}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l152 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MBOna L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l153 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l154 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l155 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l156 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MBOnb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l157 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l158 sel=true lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l159 sel=true lab=rst}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l160 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=MBOpa L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l161 sel=true lab=mbo_x}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l162 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l163 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l164 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2000 0 0 {name=MBOpb L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l165 sel=true lab=vdd}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l166 sel=true lab=mbo_x}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l167 sel=true lab=rst}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l168 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MBF2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l169 sel=true lab=mb_sf}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l170 sel=true lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l171 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l172 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MBF2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l173 sel=true lab=vdd}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l174 sel=true lab=mb_sf}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l175 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l176 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MBT4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l177 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l178 sel=true lab=mb_sf}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l179 sel=true lab=ckb}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l180 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MBT4p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 1 {name=l181 sel=true lab=mb_sf}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l182 sel=true lab=mb_s}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l183 sel=true lab=ck}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l184 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MI1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l185 sel=true lab=stage_b_n}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l186 sel=true lab=vss}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l187 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l188 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MI1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l189 sel=true lab=vdd}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l190 sel=true lab=stage_b_n}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l191 sel=true lab=stage_b}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l192 sel=true lab=vdd}
T {OUTPUT} 2040 -300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MO1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l193 sel=true lab=div_b}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l194 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l195 sel=true lab=stage_a}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l196 sel=true lab=vss}
T {buffer for the 8 parallel flip-flops in deser} 2170 -270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MO1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l197 sel=true lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l198 sel=true lab=div_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l199 sel=true lab=stage_a}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l200 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MO2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l201 sel=true lab=clk_div}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l202 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l203 sel=true lab=div_b}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l204 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MO2p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l205 sel=true lab=vdd}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l206 sel=true lab=clk_div}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l207 sel=true lab=div_b}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l208 sel=true lab=vdd}
