measures printed at full precision from a known ramp

* 1.234567891234 V at 1 us, so the ramp is 0.617283945617 V at 0.5 us
vramp ramp 0 pwl(0 0 1u 1.234567891234)
rload ramp 0 1k
