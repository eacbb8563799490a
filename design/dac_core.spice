* serial two-capacitor dac with compensating switching and bottom-plate switch s*

.subckt dac_core top1 top2 bot vref vout sum c1ref c1refb c1gnd c2ref c2refb c2gnd
+ s1 s1b sstar flip flipb vdda vss

* c1, four 0.75 pF units; metal5 plate on the top node, where its parasitic only adds to c1
xc1a bot top1 cap_cmim w=22.36u l=22.36u
xc1b bot top1 cap_cmim w=22.36u l=22.36u
xc1c bot top1 cap_cmim w=22.36u l=22.36u
xc1d bot top1 cap_cmim w=22.36u l=22.36u

* c2
xc2a bot top2 cap_cmim w=22.36u l=22.36u
xc2b bot top2 cap_cmim w=22.36u l=22.36u
xc2c bot top2 cap_cmim w=22.36u l=22.36u
xc2d bot top2 cap_cmim w=22.36u l=22.36u

* charging gates to vref, pmos wide for 1.5 kohm at 1.8 V at ss_cold
xn1r top1 c1ref vref vss sg13_hv_nmos w=2u l=0.45u
xp1r top1 c1refb vref vdda sg13_hv_pmos w=6u l=0.4u
xn2r top2 c2ref vref vss sg13_hv_nmos w=2u l=0.45u
xp2r top2 c2refb vref vdda sg13_hv_pmos w=6u l=0.4u

* charging gates to vss, nmos alone at 0 V; narrow so that s* holds the bottom plate when both close on charged plates
xn1g top1 c1gnd vss vss sg13_hv_nmos w=0.5u l=0.45u
xn2g top2 c2gnd vss vss sg13_hv_nmos w=0.5u l=0.45u

* s1, charge sharing; its channel charge splits evenly between equal plates
xns1 top1 s1 top2 vss sg13_hv_nmos w=1u l=0.45u
xps1 top1 s1b top2 vdda sg13_hv_pmos w=3u l=0.4u

* s*, common bottom plate to vss; both ends at 0 V, so its charge is the same every step
xnst bot sstar vss vss sg13_hv_nmos w=4u l=0.45u

* flip, bottom plate to the summing node at vcm
xnfb bot flip sum vss sg13_hv_nmos w=2u l=0.45u

* flip, top plates to vout over 0.6 to 2.4 V; in the integrator loop, so 1 kohm or less
xnf1 top1 flip vout vss sg13_hv_nmos w=2u l=0.45u
xpf1 top1 flipb vout vdda sg13_hv_pmos w=6u l=0.4u
xnf2 top2 flip vout vss sg13_hv_nmos w=2u l=0.45u
xpf2 top2 flipb vout vdda sg13_hv_pmos w=6u l=0.4u

.ends dac_core
