* vref_dac: levels, steps and settling into eight receiver gates
.include build/corner/@CORNER@.spice
.include build/xschem/vref_dac.spice

vdd vdd 0 {vdd}
vss vss 0 0

* CODE DRIVERS
.param tstep=20n
vc5 c5s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
vc4 c4s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
vc3 c3s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
vc2 c2s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
vc1 c1s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
vc0 c0s 0 dc 0 pwl(0 0 tstep 0 {tstep+50p} {vdd})
rc5 c5s c5 200
rc4 c4s c4 200
rc3 c3s c3 200
rc2 c2s c2 200
rc1 c1s c1 200
rc0 c0s c0 200

x1 c5 c4 c3 c2 c1 c0 vref vdd vss vref_dac
cload vref 0 160f

.control
set num_threads=1
tran 20p 140n 0 200p
meas tran vref_code0 find v(vref) at=19n
meas tran vref_code63 find v(vref) at=139n
let error = abs(v(vref) - vref_code63)
meas tran settle_end when error=1m fall=last
let settle_ns = (settle_end - 20n) * 1e9
echo "vref_settle_ns = $&settle_ns"
meas tran idd_ua avg i(vdd) from=100n to=140n
let idd = -idd_ua * 1e6
echo "vref_dac_idd_ua = $&idd"

* static levels
let supply = v(vdd)[0]
set step_min = 100
set step_max = 0
set previous = 0
let k = 0
while k < 64
  let bits = k
  let b = 0
  while b < 6
    let level = (bits - 2 * floor(bits / 2)) * supply
    let bits = floor(bits / 2)
    if b = 0
      alter vc0 dc = level
    end
    if b = 1
      alter vc1 dc = level
    end
    if b = 2
      alter vc2 dc = level
    end
    if b = 3
      alter vc3 dc = level
    end
    if b = 4
      alter vc4 dc = level
    end
    if b = 5
      alter vc5 dc = level
    end
    let b = b + 1
  end
  set index = $&k
  op
  let now = v(vref)
  if $index = 32
    echo "vref_code32_v = $&now"
  end
  if $index > 0
    let step = (now - $previous) * 1000
    if step < $step_min
      set step_min = $&step
    end
    if step > $step_max
      set step_max = $&step
    end
  end
  set previous = $&now
  setplot tran1
  let k = k + 1
end
echo "vref_step_min_mv = $step_min"
echo "vref_step_max_mv = $step_max"
.endc
.end
