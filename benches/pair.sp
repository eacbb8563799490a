systematic epsilon of the capacitor pair at its plates, by charge sharing through s1 in both orders

* one dac_core with no skew and no mismatch. The bottom plate is held at vss by s* throughout, and
* each order clears both plates, charges one of them to vref, opens every charging gate and closes
* s1. Order a charges C1, order b C2. With Qs the charge that s1 draws from the two plates,
*   C1 v1 + C2 v2 - Qs = (C1 + C2) vs
* in each order, where v1 and v2 are the plates just before s1 closes and vs the shared level.
* Qs is nearly the same in both orders, since vs is, so the difference of the two orders gives
*   x = C2 / (C1 + C2) = (vs_a - vs_b - v1_a + v1_b) / (v2_a - v2_b - v1_a + v1_b)
* and epsilon = (C2 - C1) / (C2 + C1) = 2x - 1, with every load that each plate carries in C1 or C2.
* The plates are read after the charging gates open, so their own charge is in v1 and v2.

* start of each order, gate edge, non-overlap gap, and the phases of an order
.param ta=0.5u tb=4u tr=3n gap=20n tcharge=1u tread=0.5u tshare=1u
* gate line source resistance and wire load
.param rg=300 cg=20f

vdda vdda 0 {vdd}
vref_s vref_s 0 1.8
rvref vref_s vref 100
vcm_s vcm_s 0 0.6
rvcm vcm_s vcm 100

* the flip is off: the bottom-plate end sits at vcm, as the summing node does, and the top-plate end
* at vcm, the lowest output
xdut top1 top2 bot vref vcm vcm c1ref c1refb c1gnd c2ref c2refb c2gnd s1 s1b sstar flip flipb
+ vdda 0 dac_core

* gate lines, each from a source with edges of tr through rg into its wire load; an order begins by
* opening the gnd gate of the plate to be charged, closes its vref gate a gap later, and at the end
* of the charge opens that vref gate and the other plate's gnd gate together
vg_c1gnd g_c1gnd 0 pwl(0 {vdd} {ta} {vdd} {ta+tr} 0 {ta+tcharge+tread+tshare+2*gap} 0
+ {ta+tcharge+tread+tshare+2*gap+tr} {vdd} {tb+tcharge} {vdd} {tb+tcharge+tr} 0
+ {tb+tcharge+tread+tshare+2*gap} 0 {tb+tcharge+tread+tshare+2*gap+tr} {vdd})
vg_c2gnd g_c2gnd 0 pwl(0 {vdd} {ta+tcharge} {vdd} {ta+tcharge+tr} 0 {ta+tcharge+tread+tshare+2*gap} 0
+ {ta+tcharge+tread+tshare+2*gap+tr} {vdd} {tb} {vdd} {tb+tr} 0
+ {tb+tcharge+tread+tshare+2*gap} 0 {tb+tcharge+tread+tshare+2*gap+tr} {vdd})
vg_c1ref g_c1ref 0 pwl(0 0 {ta+gap} 0 {ta+gap+tr} {vdd} {ta+tcharge} {vdd} {ta+tcharge+tr} 0)
vg_c1refb g_c1refb 0 pwl(0 {vdd} {ta+gap} {vdd} {ta+gap+tr} 0 {ta+tcharge} 0 {ta+tcharge+tr} {vdd})
vg_c2ref g_c2ref 0 pwl(0 0 {tb+gap} 0 {tb+gap+tr} {vdd} {tb+tcharge} {vdd} {tb+tcharge+tr} 0)
vg_c2refb g_c2refb 0 pwl(0 {vdd} {tb+gap} {vdd} {tb+gap+tr} 0 {tb+tcharge} 0 {tb+tcharge+tr} {vdd})
vg_s1 g_s1 0 pwl(0 0 {ta+tcharge+tread} 0 {ta+tcharge+tread+tr} {vdd} {ta+tcharge+tread+tshare} {vdd}
+ {ta+tcharge+tread+tshare+tr} 0 {tb+tcharge+tread} 0 {tb+tcharge+tread+tr} {vdd}
+ {tb+tcharge+tread+tshare} {vdd} {tb+tcharge+tread+tshare+tr} 0)
vg_s1b g_s1b 0 pwl(0 {vdd} {ta+tcharge+tread} {vdd} {ta+tcharge+tread+tr} 0 {ta+tcharge+tread+tshare} 0
+ {ta+tcharge+tread+tshare+tr} {vdd} {tb+tcharge+tread} {vdd} {tb+tcharge+tread+tr} 0
+ {tb+tcharge+tread+tshare} 0 {tb+tcharge+tread+tshare+tr} {vdd})
vg_sstar g_sstar 0 {vdd}
vg_flip g_flip 0 0
vg_flipb g_flipb 0 {vdd}

rg_c1gnd g_c1gnd c1gnd {rg}
rg_c2gnd g_c2gnd c2gnd {rg}
rg_c1ref g_c1ref c1ref {rg}
rg_c1refb g_c1refb c1refb {rg}
rg_c2ref g_c2ref c2ref {rg}
rg_c2refb g_c2refb c2refb {rg}
rg_s1 g_s1 s1 {rg}
rg_s1b g_s1b s1b {rg}
rg_sstar g_sstar sstar {rg}
rg_flip g_flip flip {rg}
rg_flipb g_flipb flipb {rg}
cw_c1gnd c1gnd 0 {cg}
cw_c2gnd c2gnd 0 {cg}
cw_c1ref c1ref 0 {cg}
cw_c1refb c1refb 0 {cg}
cw_c2ref c2ref 0 {cg}
cw_c2refb c2refb 0 {cg}
cw_s1 s1 0 {cg}
cw_s1b s1b 0 {cg}
cw_sstar sstar 0 {cg}
cw_flip flip 0 {cg}
cw_flipb flipb 0 {cg}

* read marks: each rise of mark reads the plates, a gap before s1 closes and a gap before it opens
vmark mark 0 pwl(0 0 {ta+tcharge+tread-gap} 0 {ta+tcharge+tread-gap+tr} 1 {ta+tcharge+tread} 1
+ {ta+tcharge+tread+tr} 0 {ta+tcharge+tread+tshare-gap} 0 {ta+tcharge+tread+tshare-gap+tr} 1
+ {ta+tcharge+tread+tshare} 1 {ta+tcharge+tread+tshare+tr} 0 {tb+tcharge+tread-gap} 0
+ {tb+tcharge+tread-gap+tr} 1 {tb+tcharge+tread} 1 {tb+tcharge+tread+tr} 0
+ {tb+tcharge+tread+tshare-gap} 0 {tb+tcharge+tread+tshare-gap+tr} 1 {tb+tcharge+tread+tshare} 1
+ {tb+tcharge+tread+tshare+tr} 0)
rmark mark 0 1meg

* tighter than the project's reltol, since epsilon is a small difference of two shared levels
.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18
.control
tran 1n 7u 0 2n

* the four reads; a measure that fails leaves its vector undefined, and ngspice reports an error
meas tran v1_a find v(top1) when v(mark)=0.5 rise=1
meas tran v2_a find v(top2) when v(mark)=0.5 rise=1
meas tran s1_a find v(top1) when v(mark)=0.5 rise=2
meas tran s2_a find v(top2) when v(mark)=0.5 rise=2
meas tran bot_a find v(bot) when v(mark)=0.5 rise=2
meas tran vref_v find v(vref) when v(mark)=0.5 rise=1
meas tran v1_b find v(top1) when v(mark)=0.5 rise=3
meas tran v2_b find v(top2) when v(mark)=0.5 rise=3
meas tran s1_b find v(top1) when v(mark)=0.5 rise=4
meas tran s2_b find v(top2) when v(mark)=0.5 rise=4
meas tran bot_b find v(bot) when v(mark)=0.5 rise=4
if length(v1_a) + length(v2_a) + length(v1_b) + length(v2_b) + length(s1_a) + length(s2_a) + length(s1_b) + length(s2_b) + length(bot_a) + length(bot_b) + length(vref_v) ne 11
  echo "error: a plate reading is missing"
  quit 1
end

* the charged plate must be near vref and the other near vss, s1 must have joined the plates, and
* s* must have held the bottom plate
let charged_low = v1_a
if v2_b lt charged_low
  let charged_low = v2_b
end
let cleared_high = abs(v2_a)
if abs(v1_b) gt cleared_high
  let cleared_high = abs(v1_b)
end
let joined = abs(s1_a - s2_a)
if abs(s1_b - s2_b) gt joined
  let joined = abs(s1_b - s2_b)
end
let bottom = abs(bot_a)
if abs(bot_b) gt bottom
  let bottom = abs(bot_b)
end
if (charged_low lt 0.9*vref_v) | (cleared_high gt 0.1*vref_v) | (joined gt 1e-6) | (bottom gt 1e-6)
  echo "error: the plates did not follow the sequence: charged plate at $&charged_low V, cleared plate within $&cleared_high V of vss, shared plates $&joined V apart, bottom plate $&bottom V from vss"
  quit 1
end

let vs_a = (s1_a + s2_a)/2
let vs_b = (s1_b + s2_b)/2
let x = (vs_a - vs_b - v1_a + v1_b)/(v2_a - v2_b - v1_a + v1_b)
let eps_pct = (2*x - 1)*100
let eps_abs_pct = abs(eps_pct)
* the level that s1's own charge moved the shared plates by, the same in both orders
let shift_a = vs_a - ((1 - x)*v1_a + x*v2_a)
let shift_b = vs_b - ((1 - x)*v1_b + x*v2_b)
let s1_shift_mv = (shift_a + shift_b)/2*1e3
let single_pct = (1 - 2*vs_a/v1_a)*100
echo "pair_epsilon_pct = $&eps_pct"
echo "pair_epsilon_abs_pct = $&eps_abs_pct"
echo "s1_shift_mv = $&s1_shift_mv"
echo "charged_plate_v = $&charged_low"
echo "order_a_only_epsilon_pct = $&single_pct"
.endc

.end
