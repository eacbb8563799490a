.subckt drivers e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb pre preb d1_c1ref d1_c1refb d1_c1gnd d1_c1gndb d1_c2ref d1_c2refb d1_c2gnd d1_c2gndb d1_flip d1_flipb d1_sstar d1_sstarb d2_c1ref d2_c1refb d2_c1gnd d2_c1gndb d2_c2ref d2_c2refb d2_c2gnd d2_c2gndb d2_flip d2_flipb d2_sstar d2_sstarb s1 s1b cs_out cs_outb cs_cmr cs_cmrb cs_cml cs_cmlb cs_sum cs_sumb cf_in cf_inb cf_out cf_outb cf_rst cf_rstb pre_out pre_outb vdda vss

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

* charging and flip gates
Xdrive_d1_c1ref d1_c1ref d1_c1refb phi1 phi1b d1_c1ref_hold d1_c1ref_holdb vdda vss drivers_and
Xdrive_d1_c1gnd d1_c1gnd d1_c1gndb phi1 phi1b d1_c1gnd_hold d1_c1gnd_holdb vdda vss drivers_and
Xdrive_d1_c2ref d1_c2ref d1_c2refb phi1 phi1b d1_c2ref_hold d1_c2ref_holdb vdda vss drivers_and
Xdrive_d1_c2gnd d1_c2gnd d1_c2gndb phi1 phi1b d1_c2gnd_hold d1_c2gnd_holdb vdda vss drivers_and
Xdrive_d1_flip d1_flip d1_flipb phi1 phi1b d1_flip_hold d1_flip_holdb vdda vss drivers_and
Xdrive_d2_c1ref d2_c1ref d2_c1refb phi1 phi1b d2_c1ref_hold d2_c1ref_holdb vdda vss drivers_and
Xdrive_d2_c1gnd d2_c1gnd d2_c1gndb phi1 phi1b d2_c1gnd_hold d2_c1gnd_holdb vdda vss drivers_and
Xdrive_d2_c2ref d2_c2ref d2_c2refb phi1 phi1b d2_c2ref_hold d2_c2ref_holdb vdda vss drivers_and
Xdrive_d2_c2gnd d2_c2gnd d2_c2gndb phi1 phi1b d2_c2gnd_hold d2_c2gnd_holdb vdda vss drivers_and
Xdrive_d2_flip d2_flip d2_flipb phi1 phi1b d2_flip_hold d2_flip_holdb vdda vss drivers_and

* bottom-plate switches
Xdrive_d1_sstar d1_sstar d1_sstarb phi2 phi2b phi1e phi1eb d1_flip_holdb d1_flip_hold vdda vss drivers_or_and
Xdrive_d2_sstar d2_sstar d2_sstarb phi2 phi2b phi1e phi1eb d2_flip_holdb d2_flip_hold vdda vss drivers_or_and

* shared switches
Xdrive_s1 s1 s1b phi2 phi2b s1_hold s1_holdb vdda vss drivers_and
Xdrive_cs_out cs_out cs_outb phi1 phi1b samp_hold samp_holdb vdda vss drivers_and
Xdrive_cs_cmr cs_cmr cs_cmrb phi1e phi1eb samp_hold samp_holdb vdda vss drivers_and
Xdrive_cs_cml cs_cml cs_cmlb phi2 phi2b xfer_hold xfer_holdb vdda vss drivers_and
Xdrive_cs_sum cs_sum cs_sumb phi2e phi2eb xfer_hold xfer_holdb vdda vss drivers_and
Xdrive_cf_in cf_in cf_inb phi2e phi2eb cut_holdb cut_hold vdda vss drivers_or
Xdrive_cf_out cf_out cf_outb phi2 phi2b cut_holdb cut_hold vdda vss drivers_or
Xdrive_cf_rst cf_rst cf_rstb phi1 phi1b cfrst_hold cfrst_holdb vdda vss drivers_and
Xdrive_pre pre_out pre_outb pre preb pre_hold pre_holdb vdda vss drivers_and

* estimated wire loads inside the block
Cwire_d1_c1ref d1_c1ref vss 5f
Cwire_d1_c1refb d1_c1refb vss 5f
Cwire_d1_c1gnd d1_c1gnd vss 5f
Cwire_d1_c1gndb d1_c1gndb vss 5f
Cwire_d1_c2ref d1_c2ref vss 5f
Cwire_d1_c2refb d1_c2refb vss 5f
Cwire_d1_c2gnd d1_c2gnd vss 5f
Cwire_d1_c2gndb d1_c2gndb vss 5f
Cwire_d1_flip d1_flip vss 5f
Cwire_d1_flipb d1_flipb vss 5f
Cwire_d1_sstar d1_sstar vss 5f
Cwire_d1_sstarb d1_sstarb vss 5f
Cwire_d2_c1ref d2_c1ref vss 5f
Cwire_d2_c1refb d2_c1refb vss 5f
Cwire_d2_c1gnd d2_c1gnd vss 5f
Cwire_d2_c1gndb d2_c1gndb vss 5f
Cwire_d2_c2ref d2_c2ref vss 5f
Cwire_d2_c2refb d2_c2refb vss 5f
Cwire_d2_c2gnd d2_c2gnd vss 5f
Cwire_d2_c2gndb d2_c2gndb vss 5f
Cwire_d2_flip d2_flip vss 5f
Cwire_d2_flipb d2_flipb vss 5f
Cwire_d2_sstar d2_sstar vss 5f
Cwire_d2_sstarb d2_sstarb vss 5f
Cwire_s1 s1 vss 5f
Cwire_s1b s1b vss 5f
Cwire_cs_out cs_out vss 5f
Cwire_cs_outb cs_outb vss 5f
Cwire_cs_cmr cs_cmr vss 5f
Cwire_cs_cmrb cs_cmrb vss 5f
Cwire_cs_cml cs_cml vss 5f
Cwire_cs_cmlb cs_cmlb vss 5f
Cwire_cs_sum cs_sum vss 5f
Cwire_cs_sumb cs_sumb vss 5f
Cwire_cf_in cf_in vss 5f
Cwire_cf_inb cf_inb vss 5f
Cwire_cf_out cf_out vss 5f
Cwire_cf_outb cf_outb vss 5f
Cwire_cf_rst cf_rst vss 5f
Cwire_cf_rstb cf_rstb vss 5f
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

* out = phase and hold; outb from the complements so both edges see one gate and one inverter
.subckt drivers_and out outb phase phaseb hold holdb vdda vss
XPA nout phase vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; nand pull-up, one device drives the line inverter
XPB nout hold vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; doubled for the two-high stack
XNB mid hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
XPC midb phaseb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; nor stack, doubled so both halves switch alike
XPD noutb holdb midb vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPC
XNC noutb phaseb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; nor pull-down, one device
XND noutb holdb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; same as XNC
Xout out nout vdda vss drivers_line
Xoutb outb noutb vdda vss drivers_line
.ends

* out = phase or enable
.subckt drivers_or out outb phase phaseb enable enableb vdda vss
XPA mid phase vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; nor stack, doubled
XPB nout enable mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; nor pull-down, one device
XNB nout enable vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; same as XNA
XPC noutb phaseb vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; nand pull-up, one device
XPD noutb enableb vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; same as XPC
XNC noutb phaseb midb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; nand stack, doubled
XND midb enableb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNC
Xout out nout vdda vss drivers_line
Xoutb outb noutb vdda vss drivers_line
.ends

* out = phase or (early and enable)
.subckt drivers_or_and out outb phase phaseb early earlyb enable enableb vdda vss
XPA mid phase vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; aoi21 pull-up, at most two high
XPB nout early mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XPC nout enable mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XNA nout phase vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; aoi21 pull-down, sized for the two-high branch
XNB nout early midn vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; two-high branch, doubled
XNC midn enable vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNB
XPD noutb phaseb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; oai21 pull-up, sized for the two-high branch
XPE midb earlyb vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; two-high branch, doubled
XPF noutb enableb midb vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPE
XND noutb phaseb midp vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; oai21 pull-down, at most two high
XNE midp earlyb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XND
XNF midp enableb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XND
Xout out nout vdda vss drivers_line
Xoutb outb noutb vdda vss drivers_line
.ends

.subckt drivers_line out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=2 m=1 ; 105 fF of switch gates and wire in about 2 ns at ss_hot
XN out in vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; matches the pmos so both lines of a pair swing alike
.ends
