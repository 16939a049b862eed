* ---------------------------------------------------------------------------
* stability.sp  Follower loop gain and phase margin
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3 cm_side=0
.param vcm={cm_side < 0 ? 0.15 : (cm_side > 0 ? vdd-0.15 : vdd/2)}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    DC {vcm}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  INN  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

* Voltage injection between the low-impedance output and the gate of INN
VINJ    INN  OUT  DC 0 AC 1

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
let out_v   = v(out)
print loop_mv out_v

ac dec 40 1k 1G
let loop     = -v(out)/v(inn)
let loop_db  = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let pm_deg = 180 + phase_at_ugf
let loop_ugf_mhz = loop_ugf_hz/1e6
print pm_deg loop_ugf_mhz
.endc
.end
