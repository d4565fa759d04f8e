* phase_cmp flip point against the replica edge, both ref edges
.include build/corner/@CORNER@.spice
.include build/xschem/phase_cmp.spice

.param dly=0 self=0 period=1.25n
.param tedge='0.4n + self*period/2'

Vdd vdd 0 {vdd}
Vref refx 0 pulse(0 {vdd} 0.4n 50p 50p {period/2-50p} {period})
Rref refx ref 50
Vin inx 0 pulse(0 {vdd} {tedge+dly} 50p 50p {period/2-50p} {period})

* in is driven like clk_e out of c2c
XMap ina inx vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMan ina inx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 m=1
XMbp in ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMbn in ina 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
Cin in 0 60f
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
