* ---------------------------------------------------------------------------
* enable.sp  Follower enable time and supply current off
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. EN runs as
* in the enable time bench: two followers at 0.3 VDD and 0.7 VDD run on, EN
* falls to 0 V at 2 us and steps back to 1.08 V at 45 us. The supply
* current off is averaged over the last 10 us of the 43 us off, once the
* held lines have settled. The enable time is read as in that bench, and
* the half time is the time from the step until each output has come half
* way from its level off to its final value.
.include dut.spice
.csparam supply={vdd}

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
save v(outl) v(outh) i(vsup)
tran 5n 85u 0 20n

* Both followers on before EN falls and at the end
meas tran on_low_v find v(outl) at=2u
meas tran on_high_v find v(outh) at=2u
meas tran final_low find v(outl) at=85u
meas tran final_high find v(outh) at=85u
let follow_low_mv  = 1000*(final_low - 0.3*supply)
let follow_high_mv = 1000*(final_high - 0.7*supply)
let before_low_mv  = 1000*(on_low_v - 0.3*supply)
let before_high_mv = 1000*(on_high_v - 0.7*supply)
print follow_low_mv follow_high_mv before_low_mv before_high_mv

* Off, the load holds both outputs at mid-supply
meas tran off_low_v find v(outl) at=44u
meas tran off_high_v find v(outh) at=44u
let off_low_mv  = 1000*(off_low_v - supply/2)
let off_high_mv = 1000*(off_high_v - supply/2)
print off_low_mv off_high_mv

* Supply current on, before EN falls and at the end
meas tran idd_before avg i(vsup) from=1u to=2u
meas tran idd_after avg i(vsup) from=80u to=85u
let on_before_ua = -1e6*idd_before
let on_after_ua  = -1e6*idd_after
print on_before_ua on_after_ua

* Supply current of one amplifier off
meas tran idd_off avg i(vsup) from=35u to=45u
let off_current_na = -1e9*idd_off/2
print off_current_na

* Last time each output is 1 mV from its final value
let dev_low  = 1000*abs(v(outl) - final_low)
let dev_high = 1000*abs(v(outh) - final_high)
meas tran last_low when dev_low=1 cross=LAST from=45u
meas tran last_high when dev_high=1 cross=LAST from=45u
let enable_low_us  = 1e6*(last_low - 45u)
let enable_high_us = 1e6*(last_high - 45u)
print enable_low_us enable_high_us

* Half way from off to the final value
let half_low_v  = (off_low_v + final_low)/2
let half_high_v = (off_high_v + final_high)/2
meas tran half_low_s when v(outl)=$&half_low_v cross=1 from=45u
meas tran half_high_s when v(outh)=$&half_high_v cross=1 from=45u
let half_low_us  = 1e6*(half_low_s - 45u)
let half_high_us = 1e6*(half_high_s - 45u)
print half_low_us half_high_us
.endc
.end
