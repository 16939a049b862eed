* ---------------------------------------------------------------------------
* track.sp  Follower error on a 2.6 Vpp 100 kHz sine
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} 1.3 100k)
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(src) v(out) v(xdut.xbias.nr)
tran 10n 30u 0 10n

* Third period, after the start-up transient has died away
let error = 1000*abs(v(out) - v(src))
meas tran error_mv max error from=20u to=30u
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=20u to=30u
.endc
.end
