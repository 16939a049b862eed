* ---------------------------------------------------------------------------
* step.sp  Follower slew and settling on input steps
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

* Large step 0.5 V to 2.8 V and back, then a 1 V step about mid-supply
.param low=0.5 high=2.8 small=1 edge=1n
.param small_low={vdd/2 - small/2} small_high={vdd/2 + small/2}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    PWL(0 {low} 2e-6 {low} {2e-6+edge} {high} 12e-6 {high} {12e-6+edge} {low}
+                     22e-6 {low} {22e-6+edge} {small_low} 32e-6 {small_low} {32e-6+edge} {small_high}
+                     42e-6 {small_high} {42e-6+edge} {small_low} 52e-6 {small_low})
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(src) v(out) v(xdut.xbias.nr)
tran 1n 52u 0 2n

* Slew, 10 % to 90 % of the large step
meas tran large_low_v    find v(out) at=1.99u
meas tran large_high_v   find v(out) at=11.99u
let level_10 = large_low_v + 0.1*(large_high_v - large_low_v)
let level_90 = large_low_v + 0.9*(large_high_v - large_low_v)
meas tran rise_start_s   when v(out)=$&level_10 rise=1 from=2u  to=12u
meas tran rise_end_s     when v(out)=$&level_90 rise=1 from=2u  to=12u
meas tran fall_start_s   when v(out)=$&level_90 fall=1 from=12u to=22u
meas tran fall_end_s     when v(out)=$&level_10 fall=1 from=12u to=22u
let slew_rise_v_per_us = 0.8e-6*(large_high_v - large_low_v)/(rise_end_s - rise_start_s)
let slew_fall_v_per_us = 0.8e-6*(large_high_v - large_low_v)/(fall_end_s - fall_start_s)
print slew_rise_v_per_us slew_fall_v_per_us

* Settling of the small step to 1 mV of the value at the end of its hold
meas tran small_before_v find v(out) at=31.99u
meas tran small_after_v  find v(out) at=41.99u
let rise_error = abs(v(out) - small_after_v)
let fall_error = abs(v(out) - small_before_v)
meas tran rise_settled_s when rise_error=1m cross=last from=32u to=42u
meas tran fall_settled_s when fall_error=1m cross=last from=42u to=52u
let settle_rise_ns = 1e9*(rise_settled_s - 32u)
let settle_fall_ns = 1e9*(fall_settled_s - 42u)
let settling_ns    = (settle_rise_ns + settle_fall_ns + abs(settle_rise_ns - settle_fall_ns))/2
print settle_rise_ns settle_fall_ns settling_ns

let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=1u to=2u

* Waveform for the step plot, columns time, v(src) and v(out) under a header line
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(out)
.endc
.end
