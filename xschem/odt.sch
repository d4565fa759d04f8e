v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=vss}
T {two of 101 ohm, heads included} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M1 L=0.15 W=100 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l4 lab=mid}
C {devices/lab_pin.sym} 480 130 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 480 100 0 0 {name=l7 lab=vss}
T {W 100u: about 9 ohm at tt} 500 40 0 0 0.2 0.2 {}
