* front end: pads, ODT and both receivers at 1.6 Gb/s
.include build/corner/@CORNER@.spice
.include build/xschem/pad_esd.spice
.include build/xschem/odt.spice
.include build/xschem/rx_dq.spice
.include build/xschem/rx_dqs.spice
.include build/xschem/bias.spice

vdd vdd 0 {vdd}
vdd_dq vdd_dq 0 {vdd}
vdd_dqs vdd_dqs 0 {vdd}
vss vss 0 0

* CONTROLS
ven en_src 0 {vdd}
ren en_src en 200
vhigh high_src 0 {vdd}
rhigh high_src trim_high 200
vlow low_src 0 0
rlow low_src trim_low 200
vref vref_src 0 0.2
rref vref_src vref 10k
cref vref 0 160f

* DQ DRIVER AND PAD
vdq dq_open 0 pwl(0 0 2250p 0 2300p {vdrv} 2875p {vdrv} 2925p 0 3500p 0 3550p {vdrv} 4750p {vdrv} 4800p 0 6000p 0 6050p {vdrv} 7875p {vdrv} 7925p 0 9750p 0 9800p {vdrv} 10375p {vdrv} 10425p 0 11625p 0 11675p {vdrv} 12250p {vdrv} 12300p 0 12875p 0 12925p {vdrv} 15375p {vdrv} 15425p 0 16000p 0 16050p {vdrv} 16625p {vdrv} 16675p 0)
rdq dq_open dq_pad 40
cdq dq_pad 0 0.5p
xpad_dq dq_pad dq_core vdd vss pad_esd
xodt_dq dq_pad en vss odt
xrx_dq dq_core vref trim_high trim_low trim_low trim_low trim_low trim_low dq_out dq_out_b ibias0 vdd_dq vss rx_dq
cdq_out dq_out 0 10f
cdq_out_b dq_out_b 0 10f

* DQS DRIVER AND PADS
vdqs_t dqs_t_open 0 pulse(0 {vdrv} 1n 50p 50p 575p 1250p)
vdqs_c dqs_c_open 0 pulse({vdrv} 0 1n 50p 50p 575p 1250p)
rdqs_t dqs_t_open dqs_t_pad 40
rdqs_c dqs_c_open dqs_c_pad 40
cdqs_t dqs_t_pad 0 0.5p
cdqs_c dqs_c_pad 0 0.5p
xpad_t dqs_t_pad dqs_t_core vdd vss pad_esd
xpad_c dqs_c_pad dqs_c_core vdd vss pad_esd
xodt_t dqs_t_pad en vss odt
xodt_c dqs_c_pad en vss odt
xrx_dqs dqs_t_core dqs_c_core dqs_out dqs_out_b ibias1 vdd_dqs vss rx_dqs
cdqs_out dqs_out 0 10f
cdqs_out_b dqs_out_b 0 10f

* STATIC COPY FOR GAIN AND TRIM
vsweep sweep 0 0.2
vref_static vref_static 0 0.2
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xrx_static sweep vref_static t4 t3 t2 t1 t0 vss static_out static_out_b ibias2 vdd vss rx_dq
cstatic_out static_out 0 10f
cstatic_out_b static_out_b 0 10f

xbias ibias2 ibias1 ibias0 vdd vss bias

* The operating point from scratch can put a receiver's high node near 10 V at ss, with every
* junction model in its linear extension, so it starts near mid-supply.
.nodeset v(xrx_dq.high)=0.9 v(xrx_static.high)=0.9

.control
set num_threads=1
op
let mid = v(vdd)/2
set midv = "$&mid"
let rx_dq_static = -i(vdd_dq) * 1e3
let rx_dqs_static = -i(vdd_dqs) * 1e3
echo "rx_dq_static_ma = $&rx_dq_static"
echo "rx_dqs_static_ma = $&rx_dqs_static"
tran 2p 18n
let dq_diff = v(dq_out) - v(dq_out_b)
let dqs_diff = v(dqs_out) - v(dqs_out_b)
let dqs_in = v(dqs_t_core) - v(dqs_c_core)

* DQ EDGES
meas tran pad_high_v find v(dq_pad) at=15.3n
let worst = 0
let first = 1
let k = 2
let count = 0
* the run holds seven DQ edges of each sign; a measure that fails leaves no vector behind, so a
* missing edge stops the deck instead of counting the one before twice
while k < 8
  unlet rise_se fall_se rise_diff fall_diff
  meas tran rise_se trig v(dq_core) val=0.2 rise=$&k targ v(dq_out) val=$midv rise=$&k
  meas tran fall_se trig v(dq_core) val=0.2 fall=$&k targ v(dq_out) val=$midv fall=$&k
  meas tran rise_diff trig v(dq_core) val=0.2 rise=$&k targ dq_diff val=0 rise=$&k
  meas tran fall_diff trig v(dq_core) val=0.2 fall=$&k targ dq_diff val=0 fall=$&k
  if first = 1
    let dmin = rise_diff
    let dmax = rise_diff
    let rise_sum = 0
    let fall_sum = 0
    let first = 0
  end
  let worst = max(worst, max(rise_se, fall_se))
  let dmin = min(dmin, min(rise_diff, fall_diff))
  let dmax = max(dmax, max(rise_diff, fall_diff))
  let rise_sum = rise_sum + rise_diff
  let fall_sum = fall_sum + fall_diff
  let count = count + 1
  let k = k + 1
end
let rx_dq_delay_ps = worst * 1e12
let rx_dq_diff_delay_ps = dmax * 1e12
let rx_dq_jitter_pp_ps = (dmax - dmin) * 1e12
let rx_dq_duty_error_ps = abs(rise_sum - fall_sum) / count * 1e12
let pad_high = pad_high_v
echo "pad_dc_high_v = $&pad_high"
echo "rx_dq_delay_ps = $&rx_dq_delay_ps"
echo "rx_dq_diff_delay_ps = $&rx_dq_diff_delay_ps"
echo "rx_dq_jitter_pp_ps = $&rx_dq_jitter_pp_ps"
echo "rx_dq_duty_error_ps = $&rx_dq_duty_error_ps"

* DQS DUTY CYCLE
meas tran dqs_high trig v(dqs_out) val=$midv rise=4 targ v(dqs_out) val=$midv fall=4
meas tran dqs_period trig v(dqs_out) val=$midv rise=4 targ v(dqs_out) val=$midv rise=5
meas tran dqs_high_diff trig dqs_diff val=0 rise=4 targ dqs_diff val=0 fall=4
meas tran dqs_delay trig dqs_in val=0 rise=4 targ v(dqs_out) val=$midv rise=4
let rx_dqs_duty_error_ps = abs(dqs_high - dqs_period / 2) * 1e12
let rx_dqs_diff_duty_error_ps = abs(dqs_high_diff - dqs_period / 2) * 1e12
let rx_dqs_delay_ps = dqs_delay * 1e12
echo "rx_dqs_duty_error_ps = $&rx_dqs_duty_error_ps"
echo "rx_dqs_diff_duty_error_ps = $&rx_dqs_diff_duty_error_ps"
echo "rx_dqs_delay_ps = $&rx_dqs_delay_ps"
meas tran idd_dq avg i(vdd_dq) from=3n to=18n
meas tran idd_dqs avg i(vdd_dqs) from=3n to=18n
let rx_dq_ma = -idd_dq * 1e3
let rx_dqs_ma = -idd_dqs * 1e3
echo "rx_dq_idd_ma = $&rx_dq_ma"
echo "rx_dqs_idd_ma = $&rx_dqs_ma"

* GAIN AND TRIM
* Reset first: a DC sweep that follows the transient starts from its last state, and at ss it
* settled on a false solution with every bias PMOS fully on.
reset
dc vsweep 0 0.4 0.0005
let slope = deriv(v(static_out))
let rx_dq_gain = vecmax(slope)
echo "rx_dq_gain = $&rx_dq_gain"
meas dc out_plus find v(static_out) at=0.225
meas dc out_minus find v(static_out) at=0.175
let high_v = out_plus
let low_v = out_minus
echo "rx_dq_out_vref_plus_25mv_v = $&high_v"
echo "rx_dq_out_vref_minus_25mv_v = $&low_v"
meas dc trip_out when v(static_out)=$midv
meas dc trip_out_b when v(static_out_b)=$midv
let out_trip_mv = (trip_out - 0.2) * 1e3
let out_b_trip_mv = (trip_out_b - 0.2) * 1e3
echo "rx_dq_out_trip_mv = $&out_trip_mv"
echo "rx_dq_out_b_trip_mv = $&out_b_trip_mv"
* Each trip starts as -1 V, which no trip in the 0 to 0.4 V sweep can read, and a code whose
* measure fails prints the word no_trip in place of its figure, which the runner fails as garbled.
let trip16 = -1
meas dc trip16 when v(static_out)=v(static_out_b)
set trip16 = "$&trip16"
alter vt4 dc=0
dc vsweep 0 0.4 0.0005
let trip0 = -1
meas dc trip0 when v(static_out)=v(static_out_b)
set trip0 = "$&trip0"
alter vt4 dc=1.7
alter vt3 dc=1.7
alter vt2 dc=1.7
alter vt1 dc=1.7
alter vt0 dc=1.7
dc vsweep 0 0.4 0.0005
let trip31 = -1
meas dc trip31 when v(static_out)=v(static_out_b)
set trip31 = "$&trip31"
* gt, not >, which a control line takes for an output redirection
if $trip16 gt 0
  if $trip0 gt 0
    let trim_low_mv = ($trip0 - $trip16) * 1e3
    echo "rx_dq_trim_code0_mv = $&trim_low_mv"
  else
    echo "rx_dq_trim_code0_mv = no_trip"
  end
  if $trip31 gt 0
    let trim_high_mv = ($trip31 - $trip16) * 1e3
    echo "rx_dq_trim_code31_mv = $&trim_high_mv"
  else
    echo "rx_dq_trim_code31_mv = no_trip"
  end
  let offset16_mv = ($trip16 - 0.2) * 1e3
  echo "rx_dq_offset_code16_mv = $&offset16_mv"
else
  echo "rx_dq_trim_code0_mv = no_trip"
  echo "rx_dq_trim_code31_mv = no_trip"
  echo "rx_dq_offset_code16_mv = no_trip"
end
.endc
.end
