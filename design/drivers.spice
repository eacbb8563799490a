* switch drivers: each gate line follows its phase line through a pass gate while its latched enable is high
.subckt drivers e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b e5 e5b e6 e6b e7 e7b e8 e8b e9 e9b e10 e10b
+ e11 e11b e12 e12b
+ phi1 phi1b phi1e phi2 phi2b phi2e pre preb sample
+ d1_c1ref d1_c1refb d1_c1gnd d1_c2ref d1_c2refb d1_c2gnd d1_flip d1_flipb d1_sstar
+ d2_c1ref d2_c1refb d2_c1gnd d2_c2ref d2_c2refb d2_c2gnd d2_flip d2_flipb d2_sstar
+ s1 s1b cs_out cs_outb cs_cmr cs_cml cs_sum cf_in cf_out cf_outb cf_rst pre_out pre_outb cs_pre
+ vdda vss

* dac1 charging and flip
Xd1_c1ref d1_c1ref d1_c1refb phi1 phi1b e0 e0b vdda vss drivers_and2
Xd1_c1gnd d1_c1gnd phi1 e1 e1b vdda vss drivers_and
Xd1_c2ref d1_c2ref d1_c2refb phi1 phi1b e2 e2b vdda vss drivers_and2
Xd1_c2gnd d1_c2gnd phi1 e3 e3b vdda vss drivers_and
Xd1_flip d1_flip d1_flipb phi1 phi1b e4 e4b vdda vss drivers_and2

* dac2 charging and flip
Xd2_c1ref d2_c1ref d2_c1refb phi1 phi1b e5 e5b vdda vss drivers_and2
Xd2_c1gnd d2_c1gnd phi1 e6 e6b vdda vss drivers_and
Xd2_c2ref d2_c2ref d2_c2refb phi1 phi1b e7 e7b vdda vss drivers_and2
Xd2_c2gnd d2_c2gnd phi1 e8 e8b vdda vss drivers_and
Xd2_flip d2_flip d2_flipb phi1 phi1b e9 e9b vdda vss drivers_and2

* bottom-plate switches: phi2 alone in a flip cycle, else the sampling line
Xd1_sstar d1_sstar phi2 sample e4 e4b vdda vss drivers_mux
Xd2_sstar d2_sstar phi2 sample e9 e9b vdda vss drivers_mux

* shared switches
Xs1 s1 s1b phi2 phi2b e11 e11b vdda vss drivers_and2
Xcs_out cs_out cs_outb phi1 phi1b e10 e10b vdda vss drivers_and2
Xcs_cmr cs_cmr phi1e e10 e10b vdda vss drivers_and
Xcs_cml cs_cml phi2 e12 e12b vdda vss drivers_and
Xcs_sum cs_sum phi2e e12 e12b vdda vss drivers_and
Xcf_in cf_in phi2e e10 e10b vdda vss drivers_or
Xcf_out cf_out cf_outb phi2 phi2b e10 e10b vdda vss drivers_or2
Xcf_rst cf_rst phi1 e4 e4b vdda vss drivers_and
Xpre_out pre_out pre_outb pre preb e10 e10b vdda vss drivers_and2
* csb's preset gate has a line of its own, so that pre_out keeps its load and still falls ahead of phi1;
* cs_pre may trail into phi1, where cs_cmr holds csb at vcm as well
Xcs_pre cs_pre pre e10 e10b vdda vss drivers_and

* estimated wire loads inside the block
Cwire_d1_c1ref d1_c1ref vss 5f
Cwire_d1_c1refb d1_c1refb vss 5f
Cwire_d1_c1gnd d1_c1gnd vss 5f
Cwire_d1_c2ref d1_c2ref vss 5f
Cwire_d1_c2refb d1_c2refb vss 5f
Cwire_d1_c2gnd d1_c2gnd vss 5f
Cwire_d1_flip d1_flip vss 5f
Cwire_d1_flipb d1_flipb vss 5f
Cwire_d1_sstar d1_sstar vss 5f
Cwire_d2_c1ref d2_c1ref vss 5f
Cwire_d2_c1refb d2_c1refb vss 5f
Cwire_d2_c1gnd d2_c1gnd vss 5f
Cwire_d2_c2ref d2_c2ref vss 5f
Cwire_d2_c2refb d2_c2refb vss 5f
Cwire_d2_c2gnd d2_c2gnd vss 5f
Cwire_d2_flip d2_flip vss 5f
Cwire_d2_flipb d2_flipb vss 5f
Cwire_d2_sstar d2_sstar vss 5f
Cwire_s1 s1 vss 5f
Cwire_s1b s1b vss 5f
Cwire_cs_out cs_out vss 5f
Cwire_cs_outb cs_outb vss 5f
Cwire_cs_cmr cs_cmr vss 5f
Cwire_cs_cml cs_cml vss 5f
Cwire_cs_sum cs_sum vss 5f
Cwire_cf_in cf_in vss 5f
Cwire_cf_out cf_out vss 5f
Cwire_cf_outb cf_outb vss 5f
Cwire_cf_rst cf_rst vss 5f
Cwire_pre_out pre_out vss 5f
Cwire_pre_outb pre_outb vss 5f
Cwire_cs_pre cs_pre vss 5f
.ends

* out = phase and enable
.subckt drivers_and out phase en enb vdda vss
XN out en phase vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; pass gate, a few kohm into at most 30 fF of switch gate
XP out enb phase vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; passes the top of the phase swing
XK out enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; holds the line low while the pass gate is off
.ends

* out = phase and enable, outb its complement from the complement phase line
.subckt drivers_and2 out outb phase phaseb en enb vdda vss
Xand out phase en enb vdda vss drivers_and
XN outb en phaseb vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; as in drivers_and
XP outb enb phaseb vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; as in drivers_and
XK outb en vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 ; holds the complement high while the pass gate is off
.ends

* out = phase or not enable
.subckt drivers_or out phase en enb vdda vss
XN out en phase vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; as in drivers_and
XP out enb phase vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; as in drivers_and
XK out en vdda vdda sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1 ; keeps the switch on while the enable is low
.ends

* out = phase or not enable, with its complement
.subckt drivers_or2 out outb phase phaseb en enb vdda vss
Xor out phase en enb vdda vss drivers_or
XN outb en phaseb vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; as in drivers_and
XP outb enb phaseb vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; as in drivers_and
XK outb enb vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; keeps the pmos of the switch on while the enable is low
.ends

* out = a when the enable is high, else b
.subckt drivers_mux out a b en enb vdda vss
XNA out en a vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; pass gate from a
XPA out enb a vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; same as XNA
XNB out enb b vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; pass gate from b
XPB out en b vdda sg13_hv_pmos w=2.0u l=0.4u ng=1 m=1 ; same as XNB
.ends
