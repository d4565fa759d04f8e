* dq_match delay on the code-0 current, found where the line's own delay is 625 ps
.include build/corner/@CORNER@.spice
.include build/xschem/dq_match.spice
.include build/xschem/vcdl.spice
.include build/xschem/c2c.spice
.include build/xschem/slicer.spice
.include spice/byte_load.spice

Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* LINE AS THE BLOCKS BENCH SWEEPS IT
Vin in_s 0 pulse(0 {vdd} 1n 50p 50p 575p 1.25n)
Vin_b in_b_s 0 pulse({vdd} 0 1n 50p 50p 575p 1.25n)
Rin in_s lin 100
Rin_b in_b_s lin_b 100
Iline vdd vbn dc 100u
Cw_vbn vbn 0 20f
Xline lin lin_b vbn line_p line_n vdd 0 vcdl
Xc2c line_p line_n clk_e clk_o vdd 0 c2c
Cclk_e clk_e 0 60f
Cclk_o clk_o 0 40f
Xbyte clk_e clk_o vdd 0 byte_strobe_load

* DQ_MATCH ON THE SAME CURRENT, DRIVEN LIKE THE RECEIVER OUTPUTS
Vd dx 0 pulse(0 {vdd} 0.4n 50p 50p 575p 1.25n)
Rd dx d 200
XMip d_b d vddm vddm sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMin d_b d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMjp in d_b vddm vddm sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMjn in d_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMkp in_b d vddm vddm sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMkn in_b d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Imatch vdd i0 dc 100u
Cw_i0 i0 0 20f
Xm in in_b i0 out vddm 0 dq_match
Cout out 0 20f

.tran 2p 6n
.control
set num_threads=1
let previous_current = 0
let previous_line = 0
let previous_rise = 0
let previous_fall = 0
let found = 0
* vectors made before the first run live in the constant plot and outlast every run
let fraction = 0
let code0_current = 0
let code0_rise = 0
let code0_fall = 0
* ascending currents, so the line's delay falls through 625 ps once
foreach current 70u 90u 115u 145u 185u 235u
  alter iline dc = $current
  alter imatch dc = $current
  run
  let line_current = $current*1e6
  let line_in = v(lin) - v(lin_b)
  let line_out = v(line_p) - v(line_n)

  * every crossing starts at -1 s; the line starts idle, so its fourth output edge belongs to the
  * fourth input edge
  let tl_in = -1
  let tl_out = -1
  let tin = -1
  let tout = -1
  let tinf = -1
  let toutf = -1
  meas tran tl_in when line_in=0 rise=4
  meas tran tl_out when line_out=0 rise=4
  meas tran tin when v(in)=0.5*vdd rise=3
  meas tran tout when v(out)=0.5*vdd rise=1 from=tin
  meas tran tinf when v(in)=0.5*vdd fall=3
  meas tran toutf when v(out)=0.5*vdd fall=1 from=tinf
  meas tran idd avg i(vddm) from=3n to=5.5n
  if ((tl_in gt 0) and (tl_out gt 0) and (tin gt 0) and (tout gt 0) and (tinf gt 0) and (toutf gt 0)) eq 0
    echo "current $&line_current uA: an edge is missing"
    continue
  end
  let line = (tl_out - tl_in)*1e12
  let delay_rise = (tout - tin)*1e12
  let delay_fall = (toutf - tinf)*1e12
  let supply_current = -idd*1e6
  echo "current $&line_current uA: line $&line ps, dq_match $&delay_rise / $&delay_fall ps, supply $&supply_current uA"

  * interpolate in log current against log delay between the two currents around 625 ps
  if (found eq 0) and (previous_line ge 625) and (line lt 625)
    let fraction = ln(previous_line/625)/ln(previous_line/line)
    let code0_current = exp(ln(previous_current) + fraction*ln(line_current/previous_current))
    let code0_rise = previous_rise + fraction*(delay_rise - previous_rise)
    let code0_fall = previous_fall + fraction*(delay_fall - previous_fall)
    let found = 1
  end
  let previous_current = line_current
  let previous_line = line
  let previous_rise = delay_rise
  let previous_fall = delay_fall
end

if found eq 1
  let rise_fall = code0_fall - code0_rise
  echo "dq_match_code0_current_ua = $&code0_current"
  echo "dq_match_delay_rise_ps = $&code0_rise"
  echo "dq_match_delay_fall_ps = $&code0_fall"
  echo "dq_match_rise_fall_ps = $&rise_fall"
else
  echo "dq_match_code0_current_ua = not_bracketed"
  echo "dq_match_delay_rise_ps = not_bracketed"
  echo "dq_match_delay_fall_ps = not_bracketed"
  echo "dq_match_rise_fall_ps = not_bracketed"
end
.endc
.end
