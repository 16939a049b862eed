* ---------------------------------------------------------------------------
* step.sp  Follower slew of the transistors or of the fitted model
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. The large
* step is the one of the step bench, 0.5 V to 2.8 V and back.
.include dut.spice

.param low=0.5 high=2.8 edge=1n

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    PWL(0 {low} 2e-6 {low} {2e-6+edge} {high} 12e-6 {high} {12e-6+edge} {low} 22e-6 {low})
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out)
tran 1n 22u 0 2n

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
.endc
.end
