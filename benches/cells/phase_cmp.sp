* phase_cmp flip point against the replica edge, both ref edges
.include build/corner/@CORNER@.spice
.include build/xschem/phase_cmp.spice

.param dly=0 self=0 period=1.25n
.param tedge='0.4n + self*period/2'

Vdd vdd 0 {vdd}
Vref refx 0 pulse(0 {vdd} 0.4n 50p 50p {period/2-50p} {period})
Rref refx ref 50
Vin inx 0 pulse(0 {vdd} {tedge+dly} 50p 50p {period/2-50p} {period})

* in is driven like clk_e out of c2c's last two stages
XMap ina inx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=15.58 ps=31.16 nrd=0.02 nrs=0.02 sa=0 sb=0 sd=0 m=1
XMan ina inx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04 nrs=0.04 sa=0 sb=0 sd=0 m=1
XMbp in ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=56 nf=8 ad=8.12 as=10.15 pd=60.64 ps=75.8 nrd=0.005 nrs=0.005 sa=0 sb=0 sd=0 m=1
XMbn in ina 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=34 nf=4 ad=4.93 as=7.4 pd=36.3 ps=54.4 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0 m=1
* clk_e's load with the byte
Cin in 0 340f
Vsel sels 0 {vdd*self}
Rsel sels sel 200
Xpc ref in sel late vdd 0 phase_cmp

.tran 2p 5n
.control
set num_threads=1
foreach edge 0 1
  alterparam self = $edge
  alterparam dly = 0
  reset
  run
  if $edge = 0
    meas tran tref when v(ref)=0.5*vdd rise=2
    meas tran trep when v(xpc.ck_rise)=0.5*vdd rise=1 from=tref
  else
    meas tran tref when v(ref)=0.5*vdd fall=2
    meas tran trep when v(xpc.ck_fall)=0.5*vdd rise=1 from=tref
  end
  meas tran tin when v(in)=0.5*vdd rise=2
  meas tran tsource when v(inx)=0.5*vdd rise=2
  let replica = trep - tref - (tin - tsource)
  let low = replica - 150p
  let high = replica + 150p
  set replica = "$&replica"
  set low = "$&low"
  set high = "$&high"

  * bisection on the flip point, carried in variables because each run opens a new plot
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam dly = $middle
    reset
    run
    meas tran level find v(late) at=4.9n
    if level > 0.9
      set high = "$middle"
    else
      set low = "$middle"
    end
  end
  let offset = (($low + $high)/2 - $replica)*1e12
  if $edge = 0
    let offset_rise = offset
    print offset_rise
  else
    let offset_fall = offset
    print offset_fall
  end
end
.endc
.end
