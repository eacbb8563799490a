* enable latches and switch drivers; a transmission gate gets both lines, an nmos-only gate the true line alone
.subckt drivers e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ phi1 phi1b phi1e phi2 phi2b phi2e pre
+ d1_c1ref d1_c1refb d1_c1gnd d1_c2ref d1_c2refb d1_c2gnd d1_flip d1_flipb d1_sstar
+ d2_c1ref d2_c1refb d2_c1gnd d2_c2ref d2_c2refb d2_c2gnd d2_flip d2_flipb d2_sstar
+ s1 s1b cs_out cs_outb cs_cmr cs_cml cs_sum cf_in cf_out cf_outb cf_rst pre_out pre_outb
+ vdda vss

* enable latches, open in the opposite phase
Xlatch_d1_c1ref e0 d1_c1ref_hold d1_c1ref_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d1_c1gnd e1 d1_c1gnd_hold d1_c1gnd_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d1_c2ref e2 d1_c2ref_hold d1_c2ref_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d1_c2gnd e3 d1_c2gnd_hold d1_c2gnd_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d1_flip e4 d1_flip_hold d1_flip_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d2_c1ref e5 d2_c1ref_hold d2_c1ref_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d2_c1gnd e6 d2_c1gnd_hold d2_c1gnd_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d2_c2ref e7 d2_c2ref_hold d2_c2ref_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d2_c2gnd e8 d2_c2gnd_hold d2_c2gnd_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_d2_flip e9 d2_flip_hold d2_flip_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_samp e10 samp_hold samp_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_cfrst e11 cfrst_hold cfrst_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_pre e12 pre_hold pre_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_cut e13 cut_hold cut_holdb phi2 phi2b vdda vss drivers_latch
Xlatch_s1 e14 s1_hold s1_holdb phi1 phi1b vdda vss drivers_latch
Xlatch_xfer e15 xfer_hold xfer_holdb phi1 phi1b vdda vss drivers_latch

* charging and flip gates; transmission gates take both lines, nmos-only gates the true line alone
Xdrive_d1_c1ref d1_c1ref d1_c1refb phi1 d1_c1ref_hold vdda vss drivers_and2
Xdrive_d1_c1gnd d1_c1gnd phi1 d1_c1gnd_hold vdda vss drivers_and
Xdrive_d1_c2ref d1_c2ref d1_c2refb phi1 d1_c2ref_hold vdda vss drivers_and2
Xdrive_d1_c2gnd d1_c2gnd phi1 d1_c2gnd_hold vdda vss drivers_and
Xdrive_d1_flip d1_flip d1_flipb phi1 d1_flip_hold vdda vss drivers_and2
Xdrive_d2_c1ref d2_c1ref d2_c1refb phi1 d2_c1ref_hold vdda vss drivers_and2
Xdrive_d2_c1gnd d2_c1gnd phi1 d2_c1gnd_hold vdda vss drivers_and
Xdrive_d2_c2ref d2_c2ref d2_c2refb phi1 d2_c2ref_hold vdda vss drivers_and2
Xdrive_d2_c2gnd d2_c2gnd phi1 d2_c2gnd_hold vdda vss drivers_and
Xdrive_d2_flip d2_flip d2_flipb phi1 d2_flip_hold vdda vss drivers_and2

* bottom-plate switches, nmos alone
Xdrive_d1_sstar d1_sstar phi2 phi1e d1_flip_holdb vdda vss drivers_or_and
Xdrive_d2_sstar d2_sstar phi2 phi1e d2_flip_holdb vdda vss drivers_or_and

* shared switches
Xdrive_s1 s1 s1b phi2 s1_hold vdda vss drivers_and2
Xdrive_cs_out cs_out cs_outb phi1 samp_hold vdda vss drivers_and2
Xdrive_cs_cmr cs_cmr phi1e samp_hold vdda vss drivers_and
Xdrive_cs_cml cs_cml phi2 xfer_hold vdda vss drivers_and
Xdrive_cs_sum cs_sum phi2e xfer_hold vdda vss drivers_and
Xdrive_cf_in cf_in phi2e cut_holdb vdda vss drivers_or
Xdrive_cf_out cf_out cf_outb phi2 cut_holdb vdda vss drivers_or2
Xdrive_cf_rst cf_rst phi1 cfrst_hold vdda vss drivers_and
Xdrive_pre pre_out pre_outb pre pre_hold vdda vss drivers_and2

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
.ends

* latch, transparent while clock is high
.subckt drivers_latch d q qb clock clockb vdda vss
XPI d clockb x vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 ; minimum, the enable has most of a half-cycle to pass
XNI d clock x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; minimum, as XPI
XPQB qb x vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; twice the nmos for a mid-rail trip point
XNQB qb x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; minimum, one gate of load
XPQ q qb vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; as XPQB, drives up to four logic inputs
XNQ q qb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; as XNQB
XPF q clock x vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 ; minimum, holds x while closed
XNF q clockb x vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; minimum, as XPF
.ends

* out = phase and hold, for an nmos-only switch
.subckt drivers_and out phase hold vdda vss
XPA nout phase vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; nand pull-up, one device drives the line inverter
XPB nout hold vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; doubled for the two-high stack
XNB mid hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
Xout out nout vdda vss drivers_line
.ends

* out = phase and hold, outb its complement for a transmission gate; outb follows out by one line inverter
.subckt drivers_and2 out outb phase hold vdda vss
Xand out phase hold vdda vss drivers_and
Xoutb outb out vdda vss drivers_line
.ends

* out = phase or enable, for an nmos-only switch
.subckt drivers_or out phase enable vdda vss
XPA mid phase vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; nor stack, doubled
XPB nout enable mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; nor pull-down, one device
XNB nout enable vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; same as XNA
Xout out nout vdda vss drivers_line
.ends

* out = phase or enable, with its complement for a transmission gate
.subckt drivers_or2 out outb phase enable vdda vss
Xor out phase enable vdda vss drivers_or
Xoutb outb out vdda vss drivers_line
.ends

* out = phase or (early and enable), for the nmos-only bottom-plate switch
.subckt drivers_or_and out phase early enable vdda vss
XPA mid phase vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; aoi21 pull-up, at most two high
XPB nout early mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XPC nout enable mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; aoi21 pull-down, sized for the two-high branch
XNB nout early midn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; two-high branch, doubled
XNC midn enable vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNB
Xout out nout vdda vss drivers_line
.ends

.subckt drivers_line out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=2 m=1 ; 105 fF of switch gates and wire in about 2 ns at ss_hot
XN out in vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; matches the pmos so both lines of a pair swing alike
.ends
