* c2c edges and duty cycle on the line's output, with one bit's and the byte's clock load
.include build/corner/@CORNER@.spice
.include build/xschem/vcdl.spice
.include build/xschem/c2c.spice
.include build/xschem/slicer.spice
.include build/xschem/div4.spice
.include build/xschem/phase_cmp.spice
.include spice/byte_load.spice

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
XMc1 m n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 m=1
XMc2 m n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 m=1
XMc3 m n1 xc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMc4 xc n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMo1p split_a m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMo1n split_a m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMo2p out split_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMo2n out split_a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMtn m vdd split_b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMtp split_b vss m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMo3p out_b split_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMo3n out_b split_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
.ends

Vdd vdd 0 {vdd}
Vck ckx 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rck ckx ck 50
Xmux ck in in_b vdd 0 muxcal
Iline vdd vbn dc 40u
Xline in in_b vbn out out_b vdd 0 vcdl
Xc2c out out_b clk_e clk_o vdd 0 c2c

* OWN BIT, DIV4 AND THE RANGE TRIM COMPARATOR
xslice_e 0 vdd clk_e d_e d_e_b vdd 0 slicer
xslice_o 0 vdd clk_o d_o d_o_b vdd 0 slicer
xdeser clk_e vdd 0 deser_clock_input
xdiv clk_o 0 clk_div vdd 0 div4
xcmp ck clk_e 0 late vdd 0 phase_cmp
cw_clk_e clk_e 0 40f
cw_clk_o clk_o 0 30f
cw_d_e d_e 0 8f
cw_d_o d_o 0 8f
cw_clk_div clk_div 0 20f

* SEVEN MORE BITS
xbyte clk_e clk_o vdd 0 byte_strobe_load

.tran 2p 9.4n
.control
set num_threads=1
let worst_duty = 0
let worst_duty_all = 0
let worst_spacing = 0
let worst_edge = 0
let measured = 0
let in_band = 0
* the line current band's ends: code 63 at the fastest corner and code 0 at the slowest, with room
foreach current 40u 60u 90u 130u 190u
  alter iline dc = $current
  run
  * every crossing starts at -1 s; one that its measure does not find keeps it, and the current
  * then counts as one where a phase stops switching, so the worst case cannot leave it out
  let tin = -1
  let tlr = -1
  let tlf = -1
  let ter = -1
  let tef = -1
  let tor = -1
  let tof = -1
  let e_rise_time = -1
  let e_fall_time = -1
  let o_rise_time = -1
  let o_fall_time = -1
  let half = 0.5*mean(v(vdd))
  let level20 = 0.2*mean(v(vdd))
  let level80 = 0.8*mean(v(vdd))
  set level20 = "$&level20"
  set level80 = "$&level80"
  * the line starts idle, so its fourth output edge belongs to the fourth input edge
  meas tran tin when v(in)=v(in_b) rise=4
  meas tran tlr when v(out)=v(out_b) rise=4
  meas tran tlf when v(out)=v(out_b) fall=1 from=tlr
  meas tran ter when v(clk_e)=half rise=1 from=tlr
  meas tran tef when v(clk_e)=half fall=1 from=tlf
  meas tran tor when v(clk_o)=half rise=1 from=tlf
  meas tran tof when v(clk_o)=half fall=1 from=tlr
  meas tran e_rise_time trig v(clk_e) val=$level20 rise=1 from=tlr targ v(clk_e) val=$level80 rise=1 from=tlr
  meas tran e_fall_time trig v(clk_e) val=$level80 fall=1 from=tlf targ v(clk_e) val=$level20 fall=1 from=tlf
  meas tran o_rise_time trig v(clk_o) val=$level20 rise=1 from=tlf targ v(clk_o) val=$level80 rise=1 from=tlf
  meas tran o_fall_time trig v(clk_o) val=$level80 fall=1 from=tlr targ v(clk_o) val=$level20 fall=1 from=tlr
  meas tran idd avg i(vdd) from=4n to=9n
  let line_current = $current*1e6
  let found = (tin gt 0) and (tlr gt 0) and (tlf gt 0) and (ter gt 0) and (tef gt 0) and (tor gt 0) and (tof gt 0)
  let found = found and (e_rise_time gt 0) and (e_fall_time gt 0) and (o_rise_time gt 0) and (o_fall_time gt 0)
  if found eq 0
    echo "current $&line_current uA: a phase stops switching"
    continue
  end
  let measured = measured + 1
  let delay_e_rise = (ter - tlr)*1e12
  let delay_e_fall = (tef - tlf)*1e12
  let delay_o_rise = (tor - tlf)*1e12
  let delay_o_fall = (tof - tlr)*1e12
  let duty_e = delay_e_fall - delay_e_rise
  let duty_o = delay_o_fall - delay_o_rise
  let spacing = delay_o_rise - delay_e_rise
  let edge = max(max(e_rise_time, e_fall_time), max(o_rise_time, o_fall_time))*1e12
  let supply_current = -idd*1e6
  let line_delay = (tlr - tin)*1e12
  echo "current $&line_current uA: line $&line_delay ps, clk_e $&delay_e_rise / $&delay_e_fall ps, clk_o $&delay_o_rise / $&delay_o_fall ps, duty $&duty_e / $&duty_o ps, spacing $&spacing ps, edge $&edge ps, supply $&supply_current uA"
  let worst_duty_all = max(worst_duty_all, max(abs(duty_e), abs(duty_o)))

  * duty and spacing are judged where the line's own delay lies within 560 to 1400 ps, the span
  * that holds t0 and t63 at every corner; slower currents only have to keep both phases switching
  if (line_delay ge 560) and (line_delay le 1400)
    let in_band = in_band + 1
    let worst_duty = max(worst_duty, max(abs(duty_e), abs(duty_o)))
    let worst_spacing = max(worst_spacing, abs(spacing))
  end
  let worst_edge = max(worst_edge, edge)
end
echo "c2c_currents_switching = $&measured"
echo "c2c_currents_in_band = $&in_band"
if (measured eq 5) and (in_band ge 2)
  echo "c2c_duty_error_ps = $&worst_duty"
  echo "c2c_duty_error_all_ps = $&worst_duty_all"
  echo "c2c_spacing_error_ps = $&worst_spacing"
  echo "c2c_edge_20_80_ps = $&worst_edge"
else
  echo "c2c_duty_error_ps = phase_stopped"
  echo "c2c_duty_error_all_ps = phase_stopped"
  echo "c2c_spacing_error_ps = phase_stopped"
  echo "c2c_edge_20_80_ps = phase_stopped"
end
.endc
.end
