* ---------------------------------------------------------------------------
* short.sp  Follower output held at each rail, for the current limit
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. As in the
* output short bench, one follower sources into OUT held at VSS with its
* input at 0.7 VDD, the other sinks from OUT held at VDD with its input at
* 0.3 VDD. Each case has its own supply, so its current is read alone.
.include dut.spice
.csparam supply={vdd}

* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08

* Output held at VSS, sourcing
VSUPL   VDDL  0     {vdd}
VSRCL   SRCL  0     {0.7*vdd}
RSRCL   SRCL  INPL  1k
XLOW    VDDL  0     INPL  OUTL  OUTL  EN  rropamp
VOUTL   OUTL  0     0

* Output held at VDD, sinking
VSUPH   VDDH  0     {vdd}
VSRCH   SRCH  0     {0.3*vdd}
RSRCH   SRCH  INPH  1k
XHIGH   VDDH  0     INPH  OUTH  OUTH  EN  rropamp
VOUTH   OUTH  0     {vdd}

.control
save i(voutl) i(vouth) i(vsupl) i(vsuph)
tran 20n 20u 0 50n
meas tran source avg i(voutl) from=15u to=20u
meas tran sink avg i(vouth) from=15u to=20u
meas tran idd_low avg i(vsupl) from=15u to=20u
meas tran idd_high avg i(vsuph) from=15u to=20u
let source_ma      = 1e3*source
let sink_ma        = -1e3*sink
let idd_source_ma  = -1e3*idd_low
let idd_sink_ma    = -1e3*idd_high
print source_ma sink_ma idd_source_ma idd_sink_ma
.endc
.end
