* ---------------------------------------------------------------------------
* dc_error.sp  Follower DC error over an input of 0 V to VDD
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3 step=0.01
.csparam supply={vdd}
.csparam step={step}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    {vdd/2}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(src) v(out) v(xdut.xbias.nr)
dc vsrc 0 $&supply $&step

let error_mv = 1000*(v(out) - v(src))
let size     = abs(error_mv)
let loop_mv  = 1000*v(xdut.xbias.nr)
let top      = supply - 0.15
let middle   = supply/2

* Figures at mid-supply, 0.15 V from each rail and worst between them
meas dc error_mid_mv  find error_mv at=$&middle
meas dc error_low_mv  find error_mv at=0.15
meas dc error_high_mv find error_mv at=$&top
meas dc worst_mv      max size from=0.15 to=$&top
meas dc loop_min_mv   min loop_mv
meas dc loop_max_mv   max loop_mv

* Curve file
let input_v = v(src)
setscale input_v
set wr_singlescale
set wr_vecnames
wrdata dc_error.txt error_mv
.endc
.end
