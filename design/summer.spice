* summing capacitors cs and cf with their gates and the output preset

.subckt summer sum vout vcm vref csa csb cfa cfb cs_out cs_outb cs_cmr cs_cml
+ cs_sum cf_in cf_out cf_outb cf_rst pre preb vdda vss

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
xncso csa cs_out vout vss sg13_hv_nmos w=2u l=0.45u
xpcso csa cs_outb vout vdda sg13_hv_pmos w=6u l=0.4u

* cs right plate to vcm, released early on phi1e
xncsr csb cs_cmr vcm vss sg13_hv_nmos w=2u l=0.45u

* cs left plate to vcm in h2 and h4
xncsl csa cs_cml vcm vss sg13_hv_nmos w=2u l=0.45u

* cs right plate to the summing node, nmos alone at vcm
xncss csb cs_sum sum vss sg13_hv_nmos w=2u l=0.45u

* cf input plate to the summing node
xncfi cfa cf_in sum vss sg13_hv_nmos w=2u l=0.45u

* cf output plate to vout, in the hold loop, so 1 kohm or less
xncfo cfb cf_out vout vss sg13_hv_nmos w=2u l=0.45u
xpcfo cfb cf_outb vout vdda sg13_hv_pmos w=6u l=0.4u

* cf reset, both plates to vcm in h1
xncra cfa cf_rst vcm vss sg13_hv_nmos w=1u l=0.45u
xncrb cfb cf_rst vcm vss sg13_hv_nmos w=1u l=0.45u

* output preset to vref, 5 pF to move within the 10 ns gap
xnpo vout pre vref vss sg13_hv_nmos w=4u l=0.45u
xppo vout preb vref vdda sg13_hv_pmos w=12u l=0.4u

* cs left plate preset
xnpc csa pre vref vss sg13_hv_nmos w=2u l=0.45u
xppc csa preb vref vdda sg13_hv_pmos w=6u l=0.4u

* estimated plate and wire loads
cwcsa csa vss 35f
cwcsb csb vss 30f
cwcfa cfa vss 30f
cwcfb cfb vss 35f
cwsum sum vss 50f
cwout vout vss 50f
.ends summer
