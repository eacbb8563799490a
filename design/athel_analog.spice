* athel analog top level: controller output cells, level shifters, clock phases, drivers, dacs and integrator

.subckt athel_analog vdda vddd vss vref vcm vout clk
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12 ctl13 ctl14 ctl15

* controller output cells
xo0 c0 ctl0 vddd vss sg13g2_buf_1
xo1 c1 ctl1 vddd vss sg13g2_buf_1
xo2 c2 ctl2 vddd vss sg13g2_buf_1
xo3 c3 ctl3 vddd vss sg13g2_buf_1
xo4 c4 ctl4 vddd vss sg13g2_buf_1
xo5 c5 ctl5 vddd vss sg13g2_buf_1
xo6 c6 ctl6 vddd vss sg13g2_buf_1
xo7 c7 ctl7 vddd vss sg13g2_buf_1
xo8 c8 ctl8 vddd vss sg13g2_buf_1
xo9 c9 ctl9 vddd vss sg13g2_buf_1
xo10 c10 ctl10 vddd vss sg13g2_buf_1
xo11 c11 ctl11 vddd vss sg13g2_buf_1
xo12 c12 ctl12 vddd vss sg13g2_buf_1
xo13 c13 ctl13 vddd vss sg13g2_buf_1
xo14 c14 ctl14 vddd vss sg13g2_buf_1
xo15 c15 ctl15 vddd vss sg13g2_buf_1
xoclk cclk clk vddd vss sg13g2_buf_1

* level shifters
xl0 c0 e0 vddd vdda vss level_shift
xl1 c1 e1 vddd vdda vss level_shift
xl2 c2 e2 vddd vdda vss level_shift
xl3 c3 e3 vddd vdda vss level_shift
xl4 c4 e4 vddd vdda vss level_shift
xl5 c5 e5 vddd vdda vss level_shift
xl6 c6 e6 vddd vdda vss level_shift
xl7 c7 e7 vddd vdda vss level_shift
xl8 c8 e8 vddd vdda vss level_shift
xl9 c9 e9 vddd vdda vss level_shift
xl10 c10 e10 vddd vdda vss level_shift
xl11 c11 e11 vddd vdda vss level_shift
xl12 c12 e12 vddd vdda vss level_shift
xl13 c13 e13 vddd vdda vss level_shift
xl14 c14 e14 vddd vdda vss level_shift
xl15 c15 e15 vddd vdda vss level_shift
xlclk cclk clkh vddd vdda vss level_shift

* clock phases
xclk clkh phi1 phi1b phi1e phi2 phi2b phi2e pre vdda vss clkgen

* switch drivers
xdrv e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ phi1 phi1b phi1e phi2 phi2b phi2e pre
+ g_d1_c1ref g_d1_c1refb g_d1_c1gnd g_d1_c2ref g_d1_c2refb g_d1_c2gnd g_d1_flip g_d1_flipb g_d1_sstar
+ g_d2_c1ref g_d2_c1refb g_d2_c1gnd g_d2_c2ref g_d2_c2refb g_d2_c2gnd g_d2_flip g_d2_flipb g_d2_sstar
+ g_s1 g_s1b g_cs_out g_cs_outb g_cs_cmr g_cs_cml g_cs_sum g_cf_in g_cf_out g_cf_outb g_cf_rst g_pre_out g_pre_outb
+ vdda vss drivers

* dacs
xdac1 d1_top1 d1_top2 d1_bot vref vout sum g_d1_c1ref g_d1_c1refb g_d1_c1gnd g_d1_c2ref g_d1_c2refb g_d1_c2gnd
+ g_s1 g_s1b g_d1_sstar g_d1_flip g_d1_flipb vdda vss dac_core
xdac2 d2_top1 d2_top2 d2_bot vref vout sum g_d2_c1ref g_d2_c1refb g_d2_c1gnd g_d2_c2ref g_d2_c2refb g_d2_c2gnd
+ g_s1 g_s1b g_d2_sstar g_d2_flip g_d2_flipb vdda vss dac_core

* integrator
xsum sum vout vcm vref csa csb cfa cfb g_cs_out g_cs_outb g_cs_cmr g_cs_cml g_cs_sum g_cf_in g_cf_out g_cf_outb g_cf_rst g_pre_out g_pre_outb
+ vdda vss summer
xota vcm sum vout vdda vss vbp vcp vcn vbn ota
xbias vdda vss vbp vcp vcn vbn bias

* estimated wire loads between blocks
cwsum sum vss 40f
cwout vout vss 80f
cwref vref vss 150f
cwcm vcm vss 150f
cwd1top1 d1_top1 vss 10f
cwd1top2 d1_top2 vss 10f
cwd2top1 d2_top1 vss 10f
cwd2top2 d2_top2 vss 10f
.ends athel_analog
