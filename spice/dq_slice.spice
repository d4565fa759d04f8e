* dq_slice: one DQ bit from the pad to the deserialiser

.subckt dq_slice pad vref trim[4] trim[3] trim[2] trim[1] trim[0] cal odt_en
+ skew[5] skew[4] skew[3] skew[2] skew[1] skew[0] i0 clk_e clk_o clk_div rst
+ q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ibias vdd vss

* PAD AND TERMINATION
xpad pad core vdd vss pad_esd
xodt pad odt_en vss odt

* RECEIVER
xrx core vref trim[4] trim[3] trim[2] trim[1] trim[0] cal rx_p rx_n ibias vdd vss rx_dq
xmatch rx_p rx_n i0 match vdd vss dq_match
xskew match skew[5] skew[4] skew[3] skew[2] skew[1] skew[0] slice_p slice_n vdd vss deskew

* SLICERS AND DESERIALISER
xslice_e slice_p slice_n clk_e d_e d_e_b vdd vss slicer
xslice_o slice_p slice_n clk_o d_o d_o_b vdd vss slicer
xdeser d_e d_o clk_e clk_div q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] rst vdd vss deser

* WIRE LOADS
* 0.2 fF/um of estimated route
cw_core core vss 10f
cw_rx_p rx_p vss 16f
cw_rx_n rx_n vss 16f
cw_match match vss 6f
cw_slice_p slice_p vss 12f
cw_slice_n slice_n vss 12f
cw_d_e d_e vss 8f
cw_d_o d_o vss 8f
.ends dq_slice
