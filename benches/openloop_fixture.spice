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
* The servo's 1 GF and 1 GH hold the loop open above 0.1 Hz, so when gmin
* and source stepping fail, ngspice's transient fallback ends with INN still
* near where the ramp left it and an output at a rail that is no operating
* point. The output stage's current limit turns the sense off as OUT nears a
* rail, and from a cold start that drew gmin stepping towards such a state:
* one mismatch sample of the gm sweep read a dead amplifier at 1.125 V. The
* nodeset starts each operating point at the output the servo holds, and
* ngspice releases it before the final iterations.
.nodeset v(OUT)={vdd/2}
* Dynamic gmin stepping divides gmin by 2 at each step in place of 10: with
* the nodeset alone, one point of the gm sweep at tt still fell back to the
* transient (sign-off run of 2026-12-26 01:46 UTC), and with the smaller
* factor that sweep and the failing mismatch sample converged at every
* point (scratch runs of 02:25 UTC).
.option gminfactor=2
