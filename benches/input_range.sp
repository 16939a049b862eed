* ---------------------------------------------------------------------------
* input_range.sp  Follower driven 0.3 V beyond each rail
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3 step=0.005
.csparam supply={vdd}
.csparam step={step}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    DC {vdd/2}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
let bottom  = -0.3
let top     = supply + 0.3
let middle  = supply/2
let down    = -step

op
let loop_mv = 1000*v(xdut.xbias.nr)
print loop_mv

* Rising input
* Reversal is the largest fall of the output below its highest value so far,
* counted from mid-supply up. The sweep starts below VSS so that a state
* latched at the other rail is carried along.
dc vsrc $&bottom $&top $&step
let source = v(src)
let rising = v(out)
let points = length(rising)
let peak   = -1000
let worst  = 0
let index  = 0
while index < points
  if source[index] >= middle
    if rising[index] > peak
      let peak = rising[index]
    end
    if peak - rising[index] > worst
      let worst = peak - rising[index]
    end
  end
  let index = index + 1
end
let reversal_high_mv = 1000*worst
let out_top_v        = rising[points - 1]
let top_gap_v        = supply - out_top_v

* Common-mode range, the span about mid-supply where the follower error is within 10 mV
let error = abs(v(out) - v(src))
meas dc error_middle_v find error at=$&middle
meas dc cm_low_v  when error=0.01 fall=last from=$&bottom to=$&middle
meas dc cm_high_v when error=0.01 rise=1    from=$&middle to=$&top
print reversal_high_mv out_top_v top_gap_v

* Falling input, the same from mid-supply down
dc vsrc $&top $&bottom $&down
let source  = v(src)
let falling = v(out)
let points  = length(falling)
let lowest  = 1000
let worst   = 0
let index   = 0
while index < points
  if source[index] <= middle
    if falling[index] < lowest
      let lowest = falling[index]
    end
    if falling[index] - lowest > worst
      let worst = falling[index] - lowest
    end
  end
  let index = index + 1
end
let reversal_low_mv = 1000*worst
let out_bottom_v    = falling[points - 1]
print reversal_low_mv out_bottom_v
.endc
.end
