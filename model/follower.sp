* ---------------------------------------------------------------------------
* follower.sp  Follower on a 2.6 Vpp 10 kHz sine, for THD+N
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. One period
* settles and ten are analysed on an 8 ns grid, fine enough to hold a ring
* at tens of megahertz.
.include dut.spice

VSUP    VDD  0    {vdd}
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} 1.3 10k)
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out)
tran 8n 1.1m 0 8n
linearize v(out)
wrdata follower.txt v(out)
.endc
.end
