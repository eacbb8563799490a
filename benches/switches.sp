hv switch on-resistance per unit width and the ota's slewing current and transconductance

* switches of 1 um held 10 mV across at each level, gates fully on, bulks as in the design
.param dv=10m
vdda vdda 0 {vdd}

vs_n06 s_n06 0 {0.6 - dv/2}
vd_n06 d_n06 0 {0.6 + dv/2}
xn06 d_n06 vdda s_n06 0 sg13_hv_nmos w=1u l=0.45u
vs_n18 s_n18 0 {1.8 - dv/2}
vd_n18 d_n18 0 {1.8 + dv/2}
xn18 d_n18 vdda s_n18 0 sg13_hv_nmos w=1u l=0.45u
vs_n24 s_n24 0 {2.4 - dv/2}
vd_n24 d_n24 0 {2.4 + dv/2}
xn24 d_n24 vdda s_n24 0 sg13_hv_nmos w=1u l=0.45u

vs_p06 s_p06 0 {0.6 + dv/2}
vd_p06 d_p06 0 {0.6 - dv/2}
xp06 d_p06 0 s_p06 vdda sg13_hv_pmos w=1u l=0.4u
vs_p18 s_p18 0 {1.8 + dv/2}
vd_p18 d_p18 0 {1.8 - dv/2}
xp18 d_p18 0 s_p18 vdda sg13_hv_pmos w=1u l=0.4u
vs_p24 s_p24 0 {2.4 + dv/2}
vd_p24 d_p24 0 {2.4 - dv/2}
xp24 d_p24 0 s_p24 vdda sg13_hv_pmos w=1u l=0.4u

* cf reset pair, two 1 um nmos in series through vcm, with the plate voltage of cf across them;
* the plate between them finds its own level
vreset_cm vreset_cm 0 0.6
xreset_a vreset_cm vdda reset_a 0 sg13_hv_nmos w=1u l=0.45u
xreset_b reset_b vdda vreset_cm 0 sg13_hv_nmos w=1u l=0.45u
vreset reset_b reset_a 1.8

* ota with its own bias, output held at 0.6, 1.5 and 2.4 V, inputs at vcm
vcm vcm 0 0.6
xbias vdda 0 vbp vcp vcn vbn bias
vin inp vcm dc 0 ac 1
xota_06 inp vcm out_06 vdda 0 vbp vcp vcn vbn ota
vout_06 out_06 0 0.6
xota_15 inp vcm out_15 vdda 0 vbp vcp vcn vbn ota
vout_15 out_15 0 1.5
xota_24 inp vcm out_24 vdda 0 vbp vcp vcn vbn ota
vout_24 out_24 0 2.4

* the tail's current is read from a copy of it with its drain on the tail node
xtail_copy d_copy vbp vdda vdda sg13_hv_pmos w=10u l=1u m=29
etail_copy e_copy 0 xota_15.tail 0 1
vtail_copy d_copy e_copy 0

.control
op
let r_n06 = (v(d_n06) - v(s_n06))/(-i(vd_n06))
let r_n18 = (v(d_n18) - v(s_n18))/(-i(vd_n18))
let r_n24 = (v(d_n24) - v(s_n24))/(-i(vd_n24))
let r_p06 = (v(s_p06) - v(d_p06))/i(vd_p06)
let r_p18 = (v(s_p18) - v(d_p18))/i(vd_p18)
let r_p24 = (v(s_p24) - v(d_p24))/i(vd_p24)
let tail = i(vtail_copy)
let offset_06 = i(vout_06)
let offset_15 = i(vout_15)
let offset_24 = i(vout_24)

* a switch that conducts backwards or not at all has no on-resistance to report
let ok = (r_n06 gt 0) & (r_n18 gt 0) & (r_p18 gt 0) & (r_p24 gt 0) & (tail gt 0)
if ok eq 0
  echo "error: a switch or the tail copy carries no forward current"
  quit 1
end

* nmos at 2.4 V and pmos at 0.6 V are nearly off, so they print in Mohm um to stay readable
let nmos_06_kohm_um = r_n06/1e3
let nmos_18_kohm_um = r_n18/1e3
let nmos_24_mohm_um = r_n24/1e6
let pmos_06_mohm_um = r_p06/1e6
let pmos_18_kohm_um = r_p18/1e3
let pmos_24_kohm_um = r_p24/1e3
let tail_ua = tail*1e6
echo "nmos_06_kohm_um = $&nmos_06_kohm_um"
echo "nmos_18_kohm_um = $&nmos_18_kohm_um"
echo "nmos_24_mohm_um = $&nmos_24_mohm_um"
echo "pmos_06_mohm_um = $&pmos_06_mohm_um"
echo "pmos_18_kohm_um = $&pmos_18_kohm_um"
echo "pmos_24_kohm_um = $&pmos_24_kohm_um"
echo "tail_ua = $&tail_ua"

* output currents with the inputs equal, each far below the tail where the ota is balanced
let offset_06_ua = offset_06*1e6
let offset_15_ua = offset_15*1e6
let offset_24_ua = offset_24*1e6
echo "offset_06_ua = $&offset_06_ua"
echo "offset_15_ua = $&offset_15_ua"
echo "offset_24_ua = $&offset_24_ua"

* reset pair current at 0.3 to 1.8 V across
dc vreset 0.3 1.8 0.3
if length(i(vreset)) ne 6
  echo "error: the reset sweep has not six points"
  quit 1
end
let reset_03_ua = -i(vreset)[0]*1e6
let reset_06_ua = -i(vreset)[1]*1e6
let reset_09_ua = -i(vreset)[2]*1e6
let reset_12_ua = -i(vreset)[3]*1e6
let reset_15_ua = -i(vreset)[4]*1e6
let reset_18_ua = -i(vreset)[5]*1e6
echo "reset_03_ua = $&reset_03_ua"
echo "reset_06_ua = $&reset_06_ua"
echo "reset_09_ua = $&reset_09_ua"
echo "reset_12_ua = $&reset_12_ua"
echo "reset_15_ua = $&reset_15_ua"
echo "reset_18_ua = $&reset_18_ua"

* short-circuit transconductance at 100 khz, far below the folding-node poles
ac lin 1 100k 100k
let gm_06 = mag(i(vout_06))
let gm_15 = mag(i(vout_15))
let gm_24 = mag(i(vout_24))
let gm_06_ms = gm_06*1e3
let gm_15_ms = gm_15*1e3
let gm_24_ms = gm_24*1e3
echo "gm_06_ms = $&gm_06_ms"
echo "gm_15_ms = $&gm_15_ms"
echo "gm_24_ms = $&gm_24_ms"
.endc

.end
