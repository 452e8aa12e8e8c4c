* a small routed netlist in the form of the flow's CDL

*.BUSDELIMITER [

.SUBCKT small a q[0] z
+ VDD VSS
X_1_ n\[1\] a VDD VSS sg13g2_inv_1
Xq\[0\]$_DFF_PN0_ q[0] clk n\[1\]
+ VDD VSS sg13g2_dfrbpq_1
Xload _unconnected_0 clk VDD VSS sg13g2_buf_1
X_2_ z q[0] VDD VSS sg13g2_buf_2
.ENDS small
