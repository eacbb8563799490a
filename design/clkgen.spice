.subckt clkgen clk phi1 phi1b phi1e phi2 phi2b phi2e pre vdda vss

* clock input buffer
Xclk_bar clkb clk vdda vss clkgen_inv
Xclk_buf ck clkb vdda vss clkgen_inv
Xck_bar ckb ck vdda vss clkgen_inv

* early-edge delay
Xck_delay ck ckdelay vdda vss clkgen_delay_early
Xckb_delay ckb ckbdelay vdda vss clkgen_delay_early

* non-overlap feedback
Xphi1_delay phi1 phi1delay vdda vss clkgen_delay_gap
Xphi2_delay phi2 phi2delay vdda vss clkgen_delay_gap
Xready1 ready1 phi2 phi2delay vdda vss clkgen_nor2
Xready2 ready2 phi1 phi1delay vdda vss clkgen_nor2

* phase gates
Xgate1e gate1e ck ready1 vdda vss clkgen_nand2
Xgate1 gate1 ckdelay ready1 vdda vss clkgen_nand2
Xgate2e gate2e ckb ready2 vdda vss clkgen_nand2
Xgate2 gate2 ckbdelay ready2 vdda vss clkgen_nand2

* phase outputs; phi1 and phi2 also inverted, for the latches
Xphi1e phi1e gate1e vdda vss clkgen_drive
Xphi1 phi1 gate1 vdda vss clkgen_drive
Xphi1_bar phi1_mid gate1 vdda vss clkgen_inv
Xphi1b phi1b phi1_mid vdda vss clkgen_drive
Xphi2e phi2e gate2e vdda vss clkgen_drive
Xphi2 phi2 gate2 vdda vss clkgen_drive
Xphi2_bar phi2_mid gate2 vdda vss clkgen_inv
Xphi2b phi2b phi2_mid vdda vss clkgen_drive

* preset window
* pre is taken straight from ready1 in one stage, so that it falls before phi1 can rise
Xpre pre ckb phi2 ready1 vdda vss clkgen_nor3

* estimated wire loads across the driver block
Cwire_phi1 phi1 vss 30f
Cwire_phi1b phi1b vss 30f
Cwire_phi1e phi1e vss 30f
Cwire_phi2 phi2 vss 30f
Cwire_phi2b phi2b vss 30f
Cwire_phi2e phi2e vss 30f
Cwire_pre pre vss 15f
.ends

.subckt clkgen_inv out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; twice the nmos for a mid-rail trip point
XN out in vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; near minimum, light internal loads
.ends

.subckt clkgen_nand2 out a b vdda vss
XPA out a vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; one pmos pulls up, as strong as the inverter
XPB out b vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1 ; same as XPA
XNA out a mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; doubled for the two-high stack
XNB mid b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
.ends

.subckt clkgen_nor2 out a b vdda vss
XPA mid a vdda vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; doubled for the two-high stack
XPB out b mid vdda sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 ; same as XPA
XNA out a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; one nmos pulls down, as the inverter
XNB out b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 ; same as XNA
.ends

.subckt clkgen_nor3 out a b c vdda vss
XPA mid1 a vdda vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; three-high stack that drives pre and its wire directly
XPB mid2 b mid1 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; same as XPA
XPC out c mid2 vdda sg13_hv_pmos w=3.6u l=0.4u ng=1 m=1 ; same as XPA
XNA out a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; pre falls within about a gate delay of ready1
XNB out b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
XNC out c vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 ; same as XNA
.ends

.subckt clkgen_drive out in vdda vss
XP out in vdda vdda sg13_hv_pmos w=4.0u l=0.4u ng=2 m=1 ; edges of about 1 ns into the driver gates and 30 fF of wire
XN out in vss vss sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1 ; half the pmos width for equal edges
.ends

.subckt clkgen_delay_early in out vdda vss
* one rc ramp and two inverters; a chain of slow inverters took four times the simulation steps
XR in ramp vss rppd w=0.5u l=115u ; 60 kohm, with the cap 9 ns to mid-rail at tt
XC ramp vss cap_cmim w=11.3u l=11.3u ; 190 fF, tracks the resistor only loosely, so 7 to 13 ns over the corners
X1 n1 ramp vdda vss clkgen_inv
X2 out n1 vdda vss clkgen_inv
.ends

.subckt clkgen_delay_gap in out vdda vss
XR in ramp vss rppd w=0.5u l=231u ; 120 kohm, 17 ns to mid-rail at tt
XC ramp vss cap_cmim w=11.3u l=11.3u ; as in the early delay
X1 n1 ramp vdda vss clkgen_inv
X2 out n1 vdda vss clkgen_inv
.ends
