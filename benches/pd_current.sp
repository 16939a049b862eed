* ---------------------------------------------------------------------------
* pd_current.sp  Supply current of the follower switched off, EN at 0.3 V
* ---------------------------------------------------------------------------
* The follower runs at mid-supply, then EN falls to the highest off level.
* The current is averaged over the last 10 us of 55 us off, once the held
* lines and the bias have settled. The split by path is the pd_paths
* bench's, on the schematic.
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
* EN at 1.08 V, the lowest on level, falls to 0.3 V, the highest off level
VEN     EN   0    PWL(0 1.08 5u 1.08 5.01u 0.3)
VMID    MID  0    {vdd/2}
VSRC    SRC  0    {vdd/2}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save i(vsup) i(ven) v(xdut.pd) v(xdut.xbias.nr)
tran 20n 60u 0 200n

* The bias ran before EN fell
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=3u to=5u
meas tran pd_v find v(xdut.pd) at=60u

* Supply current off, and EN's own current, from the sources
meas tran idd avg i(vsup) from=50u to=60u
meas tran ien avg i(ven) from=50u to=60u
let idd_na = -1e9*idd
let en_na  = -1e9*ien
print idd_na en_na
.endc
.end
