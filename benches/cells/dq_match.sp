* dq_match delay on the code-0 current at given trims
.include build/corner/@CORNER@.spice
.include build/xschem/dq_match.spice
.include build/xschem/idac.spice

.param tb=103 tf=117

Vdd vdd 0 {vdd}
Vd dx 0 pulse(0 {vdd} 0.4n 50p 50p 575p 1.25n)
Rd dx d 200
Ibias vdd ibias dc 20u
Vtb0 tb0 0 {vdd*(floor(tb/1)-2*floor(tb/2))}
Vtb1 tb1 0 {vdd*(floor(tb/2)-2*floor(tb/4))}
Vtb2 tb2 0 {vdd*(floor(tb/4)-2*floor(tb/8))}
Vtb3 tb3 0 {vdd*(floor(tb/8)-2*floor(tb/16))}
Vtb4 tb4 0 {vdd*(floor(tb/16)-2*floor(tb/32))}
Vtb5 tb5 0 {vdd*(floor(tb/32)-2*floor(tb/64))}
Vtb6 tb6 0 {vdd*(floor(tb/64)-2*floor(tb/128))}
Vtb7 tb7 0 {vdd*(floor(tb/128)-2*floor(tb/256))}
Vtf0 tf0 0 {vdd*(floor(tf/1)-2*floor(tf/2))}
Vtf1 tf1 0 {vdd*(floor(tf/2)-2*floor(tf/4))}
Vtf2 tf2 0 {vdd*(floor(tf/4)-2*floor(tf/8))}
Vtf3 tf3 0 {vdd*(floor(tf/8)-2*floor(tf/16))}
Vtf4 tf4 0 {vdd*(floor(tf/16)-2*floor(tf/32))}
Vtf5 tf5 0 {vdd*(floor(tf/32)-2*floor(tf/64))}
Vtf6 tf6 0 {vdd*(floor(tf/64)-2*floor(tf/128))}
Vtf7 tf7 0 {vdd*(floor(tf/128)-2*floor(tf/256))}

* complementary drive like the receiver outputs
XMip d_b d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMin d_b d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMjp in d_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMjn in d_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMkp in_b d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMkn in_b d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

Xdac 0 0 0 0 0 0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0
+ ibias vbn i0 vdd 0 idac
XMl vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Xm in in_b i0 out vdd 0 dq_match
Cout out 0 20f

.tran 2p 6n
.control
set num_threads=1
run
meas tran tin when v(in)=0.5*vdd rise=3
meas tran tout when v(out)=0.5*vdd rise=1 from=tin
meas tran tinf when v(in)=0.5*vdd fall=3
meas tran toutf when v(out)=0.5*vdd fall=1 from=tinf
meas tran idd avg i(vdd) from=3n to=5.5n
let delay_rise = (tout - tin)*1e12
let delay_fall = (toutf - tinf)*1e12
let supply_current = -idd*1e6
print delay_rise
print delay_fall
print supply_current
.endc
.end
