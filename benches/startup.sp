bias and ota start-up from zero, in either supply order

.param ta=1u td=21u

* supplies, each ramped over 10 us; vddd has no load here until the whole circuit joins
vdda vdda 0 pwl(0 0 {ta} 0 {ta+10u} {vdd})
vddd vddd 0 pwl(0 0 {td} 0 {td+10u} {vddd})
rddd vddd 0 1meg
vcm vcm_src 0 0.6
rcm vcm_src vcm 100

* the ota's own supply runs through a meter so its current can be told from the bias
vmeter vdda vdda_ota 0

xbias vdda 0 vbp vcp vcn vbn bias
xota vcm out out vdda_ota 0 vbp vcp vcn vbn ota
cload out 0 5p

.control

* vdda first with vddd 20 us later, then vddd first with vdda 20 us later
foreach order 1 2
  if $order eq 2
    alterparam ta = 21u
    alterparam td = 1u
    reset
  end
  tran 20n 50u uic

  * the core current is read across its resistor; its settled value at the end is the design current
  let last = length(v(vdda)) - 1
  let level90 = 0.9*v(vdda)[last]
  let core_end = v(xbias.nr)[last]
  let half = core_end/2
  let t90 = -1
  let thalf = -1
  meas tran t90 when v(vdda) = $&level90 rise = 1 > /dev/null
  meas tran thalf when v(xbias.nr) = $&half rise = last > /dev/null

  * without the supply crossing 90% the run cannot be timed at all
  if t90 lt 0
    echo "error: vdda never reaches 90% of its final value; nothing can be timed"
    quit 1
  end

  * the resistor holds 70 to 110 mV when running; below 40 mV the core never started, and
  * above 150 mV the start-up branch has not let go.  Either way the bias is not at its
  * design current by the end of the run, so the start time is at least the whole window
  * after vdda reached 90%: that window is printed, a lower bound that misses the limit
  let window = (time[last] - t90)*1e6
  if (core_end lt 0.04) | (core_end gt 0.15) | (thalf lt 0)
    let core_mv = core_end*1e3
    echo "note: order $order: the beta multiplier is not at its design current at the end (core resistor $&core_mv mV); start time printed as the whole window, $&window us, a lower bound"
    let delay = window
  else
    let delay = (thalf - t90)*1e6
  end
  if delay lt 0
    let delay = 0
  end

  if $order eq 1
    set delay_first = "$&delay"
    let ota_ua = i(vmeter)[last]*1e6
    let bias_ua = -i(vdda)[last]*1e6 - ota_ua
    let core_mv = core_end*1e3
    echo "start_vdda_first_us = $&delay"
    echo "ota_supply_ua = $&ota_ua"
    echo "bias_supply_ua = $&bias_ua"
    echo "core_resistor_mv = $&core_mv"
  else
    set delay_second = "$&delay"
    echo "start_vddd_first_us = $&delay"
  end
end

let worst = $delay_first
let second = $delay_second
if second gt worst
  let worst = second
end
echo "start_us = $&worst"
.endc

.end
