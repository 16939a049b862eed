* ---------------------------------------------------------------------------
* thd.sp  Follower distortion on a 2.6 Vpp 10 kHz sine
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} 1.3 10k)
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out) v(xdut.xbias.nr)
tran 8n 1.1m 0 8n

* One period to settle, ten analysed by the post script for THD+N on an 8 ns grid
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=100u to=1.1m
linearize v(out)
wrdata follower.txt v(out)
.endc
.end
