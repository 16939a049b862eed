* ---------------------------------------------------------------------------
* pd_leakage.sp  Output current of the follower switched off, OUT forced
* ---------------------------------------------------------------------------
* On a shared ADC input the enabled buffer holds the node anywhere between
* the rails. Two followers, each with its output forced 0.1 V from one rail
* and its input at the same voltage, run on, then EN falls to 0.3 V. The
* forcing source's current is averaged over the last 10 us of 55 us off.
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD   0     {vdd}
* EN at 1.08 V, the lowest on level, falls to 0.3 V, the highest off level
VEN     EN    0     PWL(0 1.08 5u 1.08 5.01u 0.3)

* Output forced to 0.1 V
VSRCL   SRCL  0     0.1
RSRCL   SRCL  INPL  1k
XLOW    VDD   0     INPL  OUTL  OUTL  EN  rropamp
VOUTL   OUTL  0     0.1

* Output forced to VDD - 0.1 V
VSRCH   SRCH  0     {vdd-0.1}
RSRCH   SRCH  INPH  1k
XHIGH   VDD   0     INPH  OUTH  OUTH  EN  rropamp
VOUTH   OUTH  0     {vdd-0.1}

.control
save i(voutl) i(vouth) v(xlow.pd) v(xhigh.pd) v(xlow.xbias.nr) v(xhigh.xbias.nr)
tran 20n 60u 0 200n

* Both bias loops ran before EN fell
let loop_now = 1000*(v(xlow.xbias.nr) + v(xhigh.xbias.nr))
meas tran loop_sum avg loop_now from=3u to=5u
let loop_mv = loop_sum/2
meas tran pd_low_v find v(xlow.pd) at=60u
meas tran pd_high_v find v(xhigh.pd) at=60u

meas tran out_low avg i(voutl) from=50u to=60u
meas tran out_high avg i(vouth) from=50u to=60u
let leak_low_na  = 1e9*abs(out_low)
let leak_high_na = 1e9*abs(out_high)
let leakage_na   = (leak_low_na + leak_high_na + abs(leak_low_na - leak_high_na))/2
print loop_mv leak_low_na leak_high_na leakage_na
.endc
.end
