* pad_esd capacitance and odt resistance
.include build/corner/@CORNER@.spice
.include build/xschem/pad_esd.spice
.include build/xschem/odt.spice

vdd vdd 0 {vdd}
vss vss 0 0

* PAD AT 0.2 V, CORE OPEN
vpad pad 0 dc 0.2 ac 1
xpad pad core vdd vss pad_esd

* TERMINATION AT BOTH ENDS OF THE SWING
ven en_src 0 {vdd}
ren en_src en 200
vlow term_low 0 0.2
vhigh term_high 0 0.4
xodt_low term_low en vss odt
xodt_high term_high en vss odt

.control
set num_threads=1
op
let r_low = 0.2 / -i(vlow)
let r_high = 0.4 / -i(vhigh)
echo "odt_ohm_0v2 = $&r_low"
echo "odt_ohm_0v4 = $&r_high"
alter ven dc=0
op
let off_ua = -i(vhigh) * 1e6
echo "odt_off_ua = $&off_ua"
ac lin 1 800meg 800meg
let cpad = -imag(i(vpad)) / (2 * pi * 800e6) * 1e15
echo "pad_cap_ff = $&cpad"
.endc
.end
