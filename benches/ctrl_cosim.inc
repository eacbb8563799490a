* athel_ctrl in Icarus through d_cosim, built from the project root by
* iverilog -g2012 -s athel_ctrl_cosim -o build/ctrl/athel_ctrl_cosim.vvp rtl/athel_ctrl_cosim.sv rtl/athel_ctrl.sv

* vector ports map msb first, so y11 leads and pclk, the phase clock, leads
actrl_in [clk rst_n strobe y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0]
+ [ctrl_d14 ctrl_d13 ctrl_d12 ctrl_d11 ctrl_d10 ctrl_d9 ctrl_d8 ctrl_d7 ctrl_d6 ctrl_d5 ctrl_d4 ctrl_d3 ctrl_d2 ctrl_d1 ctrl_d0]
+ ctrl_input
actrl_logic [ctrl_d14 ctrl_d13 ctrl_d12 ctrl_d11 ctrl_d10 ctrl_d9 ctrl_d8 ctrl_d7 ctrl_d6 ctrl_d5 ctrl_d4 ctrl_d3 ctrl_d2 ctrl_d1 ctrl_d0]
+ [ctrl_q13 ctrl_q12 ctrl_q11 ctrl_q10 ctrl_q9 ctrl_q8 ctrl_q7 ctrl_q6 ctrl_q5 ctrl_q4 ctrl_q3 ctrl_q2 ctrl_q1 ctrl_q0]
+ ctrl_verilog
actrl_out [ctrl_q13 ctrl_q12 ctrl_q11 ctrl_q10 ctrl_q9 ctrl_q8 ctrl_q7 ctrl_q6 ctrl_q5 ctrl_q4 ctrl_q3 ctrl_q2 ctrl_q1 ctrl_q0]
+ [pclk ctl12 ctl11 ctl10 ctl9 ctl8 ctl7 ctl6 ctl5 ctl4 ctl3 ctl2 ctl1 ctl0]
+ ctrl_output

* thresholds at vddd/2, with the clock-to-q delay and edges of a kit flop (sg13g2_dfrbpq_1)
.model ctrl_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model ctrl_verilog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/athel_ctrl_cosim.vvp"] delay=0.2n
.model ctrl_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.15n t_fall=0.15n
