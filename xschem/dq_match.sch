v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdio L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=i0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=i0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {code-0 current diode, same as a tail} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mrt L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=rt}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=i0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {the line's replica bias, copied device for device} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mri L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vrep}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=rt}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mrd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vrep}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vrep}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mrl L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vrep}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mref L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=vlow}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vlow}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=Rref L=12 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l26 lab=vlow}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=Rla L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l28 lab=lowmid}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 0 0 0 {name=Rlb L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l31 lab=vlow}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l32 lab=lowmid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cla model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l35 lab=lowmid}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 0 0 0 {name=Rpa L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l36 lab=repmid}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 0 0 0 {name=Rpb L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l39 lab=vrep}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l40 lab=repmid}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Cpa model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 0 290 0 0 {name=l43 lab=repmid}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 260 0 0 {name=Cpb model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 230 0 0 {name=l44 lab=repmid}
C {devices/lab_pin.sym} 200 290 0 0 {name=l45 lab=vrep}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mat L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l46 lab=ot}
C {devices/lab_pin.sym} 380 260 0 0 {name=l47 lab=i0}
C {devices/lab_pin.sym} 420 290 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 420 260 0 0 {name=l49 lab=vss}
T {amplifier as the line's, renamed apart from the CMOS converter's} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=Maa L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l50 lab=om}
C {devices/lab_pin.sym} 580 260 0 0 {name=l51 lab=repmid}
C {devices/lab_pin.sym} 620 290 0 0 {name=l52 lab=ot}
C {devices/lab_pin.sym} 620 260 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Mab L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 780 260 0 0 {name=l55 lab=lowmid}
C {devices/lab_pin.sym} 820 290 0 0 {name=l56 lab=ot}
C {devices/lab_pin.sym} 820 260 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=Mac L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 980 260 0 0 {name=l59 lab=om}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l60 lab=om}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=Mad L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l63 lab=om}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=M0a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l66 lab=s0n}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l67 lab=in}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l68 lab=t0}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l69 lab=vss}
T {three of the line's cells: the DQ path follows the range trim} 1340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M0b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l70 lab=s0p}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l71 lab=in_b}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l72 lab=t0}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M0t L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l74 lab=t0}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l75 lab=i0}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=M0dn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l79 lab=s0n}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l80 lab=s0n}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 260 0 0 {name=M0ln L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l83 lab=vbp}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l84 lab=s0n}
C {devices/lab_pin.sym} 2220 260 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M0dp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l87 lab=s0p}
C {devices/lab_pin.sym} 20 550 0 0 {name=l88 lab=s0p}
C {devices/lab_pin.sym} 20 520 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M0lp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 180 520 0 0 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 220 550 0 0 {name=l92 lab=s0p}
C {devices/lab_pin.sym} 220 520 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l94 lab=s1n}
C {devices/lab_pin.sym} 380 520 0 0 {name=l95 lab=s0p}
C {devices/lab_pin.sym} 420 550 0 0 {name=l96 lab=t1}
C {devices/lab_pin.sym} 420 520 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l98 lab=s1p}
C {devices/lab_pin.sym} 580 520 0 0 {name=l99 lab=s0n}
C {devices/lab_pin.sym} 620 550 0 0 {name=l100 lab=t1}
C {devices/lab_pin.sym} 620 520 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M1t L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l102 lab=t1}
C {devices/lab_pin.sym} 780 520 0 0 {name=l103 lab=i0}
C {devices/lab_pin.sym} 820 550 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 520 0 0 {name=M1dn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 980 520 0 0 {name=l107 lab=s1n}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l108 lab=s1n}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M1ln L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l111 lab=vbp}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l112 lab=s1n}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=M1dp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l115 lab=s1p}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l116 lab=s1p}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=M1lp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l120 lab=s1p}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M2a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l122 lab=s2n}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l123 lab=s1p}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l124 lab=t2}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=M2b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l126 lab=s2p}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l127 lab=s1n}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l128 lab=t2}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=M2t L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l130 lab=t2}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l131 lab=i0}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M2dn L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l135 lab=s2n}
C {devices/lab_pin.sym} 20 810 0 0 {name=l136 lab=s2n}
C {devices/lab_pin.sym} 20 780 0 0 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M2ln L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=l139 lab=vbp}
C {devices/lab_pin.sym} 220 810 0 0 {name=l140 lab=s2n}
C {devices/lab_pin.sym} 220 780 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=M2dp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 380 780 0 0 {name=l143 lab=s2p}
C {devices/lab_pin.sym} 420 810 0 0 {name=l144 lab=s2p}
C {devices/lab_pin.sym} 420 780 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M2lp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 580 780 0 0 {name=l147 lab=vbp}
C {devices/lab_pin.sym} 620 810 0 0 {name=l148 lab=s2p}
C {devices/lab_pin.sym} 620 780 0 0 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=Mta L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l150 lab=taila}
C {devices/lab_pin.sym} 780 780 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 820 810 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 820 780 0 0 {name=l153 lab=vss}
T {tail from vdd, no bias port} 740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=Mpa L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l154 lab=ya}
C {devices/lab_pin.sym} 980 780 0 0 {name=l155 lab=s2n}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l156 lab=taila}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l157 lab=vss}
T {4u pair: small overdrive on CML} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Mma L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l158 lab=ma}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l159 lab=s2p}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l160 lab=taila}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=Mda L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l163 lab=ma}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l164 lab=ma}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l165 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=Moa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l167 lab=ma}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l168 lab=ya}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Mtb L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l170 lab=tailb}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=Mpb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l174 lab=yb}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l175 lab=s2p}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l176 lab=tailb}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 780 0 0 {name=Mmb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l178 lab=mb}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l179 lab=s2n}
C {devices/lab_pin.sym} 2220 810 0 0 {name=l180 lab=tailb}
C {devices/lab_pin.sym} 2220 780 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mdb L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l183 lab=mb}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l184 lab=mb}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=Mob L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l187 lab=mb}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l188 lab=yb}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l189 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=Miep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l191 lab=ya}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l192 lab=ye}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l193 lab=vdd}
T {small first load on the amp} 340 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=Mien L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l194 lab=ye}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l195 lab=ya}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l196 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=Miop L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l199 lab=yb}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l200 lab=yo}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=Mion L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l202 lab=yo}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l203 lab=yb}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=Mbep L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l207 lab=ye}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l208 lab=out}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l209 lab=vdd}
T {drives the deskew input and its route, about 11 fF} 1140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=Mben L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l210 lab=out}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l211 lab=ye}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=Mbop L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l215 lab=yo}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l216 lab=nc_o}
C {devices/lab_pin.sym} 1620 1040 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=Mbon L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l218 lab=nc_o}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l219 lab=yo}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=Mkep L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l223 lab=out}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l224 lab=nc_o}
C {devices/lab_pin.sym} 2020 1040 0 0 {name=l225 lab=vdd}
T {interlock, 3/4 of the output stage: out rises through a mirror and falls directly, nc_o the other way round, and the pair pulls both edges to the mean} 1940 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1040 0 0 {name=Mken L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1010 0 0 {name=l226 lab=nc_o}
C {devices/lab_pin.sym} 2180 1040 0 0 {name=l227 lab=out}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l228 lab=vss}
C {devices/lab_pin.sym} 2220 1040 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mkop L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l231 lab=nc_o}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l232 lab=out}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=Mkon L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l234 lab=out}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l235 lab=nc_o}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l237 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1300 0 0 {name=Cbal model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l238 lab=nc_o}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l239 lab=vss}
T {10 fF: the deskew input and route that out drives} 340 1360 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=in_b}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=i0}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
