* athel analog top level: controller output cells, level shifters with enable latches, clock phases, drivers, dacs and integrator

.subckt athel_analog vdda vddd vss vref vcm vout pclk
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 ctl8 ctl9 ctl10 ctl11 ctl12

* controller output cells, kit inverters
xo0 c0 ctl0 vddd vss sg13g2_inv_1
xo1 c1 ctl1 vddd vss sg13g2_inv_1
xo2 c2 ctl2 vddd vss sg13g2_inv_1
xo3 c3 ctl3 vddd vss sg13g2_inv_1
xo4 c4 ctl4 vddd vss sg13g2_inv_1
xo5 c5 ctl5 vddd vss sg13g2_inv_1
xo6 c6 ctl6 vddd vss sg13g2_inv_1
xo7 c7 ctl7 vddd vss sg13g2_inv_1
xo8 c8 ctl8 vddd vss sg13g2_inv_1
xo9 c9 ctl9 vddd vss sg13g2_inv_1
xo10 c10 ctl10 vddd vss sg13g2_inv_1
xo11 c11 ctl11 vddd vss sg13g2_inv_1
xo12 c12 ctl12 vddd vss sg13g2_inv_1
xopclk cpclk pclk vddd vss sg13g2_inv_1

* level shifters; phi1-class enables latch while phi2 is high, phi2-class while phi1 is high
xl0 c0 e0 e0b phi2 vddd vdda vss level_shift
xl1 c1 e1 e1b phi2 vddd vdda vss level_shift
xl2 c2 e2 e2b phi2 vddd vdda vss level_shift
xl3 c3 e3 e3b phi2 vddd vdda vss level_shift
xl4 c4 e4 e4b_latch phi2 vddd vdda vss level_shift
xl5 c5 e5 e5b phi2 vddd vdda vss level_shift
xl6 c6 e6 e6b phi2 vddd vdda vss level_shift
xl7 c7 e7 e7b phi2 vddd vdda vss level_shift
xl8 c8 e8 e8b phi2 vddd vdda vss level_shift
xl9 c9 e9 e9b phi2 vddd vdda vss level_shift
xl10 c10 e10 e10b_latch phi2 vddd vdda vss level_shift
xl11 c11 e11 e11b phi1 vddd vdda vss level_shift
xl12 c12 e12 e12b phi1 vddd vdda vss level_shift
xlpclk cpclk pclkh pclkhb vdda vddd vdda vss level_shift

* slow complements of samp and d1_flip
* their drivers take the complements through 60 kohm, because the fast falling edges as the latches
* opened in phi2 coupled into the off gate lines and moved the held vout by up to 0.3 LSB
xslew4 e4b_latch e4b vss rppd w=0.5u l=115u ; 60 kohm into about 40 fF with xload4, a 4.4 ns fall at ff_cold
xload4 e4b vss cap_cmim w=3.5u l=3.5u ; 19 fF, holds the kick of the flip and sstar pass gates on e4b to that on the latch node
xslew10 e10b_latch e10b vss rppd w=0.5u l=115u ; 60 kohm into about 35 fF, a 4 ns fall at ff_cold

* clock phases
xclk pclkh pclkhb phi1 phi1b phi1e phi2 phi2b phi2e pre preb sample vdda vss clkgen

* switch drivers
xdrv e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b e5 e5b e6 e6b e7 e7b e8 e8b e9 e9b e10 e10b e11 e11b e12 e12b
+ phi1 phi1b phi1e phi2 phi2b phi2e pre preb sample
+ g_d1_c1ref g_d1_c1refb g_d1_c1gnd g_d1_c2ref g_d1_c2refb g_d1_c2gnd g_d1_flip g_d1_flipb g_d1_sstar
+ g_d2_c1ref g_d2_c1refb g_d2_c1gnd g_d2_c2ref g_d2_c2refb g_d2_c2gnd g_d2_flip g_d2_flipb g_d2_sstar
+ g_s1 g_s1b g_cs_out g_cs_outb g_cs_cmr g_cs_cml g_cs_sum g_cf_in g_cf_out g_cf_outb g_cf_rst g_pre_out g_pre_outb g_cs_pre
+ vdda vss drivers

* dacs
xdac1 d1_top1 d1_top2 d1_bot vref vout sum g_d1_c1ref g_d1_c1refb g_d1_c1gnd g_d1_c2ref g_d1_c2refb g_d1_c2gnd
+ g_s1 g_s1b g_d1_sstar g_d1_flip g_d1_flipb vdda vss dac_core
xdac2 d2_top1 d2_top2 d2_bot vref vout sum g_d2_c1ref g_d2_c1refb g_d2_c1gnd g_d2_c2ref g_d2_c2refb g_d2_c2gnd
+ g_s1 g_s1b g_d2_sstar g_d2_flip g_d2_flipb vdda vss dac_core

* integrator
xsum sum vout vcm vref csa csb cfa cfb g_cs_out g_cs_outb g_cs_cmr g_cs_cml g_cs_sum g_cf_in g_cf_out g_cf_outb g_cf_rst g_pre_out g_pre_outb g_cs_pre
+ vdda vss summer
xota vcm sum vout vdda vss vbp vcp vcn vbn ota
xbias vdda vss vbp vcp vcn vbn bias

* estimated wire loads between blocks
* wire from each controller output cell to its shifter, about 200 um
cwc0 c0 vss 30f
cwc1 c1 vss 30f
cwc2 c2 vss 30f
cwc3 c3 vss 30f
cwc4 c4 vss 30f
cwc5 c5 vss 30f
cwc6 c6 vss 30f
cwc7 c7 vss 30f
cwc8 c8 vss 30f
cwc9 c9 vss 30f
cwc10 c10 vss 30f
cwc11 c11 vss 30f
cwc12 c12 vss 30f
cwcpclk cpclk vss 30f
cwsum sum vss 40f
cwout vout vss 80f
cwref vref vss 150f
cwcm vcm vss 150f
cwd1top1 d1_top1 vss 10f
cwd1top2 d1_top2 vss 10f
cwd2top1 d2_top1 vss 10f
cwd2top2 d2_top2 vss 10f
.ends athel_analog
