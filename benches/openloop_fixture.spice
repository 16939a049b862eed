* ---------------------------------------------------------------------------
* openloop_fixture.spice  Amplifier held open loop at mid-supply output
* ---------------------------------------------------------------------------
* Common mode 0.1 V from a rail at cm_side -1 and +1, VDD/2 at 0
.include ../cells/rropamp.spice
.include servo.spice

.param vcm={cm_side < 0 ? 0.1 : (cm_side > 0 ? vdd-0.1 : vdd/2)}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VMID    MID  0    {vdd/2}
VSRC    SRC  0    DC {vcm} AC 1
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  INN  OUT  EN  rropamp
XSERVO  OUT  INN  servo offset={vdd/2-vcm}
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p
