deserialiser and div4 word test
.include build/corner/@CORNER@.spice
.include build/xschem/slicer.spice
.include build/xschem/deser.spice
.include build/xschem/div4.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* STROBE CLOCKS, STATIC PREAMBLE THEN 8 DATA CYCLES AND 1 POSTAMBLE CYCLE
vce clk_e_s 0 pwl(0p {0*vdd} 3000p {0*vdd} 3050p {1*vdd} 3625p {1*vdd} 3675p {0*vdd} 4250p {0*vdd} 4300p {1*vdd} 4875p {1*vdd} 4925p {0*vdd} 5500p {0*vdd} 5550p {1*vdd} 6125p {1*vdd} 6175p {0*vdd} 6750p {0*vdd} 6800p {1*vdd} 7375p {1*vdd} 7425p {0*vdd} 8000p {0*vdd} 8050p {1*vdd} 8625p {1*vdd} 8675p {0*vdd} 9250p {0*vdd} 9300p {1*vdd} 9875p {1*vdd} 9925p {0*vdd} 10500p {0*vdd} 10550p {1*vdd} 11125p {1*vdd} 11175p {0*vdd} 11750p {0*vdd} 11800p {1*vdd} 12375p {1*vdd} 12425p {0*vdd} 13000p {0*vdd} 13050p {1*vdd} 13625p {1*vdd} 13675p {0*vdd})
vco clk_o_s 0 pwl(0p {1*vdd} 3000p {1*vdd} 3050p {0*vdd} 3625p {0*vdd} 3675p {1*vdd} 4250p {1*vdd} 4300p {0*vdd} 4875p {0*vdd} 4925p {1*vdd} 5500p {1*vdd} 5550p {0*vdd} 6125p {0*vdd} 6175p {1*vdd} 6750p {1*vdd} 6800p {0*vdd} 7375p {0*vdd} 7425p {1*vdd} 8000p {1*vdd} 8050p {0*vdd} 8625p {0*vdd} 8675p {1*vdd} 9250p {1*vdd} 9300p {0*vdd} 9875p {0*vdd} 9925p {1*vdd} 10500p {1*vdd} 10550p {0*vdd} 11125p {0*vdd} 11175p {1*vdd} 11750p {1*vdd} 11800p {0*vdd} 12375p {0*vdd} 12425p {1*vdd} 13000p {1*vdd} 13050p {0*vdd} 13625p {0*vdd} 13675p {1*vdd})
rce clk_e_s clk_e 200
rco clk_o_s clk_o 200

* RESET PULSE IN THE PREAMBLE
vrst rst_s 0 pwl(0 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0)
rrst rst_s rst 200

* BURST 1011001001001101, words 77 and 178
vdp in_p_s 0 pwl(0p {0*vdd} 2712p {0*vdd} 2772p {1*vdd} 3337p {1*vdd} 3398p {0*vdd} 3962p {0*vdd} 4022p {1*vdd} 5212p {1*vdd} 5272p {0*vdd} 6462p {0*vdd} 6522p {1*vdd} 7088p {1*vdd} 7148p {0*vdd} 8338p {0*vdd} 8397p {1*vdd} 8962p {1*vdd} 9022p {0*vdd} 10212p {0*vdd} 10272p {1*vdd} 11462p {1*vdd} 11522p {0*vdd} 12087p {0*vdd} 12147p {1*vdd} 12712p {1*vdd} 12772p {0*vdd})
vdn in_n_s 0 pwl(0p {1*vdd} 2712p {1*vdd} 2772p {0*vdd} 3337p {0*vdd} 3398p {1*vdd} 3962p {1*vdd} 4022p {0*vdd} 5212p {0*vdd} 5272p {1*vdd} 6462p {1*vdd} 6522p {0*vdd} 7088p {0*vdd} 7148p {1*vdd} 8338p {1*vdd} 8397p {0*vdd} 8962p {0*vdd} 9022p {1*vdd} 10212p {1*vdd} 10272p {0*vdd} 11462p {0*vdd} 11522p {1*vdd} 12087p {1*vdd} 12147p {0*vdd} 12712p {0*vdd} 12772p {1*vdd})
rdp in_p_s in_p 300
rdn in_n_s in_n 300
cdp in_p 0 15f
cdn in_n 0 15f

xse in_p in_n clk_e d_e d_e_b vdd vss slicer
xso in_p in_n clk_o d_o d_o_b vdd vss slicer
xdiv clk_o rst clk_div vdd vss div4
xdes d_e d_o clk_e clk_div q7 q6 q5 q4 q3 q2 q1 q0 rst vdd vss deser
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

.control
set num_threads=1
option noinit
tran 2p 15750p
let half = mean(v(vdd))/2

* WORDS
let first = 0
let last = 0
meas tran a0 find v(q0) at=13525p
meas tran b0 find v(q0) at=15700p
let first = first + 1*(a0 gt half)
let last = last + 1*(b0 gt half)
meas tran a1 find v(q1) at=13525p
meas tran b1 find v(q1) at=15700p
let first = first + 2*(a1 gt half)
let last = last + 2*(b1 gt half)
meas tran a2 find v(q2) at=13525p
meas tran b2 find v(q2) at=15700p
let first = first + 4*(a2 gt half)
let last = last + 4*(b2 gt half)
meas tran a3 find v(q3) at=13525p
meas tran b3 find v(q3) at=15700p
let first = first + 8*(a3 gt half)
let last = last + 8*(b3 gt half)
meas tran a4 find v(q4) at=13525p
meas tran b4 find v(q4) at=15700p
let first = first + 16*(a4 gt half)
let last = last + 16*(b4 gt half)
meas tran a5 find v(q5) at=13525p
meas tran b5 find v(q5) at=15700p
let first = first + 32*(a5 gt half)
let last = last + 32*(b5 gt half)
meas tran a6 find v(q6) at=13525p
meas tran b6 find v(q6) at=15700p
let first = first + 64*(a6 gt half)
let last = last + 64*(b6 gt half)
meas tran a7 find v(q7) at=13525p
meas tran b7 find v(q7) at=15700p
let first = first + 128*(a7 gt half)
let last = last + 128*(b7 gt half)
echo "deser_first_word = $&first"
echo "deser_first_word_expected = 77"
echo "deser_last_word = $&last"
echo "deser_last_word_expected = 178"

* SLICER TO SHIFT REGISTER
* Both registers shift on clk_e: the delayed d_e must change after it
* (hold) and the delayed d_o before it (setup).
meas tran tce2 when v(xdes.cke)=half rise=1 td=5400p
meas tran tde when v(xdes.even_in)=half cross=1 td=5500p
meas tran tdo when v(xdes.odd_in)=half cross=1 td=4825p
let even_hold = (tde - tce2)*1e12
let odd_setup = (tce2 - tdo)*1e12
echo "deser_even_hold_ps = $&even_hold"
echo "deser_odd_setup_ps = $&odd_setup"

* SHIFT REGISTER TO PARALLEL REGISTER
meas tran tq when v(xdes.odd0)=half cross=1 td=tce2
meas tran tc4 when v(xdes.cke)=half rise=1 td=7900p
meas tran tc5 when v(xdes.cke)=half rise=1 td=9150p
meas tran tload when v(xdes.ckd)=half rise=1 td=tc4
let c2q = tq - tce2
let setup = (tload - tc4 - c2q)*1e12
let hold = (tc5 + c2q - tload)*1e12
let c2q = c2q*1e12
echo "deser_ff_c2q_ps = $&c2q"
echo "deser_load_setup_ps = $&setup"
echo "deser_load_hold_ps = $&hold"

* DIV4 EDGES, COUNTED IN CLK_O RISING EDGES AFTER RESET
meas tran tco0 when v(clk_o)=half rise=1 td=3000p
meas tran tdiv1 when v(clk_div)=half rise=1
let edge1 = floor((tdiv1 - tco0)/1250p + 0.5)
meas tran tdiv2 when v(clk_div)=half rise=2
let edge2 = floor((tdiv2 - tco0)/1250p + 0.5)
meas tran tdiv3 when v(clk_div)=half rise=3
let edge3 = floor((tdiv3 - tco0)/1250p + 0.5)
echo "div4_rise_edge_a = $&edge1"
echo "div4_rise_edge_b = $&edge2"
echo "div4_rise_edge_c = $&edge3"
let div_delay = (tdiv1 - tco0)*1e12
echo "div4_clk_to_div_ps = $&div_delay"

* POWER OF DESER AND DIV4 OVER THE BURST
meas tran iavg avg i(vsup) from=3000p to=13000p
let power = -iavg*mean(v(vdd))*1e6
echo "deser_slicers_div4_power_uw = $&power"
.endc
.end
