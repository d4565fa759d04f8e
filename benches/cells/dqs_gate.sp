dqs gate timing, preamble sample and calibration path
.include build/corner/@CORNER@.spice
.include build/xschem/dqs_gate.spice

.param code=8 cal=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* CK800 AND READ_EN
* read_en is launched 150 ps after the ck800 rising edge at 3 ns and lasts 10 cycles.
vck ck_s 0 pulse(0 {vdd} 0.5n 50p 50p 575p 1.25n)
rck ck_s ck800 200
vre re_s 0 pwl(0 0 3.15n 0 3.2n {vdd} 15.65n {vdd} 15.7n 0)
rre re_s read_en 200

* GATE CODE AND CAL_EN
vg0 g0_s 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rg0 g0_s gate_code0 200
vg1 g1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rg1 g1_s gate_code1 200
vg2 g2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rg2 g2_s gate_code2 200
vg3 g3_s 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rg3 g3_s gate_code3 200
vg4 g4_s 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rg4 g4_s gate_code4 200
vcal cal_s 0 {cal*vdd}
rcal cal_s cal_en 200

* STROBE: 2 TCK STATIC PREAMBLE, 8 CYCLES, POSTAMBLE CYCLE, THEN AN UNDRIVEN LINE
vin in_s 0 pwl(0p 0 10225p 0 10275p {vdd} 10850p {vdd} 10900p 0 11475p 0 11525p {vdd} 12100p {vdd} 12150p 0 12725p 0 12775p {vdd} 13350p {vdd} 13400p 0 13975p 0 14025p {vdd} 14600p {vdd} 14650p 0 15225p 0 15275p {vdd} 15850p {vdd} 15900p 0 16475p 0 16525p {vdd} 17100p {vdd} 17150p 0 17725p 0 17775p {vdd} 18350p {vdd} 18400p 0 18975p 0 19025p {vdd} 19600p {vdd} 19650p 0 20225p 0 20275p {vdd} 20850p {vdd} 20900p 0 21700p 0 21750p {vdd} 22070p {vdd} 22120p 0 22300p 0 22350p {vdd} 22670p {vdd} 22720p 0 22900p 0 22950p {vdd} 23270p {vdd} 23320p 0 23500p 0 23550p {vdd})
rin in_s in 200
xinv in in_b_i vdd vss strobe_inverter
vdc dqsc_s 0 pwl(0p 0 7700p 0 7800p 0.4 10200p 0.4 10300p 0 10825p 0 10925p 0.4 11450p 0.4 11550p 0 12075p 0 12175p 0.4 12700p 0.4 12800p 0 13325p 0 13425p 0.4 13950p 0.4 14050p 0 14575p 0 14675p 0.4 15200p 0.4 15300p 0 15825p 0 15925p 0.4 16450p 0.4 16550p 0 17075p 0 17175p 0.4 17700p 0.4 17800p 0 18325p 0 18425p 0.4 18950p 0.4 19050p 0 19575p 0 19675p 0.4 20200p 0.4 20300p 0 20825p 0 20925p 0.4 21450p 0.4 21550p 0)
rdc dqsc_s dqs_c 60
vvr vref_s 0 0.2
rvr vref_s vref 1k

.subckt strobe_inverter a y vdd vss
* complement of in as rx_dqs delivers it
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

x1 in in_b_i dqs_c vref ck800 read_en gate_code4 gate_code3 gate_code2 gate_code1 gate_code0 cal_en out out_b pre vdd vss dqs_gate
* first differential pair of the delay line
cout out 0 10f
coutb out_b 0 10f

.control
set num_threads=1
option noinit

* GATE CODE 8
* the static chain can start open until read_en low flushes it, so the last edges are taken
alterparam code = 8
reset
tran 5p 24000p
let half = mean(v(vdd))/2
meas tran tre when v(read_en)=half rise=1
meas tran tref when v(read_en)=half fall=1
meas tran topen when v(x1.gate_open)=half rise=last
meas tran tclose when v(x1.gate_open)=half fall=last
meas tran prev find v(pre) at=23900p
let open_half_cycles = (topen - tre)/625p
let close_half_cycles = (tclose - tref)/625p
let open_ns = topen*1e9
let close_ns = tclose*1e9
let pre_bit = prev gt half
echo "gate_code8_open_ns = $&open_ns"
echo "gate_code8_close_ns = $&close_ns"
echo "gate_code8_open_half_cycles = $&open_half_cycles"
echo "gate_code8_close_half_cycles = $&close_half_cycles"
echo "gate_code8_pre = $&pre_bit"
set open8 = "$&open_half_cycles"
* strobe pulses passed, counted up to 12
set pulses = 0
let k = 1
while k le 12
  let found = 0
  set k = $&k
  meas tran found when v(out)=half rise=$k
  if found gt 0
    set pulses = $k
  end
  let k = k + 1
end
echo "gate_code8_out_pulses = $pulses"
meas tran tin1 when v(in)=half rise=1
meas tran tout1 when v(out)=half rise=1
let delay = (tout1 - tin1)*1e12
echo "gate_in_to_out_ps = $&delay"
meas tran iavg avg i(vsup) from=10250p to=20250p
let power = -iavg*mean(v(vdd))*1e6
echo "gate_power_uw = $&power"

* GATE CODE 4
alterparam code = 4
reset
tran 5p 24000p
let half = mean(v(vdd))/2
meas tran tre when v(read_en)=half rise=1
meas tran tref when v(read_en)=half fall=1
meas tran topen when v(x1.gate_open)=half rise=last
meas tran tclose when v(x1.gate_open)=half fall=last
meas tran prev find v(pre) at=23900p
let open_half_cycles = (topen - tre)/625p
let close_half_cycles = (tclose - tref)/625p
let open_ns = topen*1e9
let close_ns = tclose*1e9
let pre_bit = prev gt half
echo "gate_code4_open_ns = $&open_ns"
echo "gate_code4_close_ns = $&close_ns"
echo "gate_code4_open_half_cycles = $&open_half_cycles"
echo "gate_code4_close_half_cycles = $&close_half_cycles"
echo "gate_code4_pre = $&pre_bit"
set open4 = "$&open_half_cycles"
* strobe pulses passed, counted up to 12
set pulses = 0
let k = 1
while k le 12
  let found = 0
  set k = $&k
  meas tran found when v(out)=half rise=$k
  if found gt 0
    set pulses = $k
  end
  let k = k + 1
end
echo "gate_code4_out_pulses = $pulses"

* GATE CODE 7
alterparam code = 7
reset
tran 5p 24000p
let half = mean(v(vdd))/2
meas tran tre when v(read_en)=half rise=1
meas tran tref when v(read_en)=half fall=1
meas tran topen when v(x1.gate_open)=half rise=last
meas tran tclose when v(x1.gate_open)=half fall=last
meas tran prev find v(pre) at=23900p
let open_half_cycles = (topen - tre)/625p
let close_half_cycles = (tclose - tref)/625p
let open_ns = topen*1e9
let close_ns = tclose*1e9
let pre_bit = prev gt half
echo "gate_code7_open_ns = $&open_ns"
echo "gate_code7_close_ns = $&close_ns"
echo "gate_code7_open_half_cycles = $&open_half_cycles"
echo "gate_code7_close_half_cycles = $&close_half_cycles"
echo "gate_code7_pre = $&pre_bit"
* strobe pulses passed, counted up to 12
set pulses = 0
let k = 1
while k le 12
  let found = 0
  set k = $&k
  meas tran found when v(out)=half rise=$k
  if found gt 0
    set pulses = $k
  end
  let k = k + 1
end
echo "gate_code7_out_pulses = $pulses"
* steps to code 8, one and four half cycles while every code opens in line
let step_8_7 = $open8 - open_half_cycles
let step_8_4 = $open8 - $open4
echo "gate_open_step_8_7_half_cycles = $&step_8_7"
echo "gate_open_step_8_4_half_cycles = $&step_8_4"

* CAL_EN PASSES CK800
alterparam code = 8
alterparam cal = 1
reset
tran 5p 8n
let half = mean(v(vdd))/2
meas tran tck when v(ck800)=half rise=3
meas tran tout when v(out)=half rise=1 td=tck
meas tran tout4 when v(out)=half rise=4 td=tck
let cal_delay = (tout - tck)*1e12
let cal_period = (tout4 - tout)/3*1e12
echo "gate_cal_delay_ps = $&cal_delay"
echo "gate_cal_period_ps = $&cal_period"
.endc
.end
