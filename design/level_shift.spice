* vddd to vdda level shifter holding its own enable latch; transparent while open is high, q = not inb
.subckt level_shift inb q qb open vddd vdda vss

* input inverter at vddd; the controller's output cell is an inverter, so the enable arrives inverted
XPI in inb vddd vddd sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1 ; twice the nmos width for a balanced trip point at 1.08 V
XNI in inb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 ; minimum length, drives one write gate

* write, each side through its own open device
* the open devices sit on the latch side, so the input devices keep their sources at vss and a
* latch that opens does not kick the controller's output nets through their gates
XNS ws in vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; gate sees only vddd, ten times the hold pmos at ss_cold
XNR wr inb vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; same as XNS
XOS qb open ws vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; full vdda on its gate, as wide as the input device
XOR q open wr vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; same as XOS

* hold pair, long and narrow so that the writes win
XPQ q qb vdda vdda sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1
XPQB qb q vdda vdda sg13_hv_pmos w=0.6u l=1.5u ng=1 m=1 ; twice XPQ, so the pair powers up with q low
XNQ q qb vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1 m=1
XNQB qb q vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1 m=1

* vddd absent clamp
* absent is held by leakage alone, so no current flows while vddd is up. The
* wide off pmos outleaks the long nmos, and its capacitance to vdda lifts the
* node as vdda ramps, which pulls q low before vddd arrives.
XND absent vddd vss vss sg13_hv_nmos w=0.3u l=4.0u ng=1 m=1 ; long, pulls absent down once vddd passes about 0.4 V
XPD absent vdda vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=1 m=1 ; always off, wide for leakage and coupling to vdda
XNC q absent vss vss sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1 ; overpowers XPQ with a gate at half of vdda

* estimated wire loads; the driver gates hang on q and qb
Cwire_q q vss 8f
Cwire_qb qb vss 8f
Cwire_ws ws vss 2f
Cwire_wr wr vss 2f
Cwire_in in vss 2f
.ends
