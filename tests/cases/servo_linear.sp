* ---------------------------------------------------------------------------
* servo_linear.sp  Open-loop servo around a linear stand-in amplifier
* ---------------------------------------------------------------------------
.include ../../benches/servo.spice

.param vdd=3.3 vcm=1.65

VMID    MID   0    {vdd/2}
VSRC    SRC   0    DC {vcm} AC 1
RSRC    SRC   INP  1k

* Stand-in of 100 dB with its pole at 100 Hz
GAMP    MID   X    INP  INN  1m
RAMP    X     MID  100Meg
CAMP    X     MID  15.9155p
EBUF    OUT   0    X    0    1

XSERVO  OUT   INN  servo offset={vdd/2-vcm}
RLOAD   OUT   MID  10k
CLOAD   OUT   0    10p

.control
ac dec 20 0.01 10meg
meas ac gain_0p1hz_db find vdb(out) at=0.1
meas ac gain_1hz_db   find vdb(out) at=1
meas ac ugf_hz        when vdb(out)=0
.endc
.end
