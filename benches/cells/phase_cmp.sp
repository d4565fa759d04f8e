* phase_cmp flip point against the replica edge at both anchors, clk_e duty 30, 50 and 70 %
.include build/corner/@CORNER@.spice
.include build/xschem/phase_cmp.spice
.include build/xschem/slicer.spice
.include spice/byte_load.spice

Vdd vdd 0 {vdd}
Vref refx 0 pulse(0 {vdd} 0.4n 50p 50p 575p 1.25n)
Rref refx ref 50

* CLK_E OUT OF C2C'S LAST THREE STAGES
* the source is inverted, so in is high while the source is low
Vin inx 0 pulse({vdd} 0 0.4n 50p 50p 575p 1.25n)
Rin inx ins 50
XMsp ina ins vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XMsn ina ins 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XMtp inb ina vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 m=1
XMtn inb ina 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 m=1
XMbp in inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 m=1
XMbn in inb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=34 nf=6 ad=4.93 as=6.57 pd=35.74 ps=47.65 nrd=0.00853 nrs=0.00853 sa=0 sb=0 sd=0 m=1

* CLK_E'S LOAD: THIS BIT, ITS ROUTE AND THE BYTE
xslice_e 0 vdd in d_e d_e_b vdd 0 slicer
xdeser in vdd 0 deser_clock_input
cw_clk_e in 0 40f
cw_d_e d_e 0 8f
xbyte in clk_o vdd 0 byte_strobe_load
vclk_o clk_o 0 0

Vsel sels 0 0
Rsel sels sel 200
Xpc ref in sel late vdd 0 phase_cmp

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
let half = $supply/2
set half = "$&half"
set period = 1.25e-9
set stop = 5.5e-9
set worst = 0
set worst_difference = 0
set undecided = 0
set failures = 0
set rise_low = 1
set rise_high = -1
set fall_low = 1
set fall_high = -1

* results are carried in variables, because each run opens a new plot
foreach duty 30 50 70
  let width = $duty/100*$period - 50p
  set width = "$&width"
  foreach edge 0 1
    let sel = $edge*$supply
    alter vsel dc = $&sel
    * clk_e's edge sits on the reference's rising edge, or half a period later for the falling one
    let start = 0.4n + $edge*$period/2
    set start = "$&start"
    * the second run trims the source's width so that clk_e's own duty is the one named
    repeat 2
      alter @vin[pulse] = [ $supply 0 $start 50p 50p $width $period ]
      tran 2p $stop 0 5p
      * a measure that finds nothing keeps its old value, so each starts below zero
      let trep = -1
      let tin = -1
      let tin_fall = -1
      if $edge = 0
        meas tran trep when v(xpc.ck_rise)=$half rise=3
      else
        meas tran trep when v(xpc.ck_fall)=$half rise=3
      end
      let from = trep - $period/2
      meas tran tin when v(in)=$half rise=1 from=from
      meas tran tin_fall when v(in)=$half fall=1 from=tin
      if (trep < 0) or (tin < 0) or (tin_fall < 0)
        let failures = $failures + 1
        set failures = "$&failures"
      end
      let in_duty = (tin_fall - tin)/$period*100
      set in_duty = "$&in_duty"
      let aligned = trep - tin
      let low = aligned - 150p
      let high = aligned + 150p
      let read = trep + $period/2
      set aligned = "$&aligned"
      set low = "$&low"
      set high = "$&high"
      set read = "$&read"
      let width = $width + ($duty/100 - in_duty/100)*$period
      set width = "$&width"
      destroy all
    end

    * bisection on clk_e's edge, read half a period after the third replica edge
    repeat 10
      let middle = ($low + $high)/2
      let delay = $start + middle
      set middle = "$&middle"
      set delay = "$&delay"
      alter @vin[pulse] = [ $supply 0 $delay 50p 50p $width $period ]
      tran 2p $stop 0 5p
      let level = -1
      meas tran level find v(late) at=$read
      if level < -0.5
        let failures = $failures + 1
        set failures = "$&failures"
      end
      let undecided = max($undecided, min(level, $supply - level))
      set undecided = "$&undecided"
      if level > $half
        set high = "$middle"
      else
        set low = "$middle"
      end
      destroy all
    end

    * in the model's sign: positive when late is read before clk_e reaches the replica edge
    let offset = -(($low + $high)/2 - $aligned)*1e12
    let worst = max($worst, abs(offset))
    set offset = "$&offset"
    set worst = "$&worst"
    if $edge = 0
      echo "cmp_offset_rise_d{$duty}_ps = $offset"
      echo "in_duty_rise_d{$duty}_pct = $in_duty"
      set rise = "$offset"
      let rise_low = min($rise_low, $offset)
      let rise_high = max($rise_high, $offset)
      set rise_low = "$&rise_low"
      set rise_high = "$&rise_high"
    else
      echo "cmp_offset_fall_d{$duty}_ps = $offset"
      echo "in_duty_fall_d{$duty}_pct = $in_duty"
      let fall_low = min($fall_low, $offset)
      let fall_high = max($fall_high, $offset)
      set fall_low = "$&fall_low"
      set fall_high = "$&fall_high"
      let difference = max($worst_difference, abs($rise - $offset))
      set worst_difference = "$&difference"
    end
  end
end
let rise_spread = $rise_high - $rise_low
let fall_spread = $fall_high - $fall_low
let undecided_mv = $undecided*1e3
echo "cmp_duty_spread_rise_ps = $&rise_spread"
echo "cmp_duty_spread_fall_ps = $&fall_spread"
echo "cmp_offset_max_ps = $worst"
echo "cmp_anchor_difference_ps = $worst_difference"
echo "cmp_undecided_mv = $&undecided_mv"
echo "cmp_failed_measures = $failures"
.endc
.end
