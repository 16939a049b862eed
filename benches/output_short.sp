* ---------------------------------------------------------------------------
* output_short.sp  Follower output held at a rail, limited output current
* ---------------------------------------------------------------------------
.include ../cells/rropamp.spice

.param vdd=3.3

* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08

* source case
* OUT is held at VSS and the input starts there, so the operating point is
* found near balance, and the step at 2 us drives the output pair into its
* limit.
VSUPS   VDDS  0     {vdd}
VSRCS   SRCS  0     PWL(0 0 2u 0 2.001u {0.7*vdd})
RSRCS   SRCS  INPS  1k
XSOURCE VDDS  0     INPS  OUTS  OUTS  EN  rropamp
VOUTS   OUTS  0     0

* sink case
VSUPK   VDDK  0     {vdd}
VSRCK   SRCK  0     PWL(0 {vdd} 2u {vdd} 2.001u {0.3*vdd})
RSRCK   SRCK  INPK  1k
XSINK   VDDK  0     INPK  OUTK  OUTK  EN  rropamp
VOUTK   OUTK  0     {vdd}

.control
save i(vouts) i(voutk) i(vsups) i(vsupk) v(xsource.xbias.nr) v(xsink.xbias.nr)
tran 2n 12u 0 5n

* output current, settled and peak
meas tran source_a avg i(vouts) from=8u to=12u
meas tran sink_a avg i(voutk) from=8u to=12u
meas tran source_peak_a max i(vouts) from=2u to=12u
meas tran sink_peak_a min i(voutk) from=2u to=12u
let source_ma      = 1e3*source_a
let sink_ma        = -1e3*sink_a
let source_peak_ma = 1e3*source_peak_a
let sink_peak_ma   = -1e3*sink_peak_a
let current_ma     = (source_ma + sink_ma + abs(source_ma - sink_ma))/2

* supply current of each case
meas tran idd_source_a avg i(vsups) from=8u to=12u
meas tran idd_sink_a avg i(vsupk) from=8u to=12u
let idd_source_ma = -1e3*idd_source_a
let idd_sink_ma   = -1e3*idd_sink_a

* Both bias loops run: the drop across each loop resistor
meas tran bias_source_v avg v(xsource.xbias.nr) from=8u to=12u
meas tran bias_sink_v avg v(xsink.xbias.nr) from=8u to=12u
let bias_source_mv = 1e3*bias_source_v
let bias_sink_mv   = 1e3*bias_sink_v

* An amplifier that does not drive each case's current the right way,
* past 0.5 mA, prints no figure.
let driven = (source_ma gt 0.5)*(sink_ma gt 0.5)
print bias_source_mv bias_sink_mv
if driven
  print source_ma sink_ma current_ma source_peak_ma sink_peak_ma idd_source_ma idd_sink_ma
else
  echo Error: the follower did not drive its held output past 0.5 mA in both cases
end
.endc
.end
