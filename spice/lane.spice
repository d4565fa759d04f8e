* lane: one DQ bit and the DQS strobe, with the shared VREF and bias

.subckt lane dq dqs_t dqs_c ck800 read_en cal_en sel_fall rst odt_en
+ vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0]
+ trim[4] trim[3] trim[2] trim[1] trim[0] cal
+ skew[5] skew[4] skew[3] skew[2] skew[1] skew[0]
+ gate_code[4] gate_code[3] gate_code[2] gate_code[1] gate_code[0]
+ code[5] code[4] code[3] code[2] code[1] code[0]
+ trim_base[7] trim_base[6] trim_base[5] trim_base[4] trim_base[3] trim_base[2] trim_base[1] trim_base[0]
+ trim_fs[7] trim_fs[6] trim_fs[5] trim_fs[4] trim_fs[3] trim_fs[2] trim_fs[1] trim_fs[0]
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] clk_div pre late vdd vss

* SHARED BIAS AND VREF
xbias ibias[2] ibias[1] ibias[0] vdd vss bias
xvref vref_code[5] vref_code[4] vref_code[3] vref_code[2] vref_code[1] vref_code[0] vref vdd vss vref_dac

* DQ BIT
xdq dq vref trim[4] trim[3] trim[2] trim[1] trim[0] cal odt_en
+ skew[5] skew[4] skew[3] skew[2] skew[1] skew[0] i0 clk_e clk_o clk_div rst
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ibias[0] vdd vss dq_slice

* STROBE
xdqs dqs_t dqs_c vref ck800 read_en gate_code[4] gate_code[3] gate_code[2] gate_code[1] gate_code[0]
+ cal_en odt_en code[5] code[4] code[3] code[2] code[1] code[0]
+ trim_base[7] trim_base[6] trim_base[5] trim_base[4] trim_base[3] trim_base[2] trim_base[1] trim_base[0]
+ trim_fs[7] trim_fs[6] trim_fs[5] trim_fs[4] trim_fs[3] trim_fs[2] trim_fs[1] trim_fs[0]
+ sel_fall ibias[1] ibias[2] i0 clk_e clk_o pre late vdd vss dqs_path

* WORD CLOCK
xdiv clk_o rst clk_div vdd vss div4

* WIRE LOADS
* 0.2 fF/um of estimated route; c_byte_vref stands for the gates of the byte's seven other receivers
cw_vref vref vss 60f
c_byte_vref vref vss 140f
cw_i0 i0 vss 20f
cw_clk_div clk_div vss 20f
.ends lane
