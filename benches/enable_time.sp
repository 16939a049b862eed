* ---------------------------------------------------------------------------
* enable_time.sp  Follower settling after EN steps from 0 to 1.08 V
* ---------------------------------------------------------------------------
* Two followers, at 0.3 VDD and 0.7 VDD, run on, then EN falls to 0 V at
* 2 us and the outputs go to mid-supply with the load. After 43 us off,
* about as long as the off-current benches wait, EN steps back. The
* enable time is the time from the step until the output stays
* within 1 mV of its value at 85 us, 40 us later, the worse of the two. The
* operating point is taken on, where it converges at every corner; with
* both amplifiers off it did not at ff_hot (design failures, note 22).
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD   0     {vdd}
* EN at 1.08 V, the lowest on level, falls to 0 V and steps back in 1 ns
VEN     EN    0     PWL(0 1.08 2u 1.08 2.001u 0 45u 0 45.001u 1.08)
VMID    MID   0     {vdd/2}
VLOW    SRCL  0     {0.3*vdd}
VHIGH   SRCH  0     {0.7*vdd}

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
save v(outl) v(outh) v(srcl) v(srch) v(mid) v(vdd) v(xlow.xbias.nr) v(xhigh.xbias.nr)
tran 5n 85u 0 20n

* Off before the step at the load's mid-supply, following the inputs at the end
meas tran middle find v(mid) at=44u
meas tran off_low_v find v(outl) at=44u
meas tran off_high_v find v(outh) at=44u
meas tran input_low find v(srcl) at=85u
meas tran input_high find v(srch) at=85u
meas tran final_low find v(outl) at=85u
meas tran final_high find v(outh) at=85u
let off_low_mv    = 1000*abs(off_low_v - middle)
let off_high_mv   = 1000*abs(off_high_v - middle)
let track_low_mv  = 1000*abs(final_low - input_low)
let track_high_mv = 1000*abs(final_high - input_high)

* Last time each output is 1 mV from its final value. The deviation is
* forced above 1 mV up to the step, so an output that never moves crosses
* just after it.
let dev_low  = 1000*abs(v(outl) - final_low) + 2*(time le 45u)
let dev_high = 1000*abs(v(outh) - final_high) + 2*(time le 45u)
meas tran last_low when dev_low=1 cross=LAST from=40u
meas tran last_high when dev_high=1 cross=LAST from=40u

* A follower not off before the step, or not within 10 mV of its input at
* the end, reads the whole 40 us window
let ok_low       = (off_low_mv lt 10)*(track_low_mv lt 10)
let ok_high      = (off_high_mv lt 10)*(track_high_mv lt 10)
let time_low_us  = ok_low*1e6*(last_low - 45u) + (1 - ok_low)*40
let time_high_us = ok_high*1e6*(last_high - 45u) + (1 - ok_high)*40
let time_us      = (time_low_us + time_high_us + abs(time_low_us - time_high_us))/2

* Both bias loops run after the step
let loop_now = 1000*(v(xlow.xbias.nr) + v(xhigh.xbias.nr))
meas tran loop_sum avg loop_now from=80u to=85u
let loop_mv  = loop_sum/2

print off_low_mv off_high_mv track_low_mv track_high_mv time_low_us time_high_us time_us loop_mv
.endc
.end
