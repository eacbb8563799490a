athel_ctrl co-simulated in Icarus converting y = 477 into kit buffers

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/ctrl_cosim.inc

.param vddd = 1.2
.options method=gear reltol=1e-4

vddd vddd 0 {vddd}

* stimulus through 50 ohm with 2 ns edges, strobe edge at 2.75 us
vclk clk_source 0 pulse(0 {vddd} 250n 2n 2n 248n 500n)
vrst rst_source 0 pwl(0 0 1.1u 0 1.102u {vddd})
vstrobe strobe_source 0 pwl(0 0 2.45u 0 2.452u {vddd} 2.95u {vddd} 2.952u 0)
rclk clk_source clk 50
rrst rst_source rst_n 50
rstrobe strobe_source strobe 50

* y = 477 = 0001 1101 1101, so a reversed bus reads 3000
vhigh y_one 0 {vddd}
ry0 y_one y0 50
ry1 0 y1 50
ry2 y_one y2 50
ry3 y_one y3 50
ry4 y_one y4 50
ry5 0 y5 50
ry6 y_one y6 50
ry7 y_one y7 50
ry8 y_one y8 50
ry9 0 y9 50
ry10 0 y10 50
ry11 0 y11 50

* each enable and the phase clock drive a kit buffer at transistor level and a 20 fF line
xb0 e0 ctl0 vddd 0 sg13g2_buf_1
xb1 e1 ctl1 vddd 0 sg13g2_buf_1
xb2 e2 ctl2 vddd 0 sg13g2_buf_1
xb3 e3 ctl3 vddd 0 sg13g2_buf_1
xb4 e4 ctl4 vddd 0 sg13g2_buf_1
xb5 e5 ctl5 vddd 0 sg13g2_buf_1
xb6 e6 ctl6 vddd 0 sg13g2_buf_1
xb7 e7 ctl7 vddd 0 sg13g2_buf_1
xb8 e8 ctl8 vddd 0 sg13g2_buf_1
xb9 e9 ctl9 vddd 0 sg13g2_buf_1
xb10 e10 ctl10 vddd 0 sg13g2_buf_1
xb11 e11 ctl11 vddd 0 sg13g2_buf_1
xb12 e12 ctl12 vddd 0 sg13g2_buf_1
xb13 e13 pclk vddd 0 sg13g2_buf_1
ce0 e0 0 20f
ce1 e1 0 20f
ce2 e2 0 20f
ce3 e3 0 20f
ce4 e4 0 20f
ce5 e5 0 20f
ce6 e6 0 20f
ce7 e7 0 20f
ce8 e8 0 20f
ce9 e9 0 20f
ce10 e10 0 20f
ce11 e11 0 20f
ce12 e12 0 20f
ce13 e13 0 20f

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
save e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13
tran 1n 12.7u
echo "first rise of each enable (13 is the phase clock), in cycles from the strobe edge (phi1 class launch half a cycle early)"
let k = 0
while k < 14
  let rise_time = -1
  meas tran rise_time when v(e$&k)=0.6 rise=1
  let cycle_from_strobe = (rise_time - 2.75e-6) / 500e-9
  echo "enable $&k rises at cycle $&cycle_from_strobe"
  let k = k + 1
end
.endc

.end
