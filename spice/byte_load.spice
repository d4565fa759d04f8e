* byte_load: the clock inputs and route that the byte's seven other bits hang on clk_e and clk_o

.subckt deser_clock_input ck vdd vss
* deser's clk_e buffer; the flip-flops behind it leave its 7.5 fF input unchanged, so they are left out
XMC1n cke_b ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1p cke_b ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2n cke cke_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC2p cke cke_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends deser_clock_input

.subckt byte_strobe_load clk_e clk_o vdd vss

* SEVEN SLICERS ON EACH CLOCK
* static data, so each slicer resolves the same way every cycle
xslice_e vss vdd clk_e d_e d_e_b vdd vss slicer m=7
xslice_o vss vdd clk_o d_o d_o_b vdd vss slicer m=7

* SEVEN DESER CLOCK BUFFERS
xdeser clk_e vdd vss deser_clock_input m=7

* WIRE LOADS
* 0.2 fF/um of estimated route: a 750 um spine along the byte on each clock, and each slicer's
* 40 um output route to its deser (the deser's 1.5 fF input inverter is left out)
cw_byte_e clk_e vss 150f
cw_byte_o clk_o vss 150f
cw_d_e d_e vss 56f
cw_d_o d_o vss 56f
.ends byte_strobe_load
