* summing capacitors cs and cf with their gates and the output preset

.subckt summer sum vout vcm vref csa csb cfa cfb cs_out cs_outb cs_cmr cs_cml
+ cs_sum cf_in cf_out cf_outb cf_rst pre preb cs_pre vdda vss

* cs, four 1.25 pF units; thin top plate on csb, the plate that meets the summing node
xcsa csb csa cap_cmim w=28.87u l=28.87u
xcsb csb csa cap_cmim w=28.87u l=28.87u
xcsc csb csa cap_cmim w=28.87u l=28.87u
xcsd csb csa cap_cmim w=28.87u l=28.87u

* cf, same units as cs so that cs/cf tracks
xcfa cfa cfb cap_cmim w=28.87u l=28.87u
xcfb cfa cfb cap_cmim w=28.87u l=28.87u
xcfc cfa cfb cap_cmim w=28.87u l=28.87u
xcfd cfa cfb cap_cmim w=28.87u l=28.87u

* cs samples vout in h1 and h3, left plate over 0.6 to 2.4 V
* with the preset, h1 of code 0 takes cs from 1.2 V to 0; at half this width the sample was 0.9 LSB
* short at ss_hot. a wider branch passes more ota noise onto cs
xncso csa cs_out vout vss sg13_hv_nmos w=4u l=0.45u
xpcso csa cs_outb vout vdda sg13_hv_pmos w=12u l=0.4u

* cs right plate to vcm, released early on phi1e
xncsr csb cs_cmr vcm vss sg13_hv_nmos w=4u l=0.45u

* cs right plate held at vcm during the preset, so that cs starts h1 and h3 near vref - vcm
xncsp csb cs_pre vcm vss sg13_hv_nmos w=4u l=0.45u ; with xnpc, 1.02 of the 1.2 V within the preset at ss_hot

* cs left plate to vcm in h2 and h4
xncsl csa cs_cml vcm vss sg13_hv_nmos w=3u l=0.45u ; half the width of xncss, so that csb dips at most 0.75 V under vcm in h4

* cs right plate to the summing node, nmos alone at vcm
xncss csb cs_sum sum vss sg13_hv_nmos w=6u l=0.45u ; 2 um with xncsl at 2 um left the h4 transfer 1 LSB short at ss_hot

* cf input plate to the summing node
* its noise is in the held output's loop, but at 16 um 1365 came out 1.5 LSB high at tt
xncfi cfa cf_in sum vss sg13_hv_nmos w=2u l=0.45u

* cf output plate to vout, in the hold loop, so 1 kohm or less
* at four times this width the held vout moved by 0.13 LSB where the h1 enables reach the drivers
xncfo cfb cf_out vout vss sg13_hv_nmos w=2u l=0.45u
xpcfo cfb cf_outb vout vdda sg13_hv_pmos w=6u l=0.4u

* cf reset, both plates to vcm in h1
* 1 um gates left 1.9 mV of a 1.8 V output at ss_hot; at 4 um the time constant is 7 ns there.
* both ends sit at vcm, so their channel charge is the same at every code
xncra cfa cf_rst vcm vss sg13_hv_nmos w=4u l=0.45u
xncrb cfb cf_rst vcm vss sg13_hv_nmos w=4u l=0.45u

* output preset to vref, 5 pF to move within the 10 ns gap
xnpo vout pre vref vss sg13_hv_nmos w=4u l=0.45u
xppo vout preb vref vdda sg13_hv_pmos w=12u l=0.4u

* cs left plate preset, as wide as the output preset
xnpc csa pre vref vss sg13_hv_nmos w=4u l=0.45u
xppc csa preb vref vdda sg13_hv_pmos w=12u l=0.4u

* estimated plate and wire loads
cwcsa csa vss 35f
cwcsb csb vss 30f
cwcfa cfa vss 30f
cwcfb cfb vss 35f
cwsum sum vss 50f
cwout vout vss 50f
.ends summer
