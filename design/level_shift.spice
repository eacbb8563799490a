.subckt level_shift in out vddd vdda vss

* input inverter at vddd
XPI inb in vddd vddd sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1 ; twice the nmos width for a balanced trip point at 1.08 V
XNI inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; minimum length, drives one pull-down gate

* cross-coupled core
XNA set in vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; gate sees only vddd, wide enough to beat the pull-up tenfold at ss_cold
XNB reset inb vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; same as the set side
XPA set reset vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1 ; long and narrow so the vddd-driven pull-downs win
XPB reset set vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1 ; same as XPA

* vddd absent clamp
* absent is held by leakage alone, so no current flows while vddd is up. The
* wide off pmos outleaks the long nmos, and its capacitance to vdda lifts the
* node as vdda ramps, which sets reset low before vddd arrives.
XND absent vddd vss vss sg13_hv_nmos w=0.3u l=4.0u ng=1 m=1 ; long, pulls absent down once vddd passes about 0.4 V
XPD absent vdda vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=1 m=1 ; always off, wide for leakage and coupling to vdda
XNC reset absent vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; overpowers XPB with a gate at half of vdda

* outputs
XPO out set vdda vdda sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1 ; drives one latch input and wire within 1 ns
XNO out set vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; half the pmos width for a mid-rail trip point

* estimated wire loads; the core nodes need theirs too, or the solver stalls on their 10 ps edges
Cwire_out out vss 10f
Cwire_set set vss 3f
Cwire_reset reset vss 3f
Cwire_inb inb vss 2f
.ends
