* ---------------------------------------------------------------------------
* stability_shared.sp  Follower loop gain with two disabled twins on OUT
* ---------------------------------------------------------------------------
* At most three buffers share one ADC input, so the follower being read
* carries two twins held off with EN at 0 V, each with its Miller halves
* and drain junctions. The twins read 0.3 VDD and 0.7 VDD. The loop gain
* is taken as in the stability bench.
.include ../cells/rropamp.spice

.param vdd=3.3 cm_side=0
.param vcm={cm_side < 0 ? 0.15 : (cm_side > 0 ? vdd-0.15 : vdd/2)}

VSUP    VDD   0     {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08
VOFF    ENOFF 0     0
VMID    MID   0     {vdd/2}
VSRC    SRC   0     DC {vcm}
RSRC    SRC   INP   1k
XDUT    VDD   0     INP   INN   OUT   EN     rropamp
RLOAD   OUT   MID   10k
CLOAD   OUT   0     10p

* Disabled twins, followers on the same output
VSRCA   SRCA  0     DC {0.3*vdd}
RSRCA   SRCA  INPA  1k
XTWINA  VDD   0     INPA  OUT   OUT   ENOFF  rropamp
VSRCB   SRCB  0     DC {0.7*vdd}
RSRCB   SRCB  INPB  1k
XTWINB  VDD   0     INPB  OUT   OUT   ENOFF  rropamp

* Voltage injection between the low-impedance output and the gate of INN
VINJ    INN   OUT   DC 0 AC 1

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
let twin_a  = 1000*v(xtwina.xbias.nr)
let twin_b  = 1000*v(xtwinb.xbias.nr)
let twin_mv = (twin_a + twin_b + abs(twin_a - twin_b))/2
let out_v   = v(out)
print loop_mv twin_mv out_v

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
