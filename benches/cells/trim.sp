* range trim trial: vcdl, c2c, phase_cmp and idac on ck800
.include build/corner/@CORNER@.spice
.include build/xschem/vcdl.spice
.include build/xschem/c2c.spice
.include build/xschem/slicer.spice
.include build/xschem/div4.spice
.include spice/byte_load.spice
.include build/xschem/phase_cmp.spice
.include build/xschem/idac.spice

.param tb=128 tf=128 code=63 self=0
.param period=1.25n tstop=8n

* GATE MULTIPLEXER COPY IN CAL MODE
.subckt muxcal ck out out_b vdd vss
XMi1p ceb vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMi1n ceb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=1
XMa1 n1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMa2 n1 ceb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMa3 n1 vss xa vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMa4 xa ceb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMb1 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMb2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMb3 n2 ck xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMb4 xb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMc1 m n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMc2 m n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMc3 m n1 xc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMc4 xc n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMo1p out_b m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMo1n out_b m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMo2p out out_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMo2n out out_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
.ends

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vck ckx 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
Rck ckx ck 50
Vsel sels 0 {vdd*self}
Rsel sels sel 200
Ibias vline ibias dc 20u

* CODES AND TRIMS
Vc0 c0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rc0 c0s c0 200
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rc1 c1s c1 200
Vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Rc2 c2s c2 200
Vc3 c3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rc3 c3s c3 200
Vc4 c4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rc4 c4s c4 200
Vc5 c5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc5 c5s c5 200
Vtb0 tb0s 0 {vdd*(floor(tb/1)-2*floor(tb/2))}
Rtb0 tb0s tb0 200
Vtb1 tb1s 0 {vdd*(floor(tb/2)-2*floor(tb/4))}
Rtb1 tb1s tb1 200
Vtb2 tb2s 0 {vdd*(floor(tb/4)-2*floor(tb/8))}
Rtb2 tb2s tb2 200
Vtb3 tb3s 0 {vdd*(floor(tb/8)-2*floor(tb/16))}
Rtb3 tb3s tb3 200
Vtb4 tb4s 0 {vdd*(floor(tb/16)-2*floor(tb/32))}
Rtb4 tb4s tb4 200
Vtb5 tb5s 0 {vdd*(floor(tb/32)-2*floor(tb/64))}
Rtb5 tb5s tb5 200
Vtb6 tb6s 0 {vdd*(floor(tb/64)-2*floor(tb/128))}
Rtb6 tb6s tb6 200
Vtb7 tb7s 0 {vdd*(floor(tb/128)-2*floor(tb/256))}
Rtb7 tb7s tb7 200
Vtf0 tf0s 0 {vdd*(floor(tf/1)-2*floor(tf/2))}
Rtf0 tf0s tf0 200
Vtf1 tf1s 0 {vdd*(floor(tf/2)-2*floor(tf/4))}
Rtf1 tf1s tf1 200
Vtf2 tf2s 0 {vdd*(floor(tf/4)-2*floor(tf/8))}
Rtf2 tf2s tf2 200
Vtf3 tf3s 0 {vdd*(floor(tf/8)-2*floor(tf/16))}
Rtf3 tf3s tf3 200
Vtf4 tf4s 0 {vdd*(floor(tf/16)-2*floor(tf/32))}
Rtf4 tf4s tf4 200
Vtf5 tf5s 0 {vdd*(floor(tf/32)-2*floor(tf/64))}
Rtf5 tf5s tf5 200
Vtf6 tf6s 0 {vdd*(floor(tf/64)-2*floor(tf/128))}
Rtf6 tf6s tf6 200
Vtf7 tf7s 0 {vdd*(floor(tf/128)-2*floor(tf/256))}
Rtf7 tf7s tf7 200

* STROBE PATH
Xmux ck in in_b vdd 0 muxcal
Xline in in_b vbn out out_b vline 0 vcdl
Xc2c out out_b clk_e clk_o vdd 0 c2c
* OWN BIT AND DIV4
xslice_e 0 vdd clk_e d_e d_e_b vdd 0 slicer
xslice_o 0 vdd clk_o d_o d_o_b vdd 0 slicer
xdeser clk_e vdd 0 deser_clock_input
xdiv clk_o 0 clk_div vdd 0 div4
cw_clk_e clk_e 0 40f
cw_clk_o clk_o 0 30f
cw_d_e d_e 0 8f
cw_d_o d_o 0 8f
cw_clk_div clk_div 0 20f

* SEVEN MORE BITS
xbyte clk_e clk_o vdd 0 byte_strobe_load
Xpc ck clk_e sel late vdd 0 phase_cmp
Xdac c5 c4 c3 c2 c1 c0 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 tf7 tf6 tf5 tf4 tf3 tf2 tf1 tf0
+ ibias vbn i0 vline 0 idac
XMi0 i0 i0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

.tran 2p {tstop}
.control
set num_threads=1
run
* line delay by edge count, so a delay above one period is read correctly
meas tran tin when v(in)=0.5*vdd rise=4
meas tran tck when v(ck)=0.5*vdd rise=4
meas tran tckf when v(ck)=0.5*vdd fall=4
meas tran tout when v(out)=v(out_b) rise=4
meas tran tclk when v(clk_e)=0.5*vdd rise=1 from=tout
meas tran trep when v(xpc.ck_rise)=0.5*vdd rise=1 from=tck
meas tran trepf when v(xpc.ck_fall)=0.5*vdd rise=1 from=tckf
meas tran ivdd avg i(vdd) from=4n to=8n
meas tran iline avg i(vline) from=4n to=8n
meas tran late_level find v(late) at=7.99n
meas tran vdd_level find v(vdd) at=7.99n
let line_delay = (tout - tin)*1e12
* The edge count can slip by one at start-up on a slow line, so a count above 1.5 periods is read one period back.
if line_delay > 1875
  let line_delay = line_delay - 1250
end
let path_offset_rise = ((tin - tck) + (tclk - tout) - (trep - tck))*1e12
let path_offset_fall = ((tin - tck) + (tclk - tout) - (trepf - tckf))*1e12
let late = floor(late_level/(0.6*vdd_level) + 0.01)
let supply_current = -(ivdd + iline)*1e6
let line_power = -iline*vdd_level*1e3
print late
print line_delay
print supply_current
print line_power
print path_offset_rise
print path_offset_fall
.endc
.end
