* bias: start-up from a 1 us supply ramp and output currents at the compliance limits
.include build/corner/@CORNER@.spice
.include build/xschem/bias.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* LOADS
vlow low 0 0.4
vhigh high 0 1.2
vdiode diode_in diode 0
xm0 diode diode 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
x1 high low diode_in vdd vss bias

.control
set num_threads=1
tran 2n 4u
meas tran ibias_1v2_ua find i(vhigh) at=4u
meas tran ibias_0v4_ua find i(vlow) at=4u
meas tran ibias_diode_ua find i(vdiode) at=4u
meas tran idd find i(vdd) at=4u
meas tran start_time when i(vdiode)=10u rise=1
let i_high = ibias_1v2_ua * 1e6
let i_low = ibias_0v4_ua * 1e6
let i_diode = ibias_diode_ua * 1e6
let supply_ua = -idd * 1e6
let start_us = start_time * 1e6
echo "bias_out_1v2_ua = $&i_high"
echo "bias_out_0v4_ua = $&i_low"
echo "bias_out_diode_ua = $&i_diode"
echo "bias_idd_ua = $&supply_ua"
echo "bias_start_us = $&start_us"
.endc
.end
