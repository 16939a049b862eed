* ---------------------------------------------------------------------------
* startup.sp  Bias start-up after a supply ramp, in two EN orders
* ---------------------------------------------------------------------------
* Two pairs of followers share the ramp. One pair has EN on throughout.
* The other has EN at 0 V through the ramp and raised at 1.1 ms, the
* order of a real power-up, in which the bias starts from rest. Each pair
* is read 200 us after its last event, and the figures are the worse of
* the two.
.include ../cells/rropamp.spice

.param vdd=3.3

* Supply, inputs and load reference all ramp together from 0 V
VSUP    VDD   0     DC {vdd}     PWL(0 0 1m {vdd})
VMID    MID   0     DC {vdd/2}   PWL(0 0 1m {vdd/2})
VLOW    SRCL  0     DC {0.3*vdd} PWL(0 0 1m {0.3*vdd})
VHIGH   SRCH  0     DC {0.7*vdd} PWL(0 0 1m {0.7*vdd})

* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08
* EN raised in 1 ns after the ramp; its DC value serves the operating point
VLATE   ENL   0     DC 1.08      PWL(0 0 1.1m 0 1.100001m 1.08)

* ===========================================================================
* EN on through the ramp
* ===========================================================================
RSRCL   SRCL  INPL  1k
XLOW    VDD   0     INPL  OUTL  OUTL  EN   rropamp
RLOADL  OUTL  MID   10k
CLOADL  OUTL  0     10p

RSRCH   SRCH  INPH  1k
XHIGH   VDD   0     INPH  OUTH  OUTH  EN   rropamp
RLOADH  OUTH  MID   10k
CLOADH  OUTH  0     10p

* ===========================================================================
* EN raised after the ramp
* ===========================================================================
RSRCLL  SRCL  INPLL 1k
XLATEL  VDD   0     INPLL OUTLL OUTLL ENL  rropamp
RLOADLL OUTLL MID   10k
CLOADLL OUTLL 0     10p

RSRCLH  SRCH  INPLH 1k
XLATEH  VDD   0     INPLH OUTLH OUTLH ENL  rropamp
RLOADLH OUTLH MID   10k
CLOADLH OUTLH 0     10p

.control
* Loop voltage across XR1 at full supply, each follower's reference. The
* vector is made before op, so it outlives the op plot.
let nr_op = vector(4)
op
let nr_op[0] = v(xlow.xbias.nr)
let nr_op[1] = v(xhigh.xbias.nr)
let nr_op[2] = v(xlatel.xbias.nr)
let nr_op[3] = v(xlateh.xbias.nr)
let loop_op_mv = 1000*minimum(nr_op)
print loop_op_mv

save v(outl) v(outh) v(outll) v(outlh) v(srcl) v(srch)
+ v(xlow.xbias.nr)   v(xlow.xbias.ng)   v(xlow.xbias.su)
+ v(xhigh.xbias.nr)  v(xhigh.xbias.ng)  v(xhigh.xbias.su)
+ v(xlatel.xbias.nr) v(xlatel.xbias.ng) v(xlatel.xbias.su)
+ v(xlateh.xbias.nr) v(xlateh.xbias.ng) v(xlateh.xbias.su)
* The largest step is 0.2 us. At 0.5 us the ramp stalled at PD, and at
* 0.25 us the copy with the planted start-up fault stalled at ff_hot, -40 C,
* on 'timestep too small' at a follower's input (0.76 ms, VDD 2.5 V) while
* its waveforms up to there are smooth; both stalls are the solver's.
tran 0.2u 1.3m 0 0.2u

* Injector gate below its source, so positive while it is off
let gap_low   = v(xlow.xbias.ng)   - v(xlow.xbias.su)
let gap_high  = v(xhigh.xbias.ng)  - v(xhigh.xbias.su)
let gap_lowl  = v(xlatel.xbias.ng) - v(xlatel.xbias.su)
let gap_highl = v(xlateh.xbias.ng) - v(xlateh.xbias.su)

* EN on: 200 us after the end of the ramp
meas tran src_low       find v(srcl)             at=1.2m
meas tran src_high      find v(srch)             at=1.2m
meas tran out_low       find v(outl)             at=1.2m
meas tran out_high      find v(outh)             at=1.2m
meas tran nr_low        find v(xlow.xbias.nr)    at=1.2m
meas tran nr_high       find v(xhigh.xbias.nr)   at=1.2m
meas tran injector_low  find gap_low             at=1.2m
meas tran injector_high find gap_high            at=1.2m

* EN after the ramp: 200 us after EN rises
meas tran late_src_low       find v(srcl)              at=1.3m
meas tran late_src_high      find v(srch)              at=1.3m
meas tran late_out_low       find v(outll)             at=1.3m
meas tran late_out_high      find v(outlh)             at=1.3m
meas tran late_nr_low        find v(xlatel.xbias.nr)   at=1.3m
meas tran late_nr_high       find v(xlateh.xbias.nr)   at=1.3m
meas tran late_injector_low  find gap_lowl             at=1.3m
meas tran late_injector_high find gap_highl            at=1.3m

* Worse follower of each case
let error_low             = 1000*abs(out_low - src_low)
let error_high            = 1000*abs(out_high - src_high)
let ramp_error_mv         = (error_low + error_high + abs(error_low - error_high))/2
let loop_error_low        = 100*abs(nr_low/nr_op[0] - 1)
let loop_error_high       = 100*abs(nr_high/nr_op[1] - 1)
let ramp_loop_error_pct   = (loop_error_low + loop_error_high + abs(loop_error_low - loop_error_high))/2
let ramp_injector_off_v   = (injector_low + injector_high - abs(injector_low - injector_high))/2

let late_error_low        = 1000*abs(late_out_low - late_src_low)
let late_error_high       = 1000*abs(late_out_high - late_src_high)
let late_error_mv         = (late_error_low + late_error_high + abs(late_error_low - late_error_high))/2
let late_loop_error_low   = 100*abs(late_nr_low/nr_op[2] - 1)
let late_loop_error_high  = 100*abs(late_nr_high/nr_op[3] - 1)
let late_loop_error_pct   = (late_loop_error_low + late_loop_error_high
+                           + abs(late_loop_error_low - late_loop_error_high))/2
let late_injector_off_v   = (late_injector_low + late_injector_high - abs(late_injector_low - late_injector_high))/2
print ramp_error_mv ramp_loop_error_pct ramp_injector_off_v late_error_mv late_loop_error_pct late_injector_off_v

* Worse case
let error_mv        = (ramp_error_mv + late_error_mv + abs(ramp_error_mv - late_error_mv))/2
let loop_error_pct  = (ramp_loop_error_pct + late_loop_error_pct + abs(ramp_loop_error_pct - late_loop_error_pct))/2
let injector_off_v  = (ramp_injector_off_v + late_injector_off_v - abs(ramp_injector_off_v - late_injector_off_v))/2
let ramp_loop_mv    = 1000*(nr_low + nr_high - abs(nr_low - nr_high))/2
let late_loop_mv    = 1000*(late_nr_low + late_nr_high - abs(late_nr_low - late_nr_high))/2
let loop_mv         = (ramp_loop_mv + late_loop_mv - abs(ramp_loop_mv - late_loop_mv))/2
print error_mv loop_error_pct injector_off_v loop_mv
.endc
.end
