* ---------------------------------------------------------------------------
* startup.sp  Bias start-up on a 1 ms supply ramp
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3


* Supply, inputs and load reference all ramp together from 0 V
VSUP    VDD   0     DC {vdd}     PWL(0 0 1m {vdd})
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08
VMID    MID   0     DC {vdd/2}   PWL(0 0 1m {vdd/2})
VLOW    SRCL  0     DC {0.3*vdd} PWL(0 0 1m {0.3*vdd})
VHIGH   SRCH  0     DC {0.7*vdd} PWL(0 0 1m {0.7*vdd})

* Follower at 0.3 VDD
RSRCL   SRCL  INPL  1k
XLOW    VDD   0     INPL  OUTL  OUTL  EN  rropamp
RLOADL  OUTL  MID   10k
CLOADL  OUTL  0     10p

* Follower at 0.7 VDD
RSRCH   SRCH  INPH  1k
XHIGH   VDD   0     INPH  OUTH  OUTH  EN  rropamp
RLOADH  OUTH  MID   10k
CLOADH  OUTH  0     10p

.control
* Operating point at full supply, the reference for the ramped run
let loop_op = vector(2)
op
let loop_op[0] = abs(@n.xlow.xbias.xmp1.nsg13_hv_pmos[ids])
let loop_op[1] = abs(@n.xhigh.xbias.xmp1.nsg13_hv_pmos[ids])

save v(outl) v(outh) v(srcl) v(srch)
+ @n.xlow.xbias.xmp1.nsg13_hv_pmos[ids]   @n.xhigh.xbias.xmp1.nsg13_hv_pmos[ids]
+ @n.xlow.xbias.xmsu.nsg13_hv_nmos[ids]  @n.xhigh.xbias.xmsu.nsg13_hv_nmos[ids]
tran 0.25u 1.2m 0 0.25u

* Every figure is taken 200 us after the end of the ramp
meas tran out_low     find v(outl) at=1.2m
meas tran out_high    find v(outh) at=1.2m
meas tran src_low     find v(srcl) at=1.2m
meas tran src_high    find v(srch) at=1.2m
meas tran loop_low    find @n.xlow.xbias.xmp1.nsg13_hv_pmos[ids]   at=1.2m
meas tran loop_high   find @n.xhigh.xbias.xmp1.nsg13_hv_pmos[ids]  at=1.2m
meas tran start_low   find @n.xlow.xbias.xmsu.nsg13_hv_nmos[ids]  at=1.2m
meas tran start_high  find @n.xhigh.xbias.xmsu.nsg13_hv_nmos[ids] at=1.2m

let error_low         = 1000*abs(out_low - src_low)
let error_high        = 1000*abs(out_high - src_high)
let error_mv          = (error_low + error_high + abs(error_low - error_high))/2
let loop_error_low    = 100*abs(abs(loop_low)/loop_op[0] - 1)
let loop_error_high   = 100*abs(abs(loop_high)/loop_op[1] - 1)
let loop_error_pct    = (loop_error_low + loop_error_high + abs(loop_error_low - loop_error_high))/2
let share_low         = 100*abs(start_low/loop_low)
let share_high        = 100*abs(start_high/loop_high)
let branch_share_pct  = (share_low + share_high + abs(share_low - share_high))/2
let loop_ua           = 1e6*abs(loop_low)
print error_low error_high error_mv loop_error_pct branch_share_pct loop_ua
.endc
.end
