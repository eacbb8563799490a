.subckt clkgen clk clkb phi1 phi1b phi1e phi2 phi2b phi2e pre preb sample vdda vss

* clock from the shifter's latch pair
* each side of the pair falls fast and rises slowly, so the delays and phi2e start from a falling
* side (clk falls at the falling edge, clkb at the rising edge). phi1e ends on ck, the slow side,
* because the h1 and h3 flips settle until it falls; its lead over phi1 is still 6.0 ns at
* ff_cold
Xck ck clkb vdda vss clkgen_inv_line
Xckb ckb clk vdda vss clkgen_inv_line

* early-edge delays, rc ramps read by one inverter each
Xck_delay ckb ckdelay vdda vss clkgen_delay_early
Xckb_delay ck ckbdelay vdda vss clkgen_delay_early

* non-overlap: a phase may rise one gap after the other has fallen
Xready1 phi2 ready1 vdda vss clkgen_delay_gap
Xready2 phi1 ready2 vdda vss clkgen_delay_gap

* phase gates
Xgate1e gate1e ck ready1 vdda vss clkgen_nand2
Xgate1 gate1 ckdelay ready1 vdda vss clkgen_nand2
Xgate2e gate2e clkb ready2 vdda vss clkgen_nand2
Xgate2 gate2 ckbdelay ready2 vdda vss clkgen_nand2

* phase drivers
* each complement is driven from its phase, so a transmission gate's pmos turns off after its
* nmos, as with the earlier drivers; with the complement leading, the five-code errors moved
* by about an LSB
Xphi1e phi1e gate1e vdda vss clkgen_drive_early
Xphi1 phi1 gate1 vdda vss clkgen_drive
Xphi1b phi1b phi1 vdda vss clkgen_drive
Xphi2e phi2e gate2e vdda vss clkgen_drive_early
Xphi2 phi2 gate2 vdda vss clkgen_drive
Xphi2b phi2b phi2 vdda vss clkgen_drive

* preset window
* pre is taken straight from ready1 in one stage, so that it falls before phi1 can rise
Xpre pre ckb phi2 ready1 vdda vss clkgen_nor3
Xpreb preb pre vdda vss clkgen_inv_line

* bottom-plate sampling line, ck or phi2: opens at the falling clk edge, closes with phi2
Xsample sample ckb phi2b vdda vss clkgen_nand2_line

* estimated wire loads across the driver block
Cwire_phi1 phi1 vss 30f
Cwire_phi1b phi1b vss 30f
Cwire_phi1e phi1e vss 30f
Cwire_phi2 phi2 vss 30f
Cwire_phi2b phi2b vss 30f
Cwire_phi2e phi2e vss 30f
Cwire_pre pre vss 15f
Cwire_preb preb vss 15f
Cwire_sample sample vss 20f
Cwire_ck ck vss 5f
Cwire_ckb ckb vss 5f
.ends

.subckt clkgen_inv out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; twice the nmos for a mid-rail trip point
XN out in vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; near minimum, light internal loads
.ends

.subckt clkgen_inv_line out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=2.4u l=0.4u ng=2 m=1 ; drives two gates, a ramp and a pass gate or switch
XN out in vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
.ends

.subckt clkgen_nand2 out a b vdda vss
XPA out a vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; one pmos pulls up, as strong as the inverter
XPB out b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; same as XPA
XNA out a mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; doubled for the two-high stack
XNB mid b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
.ends

.subckt clkgen_nand2_line out a b vdda vss
XPA out a vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=2 m=1 ; drives a complement line through its pass gates and the phase driver
XPB out b vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=2 m=1 ; same as XPA
XNA out a mid vss sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 ; doubled for the two-high stack
XNB mid b vss vss sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 ; same as XNA
.ends

.subckt clkgen_nor3 out a b c vdda vss
XPA mid1 a vdda vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; three-high stack that drives pre and its wire directly
XPB mid2 b mid1 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; same as XPA
XPC out c mid2 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; same as XPA
XNA out a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; pre falls within about a gate delay of ready1
XNB out b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
XNC out c vss vss sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 ; ready1, so pre falls ahead of phi1b and the flip and cs_out pmos
.ends

.subckt clkgen_drive out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=8.0u l=0.4u ng=4 m=1 ; edges of about 1 ns into 100 fF of switch gates through the pass gates
XN out in vss vss sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1 ; half the pmos width for equal edges
.ends

.subckt clkgen_drive_early out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=2 m=1 ; two or three pass gates and their switch gates
XN out in vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; half the pmos width for equal edges
.ends

* the delays are inverting: out is the input delayed and inverted
.subckt clkgen_delay_early in out vdda vss
* one rc ramp and one inverter; a chain of slow inverters took four times the simulation steps
XR in ramp vss rppd w=0.5u l=125u ; 65 kohm, with the cap 10 ns to mid-rail at tt and 5 ns or more at ff, 3.0 V, 85 C
XC ramp vss cap_cmim w=11.3u l=11.3u ; 190 fF, tracks the resistor only loosely, so 7 to 13 ns over the corners
X1 out ramp vdda vss clkgen_inv
.ends

.subckt clkgen_delay_gap in out vdda vss
XR in ramp vss rppd w=0.5u l=231u ; 120 kohm, 17 ns to mid-rail at tt
XC ramp vss cap_cmim w=11.3u l=11.3u ; as in the early delay
X1 out ramp vdda vss clkgen_inv_line ; ready drives three gates, one of them a line nand
.ends
