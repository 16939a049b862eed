* ---------------------------------------------------------------------------
* follower.sp  Follower on a 2.6 Vpp sine, for THD+N
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd and
* thd_frequency. One period settles and ten are analysed on a grid of
* 12,500 points a period (8 ns at 10 kHz), fine enough to hold a ring at tens
* of megahertz.
.include dut.spice
.csparam frequency={thd_frequency}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} 1.3 {thd_frequency})
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out)
let sample = 1/(12500*frequency)
let stop = 11/frequency
tran $&sample $&stop 0 $&sample
linearize v(out)
wrdata follower.txt v(out)
.endc
.end
