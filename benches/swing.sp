* ---------------------------------------------------------------------------
* swing.sp  Follower output driven into each rail
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    PWL(0 {vdd/2} 5u {vdd/2} 6u 0 30u 0 31u {vdd} 55u {vdd})
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out) v(vdd) v(xdut.xbias.nr)
tran 20n 55u 0 50n
meas tran low_v find v(out) at=29u
meas tran out_high_v find v(out) at=54u
let high_gap_v = v(vdd)[0] - out_high_v
print high_gap_v
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv find loop_now at=4u
.endc
.end
