* vcdl delay, swing and clocks over the line current band
.include build/corner/@CORNER@.spice
.include build/xschem/vcdl.spice
.include build/xschem/c2c.spice
.include build/xschem/slicer.spice
.include build/xschem/div4.spice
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
Cw_vbn vbn 0 20f
Xline in in_b vbn out out_b vdd 0 vcdl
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

.tran 2p 11.2n
.control
set num_threads=1
let worst_duty = 0
let worst_duty_all = 0
let worst_spacing = 0
let toggling = 0
let points = 0
let in_band = 0
* the band's ends: code 63 at the fastest corner and code 0 at the slowest, with room
foreach current 40u 60u 90u 130u 190u
  alter iline dc = $current
  run
  let points = points + 1
  let line_current = $current*1e6
  let half = 0.5*mean(v(vdd))
  let line_in = v(in) - v(in_b)
  let line_out = v(out) - v(out_b)

  * every crossing starts at -1 s, so a crossing that its measure misses stays negative; the line
  * starts idle, so the sixth output edge of a sense belongs to the sixth input edge at any delay
  let tin = -1
  let tinf = -1
  let tout = -1
  let toutf = -1
  let ec = -1
  let eo = -1
  meas tran tin when line_in=0 rise=6
  meas tran tinf when line_in=0 fall=6
  meas tran tout when line_out=0 rise=6
  meas tran toutf when line_out=0 fall=6
  meas tran high max v(out) from=7n to=11.2n
  meas tran low min v(out) from=7n to=11.2n
  meas tran high_mid max v(xline.s5p) from=7n to=11.2n
  meas tran low_mid min v(xline.s5p) from=7n to=11.2n
  meas tran e_high max v(clk_e) from=7n to=11.2n
  meas tran e_low min v(clk_e) from=7n to=11.2n
  meas tran o_high max v(clk_o) from=7n to=11.2n
  meas tran o_low min v(clk_o) from=7n to=11.2n
  meas tran iline avg i(vdd) from=7n to=11.2n
  meas tran ec when v(clk_e)=half rise=1 from=7n
  meas tran eo when v(clk_o)=half rise=1 from=ec

  * a clock toggles when it passes 10 % and 90 % of the supply
  let e_toggles = (e_high gt 0.9*half*2) and (e_low lt 0.1*half*2)
  let o_toggles = (o_high gt 0.9*half*2) and (o_low lt 0.1*half*2)
  let found = (tin gt 0) and (tinf gt 0) and (tout gt 0) and (toutf gt 0) and (ec gt 0) and (eo gt 0)
  if (found and e_toggles and o_toggles) eq 0
    echo "current $&line_current uA: clk_e toggles $&e_toggles, clk_o toggles $&o_toggles, edges found $&found"
    continue
  end
  let toggling = toggling + 1

  let delay_rise = (tout - tin)*1e12
  let delay_fall = (toutf - tinf)*1e12
  let duty = delay_fall - delay_rise
  let swing = high - low
  let swing_mid = high_mid - low_mid
  let spacing = (eo - ec)*1e12 - 625
  let supply_current = -iline*1e6
  echo "current $&line_current uA: delay $&delay_rise / $&delay_fall ps, swing $&swing V (mid-line $&swing_mid V), spacing $&spacing ps, supply $&supply_current uA"
  echo "vcdl_delay_rise_ps = $&delay_rise"
  echo "vcdl_delay_fall_ps = $&delay_fall"
  if points eq 1
    echo "vcdl_swing_slow_v = $&swing"
    echo "vcdl_swing_slow_mid_v = $&swing_mid"
  end
  let worst_duty_all = max(worst_duty_all, abs(duty))

  * duty and spacing are judged where the line's own delay lies within 560 to 1400 ps, the span
  * that holds t0 and t63 at every corner; slower currents only have to keep both clocks running
  if (delay_rise ge 560) and (delay_rise le 1400)
    let in_band = in_band + 1
    let worst_duty = max(worst_duty, abs(duty))
    let worst_spacing = max(worst_spacing, abs(spacing))
  end
end

echo "vcdl_currents_toggling = $&toggling"
echo "vcdl_currents_run = $&points"
echo "vcdl_currents_in_band = $&in_band"
if (toggling eq points) and (in_band ge 2)
  echo "vcdl_duty_error_ps = $&worst_duty"
  echo "vcdl_duty_error_all_ps = $&worst_duty_all"
  echo "vcdl_spacing_error_ps = $&worst_spacing"
else
  echo "vcdl_duty_error_ps = clock_stopped"
  echo "vcdl_duty_error_all_ps = clock_stopped"
  echo "vcdl_spacing_error_ps = clock_stopped"
end
.endc
.end
