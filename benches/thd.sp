* ---------------------------------------------------------------------------
* thd.sp  Follower distortion on a 2.6 Vpp 10 kHz sine
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} 1.3 10k)
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out) @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids]
tran 50n 500u 0 50n

* Three periods to settle, two analysed by the post script on a 50 ns grid
let loop_now = 1e6*abs(@n.xdut.xbias.xmp1.nsg13_hv_pmos[ids])
meas tran loop_ua avg loop_now from=300u to=500u
linearize v(out)
wrdata follower.txt v(out)
.endc
.end
