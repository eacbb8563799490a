ota loop gain in the summing integrator's configurations

* supplies and references
vdda vdda 0 {vdd}
vref vref_src 0 1.8
rref vref_src vref 100
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

xbias vdda 0 vbp vcp vcn vbn bias

* hold: cf across the ota through its two gates
xota_hold vcm sum_hold ox_hold vdda 0 vbp vcp vcn vbn ota
vinj_hold vout_hold ox_hold dc 0 ac 0
iinj_hold 0 ox_hold dc 0 ac 0
xsum_hold sum_hold vout_hold vcm vref csa_hold csb_hold cfa_hold cfb_hold
+ 0 vdda 0 0 0 vdda vdda 0 0 0 vdda 0 vdda 0 summer
xdac1_hold t11_hold t12_hold b1_hold vref vout_hold sum_hold 0 vdda 0 0 vdda 0
+ 0 vdda vdda 0 vdda vdda 0 dac_core
xdac2_hold t21_hold t22_hold b2_hold vref vout_hold sum_hold 0 vdda 0 0 vdda 0
+ 0 vdda vdda 0 vdda vdda 0 dac_core
cload_hold vout_hold 0 5p

* h1 and h3: dac pair flipped between vout and sum, cs sampling vout against vcm, cf cut off and reset
xota_flip vcm sum_flip ox_flip vdda 0 vbp vcp vcn vbn ota
vinj_flip vout_flip ox_flip dc 0 ac 0
iinj_flip 0 ox_flip dc 0 ac 0
xsum_flip sum_flip vout_flip vcm vref csa_flip csb_flip cfa_flip cfb_flip
+ vdda 0 vdda 0 0 0 0 vdda vdda 0 vdda 0 vdda 0 summer
xdac1_flip t11_flip t12_flip b1_flip vref vout_flip sum_flip 0 vdda 0 0 vdda 0
+ 0 vdda 0 vdda 0 vdda 0 dac_core
xdac2_flip t21_flip t22_flip b2_flip vref vout_flip sum_flip 0 vdda 0 0 vdda 0
+ 0 vdda vdda 0 vdda vdda 0 dac_core
cload_flip vout_flip 0 5p

* h2 and h4: cs from vcm onto sum, cf across
xota_xfer vcm sum_xfer ox_xfer vdda 0 vbp vcp vcn vbn ota
vinj_xfer vout_xfer ox_xfer dc 0 ac 0
iinj_xfer 0 ox_xfer dc 0 ac 0
xsum_xfer sum_xfer vout_xfer vcm vref csa_xfer csb_xfer cfa_xfer cfb_xfer
+ 0 vdda 0 vdda vdda vdda vdda 0 0 0 vdda 0 vdda 0 summer
xdac1_xfer t11_xfer t12_xfer b1_xfer vref vout_xfer sum_xfer 0 vdda 0 0 vdda 0
+ 0 vdda vdda 0 vdda vdda 0 dac_core
xdac2_xfer t21_xfer t22_xfer b2_xfer vref vout_xfer sum_xfer 0 vdda 0 0 vdda 0
+ 0 vdda vdda 0 vdda vdda 0 dac_core
cload_xfer vout_xfer 0 5p

* the summing node has no dc path in any configuration, so a 1 GH choke with 0.9 V in series
* holds vout at 1.5 V for the operating point; from 10 Hz up it is 20 times the 5 pF it bridges
vfix_hold vout_hold fix_hold 0.9
lfix_hold fix_hold sum_hold 1g
vfix_flip vout_flip fix_flip 0.9
lfix_flip fix_flip sum_flip 1g
vfix_xfer vout_xfer fix_xfer 0.9
lfix_xfer fix_xfer sum_xfer 1g

* the open gates leave plates without a dc path, which makes the operating point singular;
* 1 Tohm from every node is enough and stays far above every impedance measured here
.options rshunt=1e12

* open loop at 0.6, 1.5 and 2.4 V out
* each ota closes a weak loop, 1/100 of its output's distance from its level back to its
* inverting input, so the output sits near its level and the gain follows from the closed loop.
* a dc sweep of the open loop stepped the output by over half a volt per point above 100 dB, and stopped
* at ss with bcs passives
vgain inp_gain vcm dc 0 ac 0
xota_06 inp_gain inn_06 out_06 vdda 0 vbp vcp vcn vbn ota
efb_06 inn_06 vcm out_06 lev_06 10m
vlev_06 lev_06 0 0.6
cload_06 out_06 0 5p
xota_15 inp_gain inn_15 out_15 vdda 0 vbp vcp vcn vbn ota
efb_15 inn_15 vcm out_15 lev_15 10m
vlev_15 lev_15 0 1.5
cload_15 out_15 0 5p
xota_24 inp_gain inn_24 out_24 vdda 0 vbp vcp vcn vbn ota
efb_24 inn_24 vcm out_24 lev_24 10m
vlev_24 lev_24 0 2.4
cload_24 out_24 0 5p

.control

* open-loop gain
op
let level_06 = v(out_06)
let level_15 = v(out_15)
let level_24 = v(out_24)
alter vgain acmag = 1
ac lin 1 1 1
* closed-loop gain g = a/(1 + a/100), so a = g/(1 - g/100)
let g06 = mag(v(out_06)/(1 - v(out_06)/100))
let g15 = mag(v(out_15)/(1 - v(out_15)/100))
let g24 = mag(v(out_24)/(1 - v(out_24)/100))
alter vgain acmag = 0

* voltage injection
alter vinj_hold acmag = 1
alter vinj_flip acmag = 1
alter vinj_xfer acmag = 1
ac dec 40 1 1g
let tv_hold = -v(ox_hold)/v(vout_hold)
let tv_flip = -v(ox_flip)/v(vout_flip)
let tv_xfer = -v(ox_xfer)/v(vout_xfer)

* current injection
alter vinj_hold acmag = 0
alter vinj_flip acmag = 0
alter vinj_xfer acmag = 0
alter iinj_hold acmag = 1
alter iinj_flip acmag = 1
alter iinj_xfer acmag = 1
ac dec 40 1 1g
let ti_hold = (1 + i(vinj_hold))/(-i(vinj_hold))
let ti_flip = (1 + i(vinj_flip))/(-i(vinj_flip))
let ti_xfer = (1 + i(vinj_xfer))/(-i(vinj_xfer))

* loop gain, tian's combination of both injections
let t_hold = (ac2.tv_hold*ti_hold - 1)/(ac2.tv_hold + ti_hold + 2)
let t_flip = (ac2.tv_flip*ti_flip - 1)/(ac2.tv_flip + ti_flip + 2)
let t_xfer = (ac2.tv_xfer*ti_xfer - 1)/(ac2.tv_xfer + ti_xfer + 2)
let db_hold = db(t_hold)
let db_flip = db(t_flip)
let db_xfer = db(t_xfer)
let ph_hold = 180 + 180/pi*cph(t_hold)
let ph_flip = 180 + 180/pi*cph(t_flip)
let ph_xfer = 180 + 180/pi*cph(t_xfer)

let ugf_hold = -1
let ugf_flip = -1
let ugf_xfer = -1
let pm_hold = -1
let pm_flip = -1
let pm_xfer = -1
let lf_hold = -1
let lf_flip = -1
let lf_xfer = -1
meas ac ugf_hold when db_hold = 0 fall = 1 > /dev/null
meas ac ugf_flip when db_flip = 0 fall = 1 > /dev/null
meas ac ugf_xfer when db_xfer = 0 fall = 1 > /dev/null
meas ac pm_hold find ph_hold at = ugf_hold > /dev/null
meas ac pm_flip find ph_flip at = ugf_flip > /dev/null
meas ac pm_xfer find ph_xfer at = ugf_xfer > /dev/null
meas ac lf_hold find db_hold at = 10 > /dev/null
meas ac lf_flip find db_flip at = 10 > /dev/null
meas ac lf_xfer find db_xfer at = 10 > /dev/null

* every figure needs every measure
let ok = (ugf_hold gt 0) & (ugf_flip gt 0) & (ugf_xfer gt 0)
let ok = ok & (pm_hold gt 0) & (pm_flip gt 0) & (pm_xfer gt 0)
let ok = ok & (lf_hold gt 0) & (lf_flip gt 0) & (lf_xfer gt 0)
let ok = ok & (ac1.g06 gt 0) & (ac1.g15 gt 0) & (ac1.g24 gt 0)
* each open-loop output must sit at its level
let ok = ok & (abs(op1.level_06 - 0.6) lt 10m) & (abs(op1.level_15 - 1.5) lt 10m) & (abs(op1.level_24 - 2.4) lt 10m)
if ok eq 0
  echo "error: a loop or gain measure is missing"
  quit 1
end

let pm = pm_hold
if pm_flip lt pm
  let pm = pm_flip
end
if pm_xfer lt pm
  let pm = pm_xfer
end
let gmin = ac1.g06
if ac1.g15 lt gmin
  let gmin = ac1.g15
end
if ac1.g24 lt gmin
  let gmin = ac1.g24
end
let ugf_hold_mhz = ugf_hold/1e6
let ugf_flip_mhz = ugf_flip/1e6
let ugf_xfer_mhz = ugf_xfer/1e6
let gain_min_db = 20*log10(gmin)
let gain_06_db = 20*log10(ac1.g06)
let gain_15_db = 20*log10(ac1.g15)
let gain_24_db = 20*log10(ac1.g24)

echo "phase_margin_deg = $&pm"
echo "pm_hold_deg = $&pm_hold"
echo "pm_h1_deg = $&pm_flip"
echo "pm_h2_deg = $&pm_xfer"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_h1_mhz = $&ugf_flip_mhz"
echo "ugf_h2_mhz = $&ugf_xfer_mhz"
echo "loop_gain_hold_db = $&lf_hold"
echo "loop_gain_h1_db = $&lf_flip"
echo "loop_gain_h2_db = $&lf_xfer"
echo "gain_06_db = $&gain_06_db"
echo "gain_15_db = $&gain_15_db"
echo "gain_24_db = $&gain_24_db"
echo "gain_min_db = $&gain_min_db"
.endc

.end
