* dqs_path: the strobe from its pads to the slicer clocks, with the delay line and its range trim

.include byte_load.spice

.subckt dqs_path dqs_t dqs_c vref ck800 read_en gate_code[4] gate_code[3] gate_code[2] gate_code[1]
+ gate_code[0] cal_en odt_en code[5] code[4] code[3] code[2] code[1] code[0]
+ trim_base[7] trim_base[6] trim_base[5] trim_base[4] trim_base[3] trim_base[2] trim_base[1] trim_base[0]
+ trim_fs[7] trim_fs[6] trim_fs[5] trim_fs[4] trim_fs[3] trim_fs[2] trim_fs[1] trim_fs[0]
+ sel_fall ibias_rx ibias_dac i0 clk_e clk_o pre late vdd vss

* PADS AND TERMINATION
xpad_t dqs_t core_t vdd vss pad_esd
xpad_c dqs_c core_c vdd vss pad_esd
xodt_t dqs_t odt_en vss odt
xodt_c dqs_c odt_en vss odt

* RECEIVER AND GATE
xrx core_t core_c rx_p rx_n ibias_rx vdd vss rx_dqs
xgate rx_p rx_n core_c vref ck800 read_en gate_code[4] gate_code[3] gate_code[2] gate_code[1] gate_code[0]
+ cal_en gate_p gate_n pre vdd vss dqs_gate

* DELAY LINE AND CURRENT DAC
xdac code[5] code[4] code[3] code[2] code[1] code[0]
+ trim_base[7] trim_base[6] trim_base[5] trim_base[4] trim_base[3] trim_base[2] trim_base[1] trim_base[0]
+ trim_fs[7] trim_fs[6] trim_fs[5] trim_fs[4] trim_fs[3] trim_fs[2] trim_fs[1] trim_fs[0]
+ ibias_dac iline i0 vdd vss idac
xline gate_p gate_n iline line_p line_n vdd vss vcdl
xc2c line_p line_n clk_e clk_o vdd vss c2c

* THE BYTE'S OTHER SEVEN BITS
xbyte clk_e clk_o vdd vss byte_strobe_load

* RANGE TRIM COMPARATOR
xcmp ck800 clk_e sel_fall late vdd vss phase_cmp

* WIRE LOADS
* 0.2 fF/um of estimated route
cw_core_t core_t vss 10f
cw_core_c core_c vss 10f
cw_rx_p rx_p vss 8f
cw_rx_n rx_n vss 8f
cw_gate_p gate_p vss 6f
cw_gate_n gate_n vss 6f
cw_iline iline vss 20f
cw_line_p line_p vss 4f
cw_line_n line_n vss 4f
cw_clk_e clk_e vss 40f
cw_clk_o clk_o vss 30f
.ends dqs_path
