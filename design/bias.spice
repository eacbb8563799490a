* beta multiplier on rppd with start-up, and the ota's bias voltages

.subckt bias vdda vss vbp vcp vcn vbn

* core, 5 uA per branch at tt; the 8x side runs near weak inversion, so the current
* follows temperature and keeps 0.72 of its typical value at ss_cold
xmp1 nd vbp vdda vdda sg13_hv_pmos w=10u l=1u
xmp2 vbp vbp vdda vdda sg13_hv_pmos w=10u l=1u
xmn1 nd nd vss vss sg13_hv_nmos w=20u l=2u
xmn2 vbp nd nr vss sg13_hv_nmos w=20u l=2u m=8
xrb nr vss vss rppd w=1u l=71u

* start-up
* the pull-up is long so that it draws about 0.6 uA, and the sense device is wide so that it
* holds sx near vss against it once the core runs; the injector only has to tip the core
xsup sx vss vdda vdda sg13_hv_pmos w=0.5u l=80u
xsus sx nd vss vss sg13_hv_nmos w=10u l=1u
xsui vbp sx nd vss sg13_hv_nmos w=1u l=1u

* sink bias, one sink unit over 35 times the sink degeneration
xmpn vbn vbp vdda vdda sg13_hv_pmos w=10u l=1u
xmnn vbn vbn sn vss sg13_hv_nmos w=16u l=2u
xrn sn vss vss rppd w=1u l=122.5u

* nmos cascode bias, a dense replica on 0.3 V so that the sinks stay saturated at vout 0.6 V
xmpc vcn vbp vdda vdda sg13_hv_pmos w=10u l=1u
xmnc vcn vcn sc vss sg13_hv_nmos w=2u l=1u
xrc sc vss vss rppd w=1u l=235u

* pmos cascode bias, a dense replica hung 0.3 V below vdda
xnnp vcp vbn snp vss sg13_hv_nmos w=16u l=2u
xrnp snp vss vss rppd w=1u l=122.5u
xmpp vcp vcp sp vdda sg13_hv_pmos w=2u l=0.5u
xrp vdda sp vss rppd w=1u l=220u

* estimated wire loads, the bias lines run to the ota
cwvbp vbp vss 40f
cwvcp vcp vss 40f
cwvcn vcn vss 40f
cwvbn vbn vss 40f
cwnd nd vss 5f

.ends bias
