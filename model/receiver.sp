* ---------------------------------------------------------------------------
* receiver.sp  EN receiver switch levels on a slow ramp
* ---------------------------------------------------------------------------
* dut.spice in the working folder holds the transistor netlist and sets vdd.
* EN rises from 0 V to 1.2 V over 0.5 ms and falls back over the next
* 0.5 ms. Each switch level is the EN voltage at which PD crosses VDD/2.
.include dut.spice
.csparam supply={vdd}

VSUP    VDD   0     {vdd}
VEN     ENS   0     PWL(0 0 0.5m 1.2 1m 0)
REN     ENS   EN    1k
XRX     VDD   0     EN    PD    PDN   rropamp_enable

.control
save v(pd) v(en)
tran 0.1u 1m 0 0.2u
let half = supply/2
meas tran on_s when v(pd)=$&half fall=1
meas tran off_s when v(pd)=$&half rise=1 from=0.5m
meas tran rise_v find v(en) at=on_s
meas tran fall_v find v(en) at=off_s
.endc
.end
