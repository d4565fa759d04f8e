deskew delay over all codes
.include build/corner/@CORNER@.spice
.include build/xschem/deskew.spice

.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vsup vdd 0 {vdd}
vgnd vss 0 0

* INPUT FROM DQ_MATCH, 1010 AT 1.6 GB/S THEN A LONG 1
vin in_s 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.125n {vdd} 1.175n 0 1.75n 0 1.8n {vdd} 3.0n {vdd} 3.05n 0)
rin in_s in 200

* CODE BITS
v5 c5 0 {b5*vdd}
v4 c4 0 {b4*vdd}
v3 c3 0 {b3*vdd}
v2 c2 0 {b2*vdd}
v1 c1 0 {b1*vdd}
v0 c0 0 {b0*vdd}
r5 c5 code5 200
r4 c4 code4 200
r3 c3 code3 200
r2 c2 code2 200
r1 c1 code1 200
r0 c0 code0 200

x1 in code5 code4 code3 code2 code1 code0 out_p out_n vdd vss deskew
* two slicer inputs on each output
cp out_p 0 15f
cn out_n 0 15f

.control
set num_threads=1
option noinit
let delays = vector(64)
let skews = vector(64)
let code = 0
set code = 0
while code < 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b5 = $&bit5
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 1p 6.5n
  let half = mean(v(vdd))/2
  let diff = v(out_p) - v(out_n)
  meas tran tin1 when v(in)=half rise=2
  meas tran tout1 when diff=0 rise=2
  meas tran tin2 when v(in)=half fall=2
  meas tran tout2 when diff=0 fall=2
  * Random data has half the transitions of the 1010 window below.
  meas tran iavg avg i(vsup) from=0.5n to=1.75n
  let rise = tout1 - tin1
  let fall = tout2 - tin2
  let mean = (rise + fall)/2*1e12
  let dcd = (rise - fall)*1e12
  let power = -iavg*mean(v(vdd))*1e6/2
  if $code = 32
    echo "deskew_mid_delay_ps = $&mean"
    echo "deskew_mid_dcd_ps = $&dcd"
    echo "deskew_power_uw = $&power"
  end
  if $code = 0
    echo "deskew_code0_delay_ps = $&mean"
    echo "deskew_code0_dcd_ps = $&dcd"
  end
  if $code = 63
    echo "deskew_code63_dcd_ps = $&dcd"
  end
  echo "code $code delay $&mean dcd $&dcd"
  if $code = 0
    set first = $&mean
    set largest = 0
    set negative = 0
  else
    let step = mean - $last
    if abs(step) gt $largest
      let largest = abs(step)
      set largest = $&largest
    end
    if step lt 0
      let negative = $negative + 1
      set negative = $&negative
    end
  end
  set last = $&mean
  let code = $code + 1
  set code = $&code
end

let range = $last - $first
echo "deskew_range_ps = $&range"
echo "deskew_max_step_ps = $largest"
echo "deskew_negative_steps = $negative"
.endc
.end
