* ---------------------------------------------------------------------------
* en_ramp.sp  Follower switched by a slow EN ramp
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. EN rises
* from 0 V to 1.2 V over 0.5 ms and falls back over the next 0.5 ms, as on
* the receiver's ramp bench. Off, the load holds the output at mid-supply;
* on, it follows its input at 0.3 VDD. Each switch level is the EN voltage
* at which the output passes half way between the two.
.include dut.spice
.csparam supply={vdd}

VSUP    VDD   0     {vdd}
VEN     ENS   0     PWL(0 0 0.5m 1.2 1m 0)
REN     ENS   EN    1k
VMID    MID   0     {vdd/2}
VSRC    SRC   0     {0.3*vdd}
RSRC    SRC   INP   1k
XDUT    VDD   0     INP   OUT   OUT   EN  rropamp
RLOAD   OUT   MID   10k
CLOAD   OUT   0     10p

.control
save v(out) v(en)
tran 0.1u 1m 0 0.2u
let half = 0.5*(0.5*supply + 0.3*supply)
meas tran on_s when v(out)=$&half fall=1
meas tran off_s when v(out)=$&half rise=1 from=0.5m
meas tran rise_v find v(en) at=on_s
meas tran fall_v find v(en) at=off_s
.endc
.end
