* ---------------------------------------------------------------------------
* rejection.sp  Supply and common-mode rejection at mid-supply
* ---------------------------------------------------------------------------
* Three copies of the amplifier are held open loop by the DC servo, each at
* a mid-supply common mode and output, and each driven from one AC source:
* the differential input, both inputs together, or VDD. A rejection is the
* differential gain over the gain from the disturbance to the output, so
* both are referred to the input. The load reference stays at a fixed
* VDD/2 when VDD moves.
.include ../cells/rropamp.spice
.include servo.spice

.param vdd=3.3

VSUP     VDD    0      {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN      EN     0      1.08
VMID     MID    0      {vdd/2}

* Differential input
VSRC     SRC    0      DC {vdd/2} AC 1
RSRC     SRC    INP    1k
XDUT     VDD    0      INP    INN    OUT    EN     rropamp
XSERVO   OUT    INN    servo
RLOAD    OUT    MID    10k
CLOAD    OUT    0      10p

* Common mode, VCM moves INN with INP
VSRCC    SRCC   0      DC {vdd/2} AC 1
RSRCC    SRCC   INPC   1k
XCOMMON  VDD    0      INPC   INNC   OUTC   EN     rropamp
XSERVOC  OUTC   HOLDC  servo
VCM      INNC   HOLDC  DC 0 AC 1
RLOADC   OUTC   MID    10k
CLOADC   OUTC   0      10p

* Supply
VSUPS    VDDS   0      DC {vdd} AC 1
VSRCS    SRCS   0      DC {vdd/2}
RSRCS    SRCS   INPS   1k
XSUPPLY  VDDS   0      INPS   INNS   OUTS   EN     rropamp
XSERVOS  OUTS   INNS   servo
RLOADS   OUTS   MID    10k
CLOADS   OUTS   0      10p

* Each servo's 1 GF and 1 GH hold its loop open above 0.1 Hz, so ngspice's
* transient fallback, taken when gmin and source stepping fail, can end at
* an output on a rail that is no operating point. The nodesets start every
* operating point at the output the servos hold; ngspice releases them
* before the final iterations.
.nodeset v(OUT)={vdd/2} v(OUTC)={vdd/2} v(OUTS)={vdd/2}
* Dynamic gmin stepping divides gmin by 2 at each step in place of 10, as
* in the benches' open-loop fixture, which gives the runs behind it.
.option gminfactor=2

.control
op
let loop_mv = 1000*v(xdut.xbias.nr)
let out_v   = v(out)
print loop_mv out_v

ac dec 10 1 10meg
let cmrr = db(v(out)/v(outc))
let psrr = db(v(out)/v(outs))
meas ac gain_db       find vdb(out) at=1
meas ac cmrr_db       find cmrr     at=1
meas ac psrr_db       find psrr     at=1
meas ac cmrr_100hz_db find cmrr     at=100
meas ac psrr_100hz_db find psrr     at=100
meas ac cmrr_1mhz_db  find cmrr     at=1meg
meas ac psrr_1mhz_db  find psrr     at=1meg
.endc
.end
