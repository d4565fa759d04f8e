slicer aperture and clock to q
.include build/corner/@CORNER@.spice
.include build/xschem/slicer.spice

* test edge of clk is the third rising edge, near 2.825 ns
.param tck=2.8n
.param setup=200p
.param hold=300p
.param tr=60p

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK FROM C2C
vclk clk_s 0 pulse(0 {vdd} 0.3n 50p 50p 575p 1.25n)
rclk clk_s clk 200

* DATA, 1 INSIDE THE WINDOW
vp in_p_s 0 pwl(0 0 {tck-setup} 0 {tck-setup+tr} {vdd} {tck+hold} {vdd} {tck+hold+tr} 0)
vn in_n_s 0 pwl(0 {vdd} {tck-setup} {vdd} {tck-setup+tr} 0 {tck+hold} 0 {tck+hold+tr} {vdd})
rp in_p_s in_p 300
rn in_n_s in_n 300
cp in_p 0 15f
cn in_n 0 15f

x1 in_p in_n clk q q_b vdd vss slicer
* load of a deser flip-flop input
cq q 0 3f
cqb q_b 0 3f

.control
set num_threads=1
option noinit

* NOMINAL CLOCK TO Q AND POWER
tran 2p 4.4n
let half = mean(v(vdd))/2
meas tran tclk when v(clk)=half rise=3
meas tran tqr when v(q)=half rise=1
meas tran tclk4 when v(clk)=half rise=4
meas tran tqf when v(q)=half fall=last
meas tran iavg avg i(vsup) from=1.3n to=3.8n
let rise = (tqr - tclk)*1e12
let fall = (tqf - tclk4)*1e12
let nominal = max(rise, fall)
let power = -iavg*mean(v(vdd))*1e6
set nominal = $&nominal
echo "slicer_c2q_rise_ps = $&rise"
echo "slicer_c2q_fall_ps = $&fall"
echo "slicer_power_uw = $&power"

* SETUP SEARCH
* The decision is read 575 ps after the test edge, before clk falls.
set lo = 0
set hi = 150e-12
set edge = 0
alterparam hold = 300p
repeat 10
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam setup = $mid
  reset
  tran 2p 3.45n
  let half = mean(v(vdd))/2
  let qv = 0
  let tx = 0
  meas tran qv find v(q) at=3.4n
  meas tran tclk when v(clk)=half rise=3
  let diff = v(in_p) - v(in_n)
  meas tran tx when diff=0 cross=1
  let lead = tclk - tx
  if qv > half
    set hi = $mid
    set edge = $&lead
  else
    set lo = $mid
  end
end
set setup = $edge

* HOLD SEARCH
set lo = -150e-12
set hi = 150e-12
alterparam setup = 200p
repeat 10
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam hold = $mid
  reset
  tran 2p 3.45n
  let half = mean(v(vdd))/2
  let qv = 0
  let tx = 0
  meas tran qv find v(q) at=3.4n
  meas tran tclk when v(clk)=half rise=3
  let diff = v(in_p) - v(in_n)
  meas tran tx when diff=0 cross=2
  let lag = tx - tclk
  if qv > half
    set hi = $mid
    set edge = $&lag
  else
    set lo = $mid
  end
end
set hold = $edge

let setup = $setup*1e12
let hold = $hold*1e12
let aperture = setup + hold
let centre = (hold - setup)/2
echo "slicer_c2q_ps = $nominal"
echo "slicer_setup_ps = $&setup"
echo "slicer_hold_ps = $&hold"
echo "slicer_aperture_ps = $&aperture"
echo "slicer_aperture_centre_ps = $&centre"
.endc
.end
