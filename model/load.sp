* ---------------------------------------------------------------------------
* load.sp  Open loop and small step into 30 pF
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. The card is
* fitted into 10 pF; here the load is 10 kOhm to VDD/2 and 30 pF. The open
* loop is held at mid-supply by the servo. The follower takes a 20 mV step
* about mid-supply at 1 us, and its output is written on a 0.5 ns grid.
.include dut.spice
.include ../benches/servo.spice
.csparam supply={vdd}

VSUP    VDD   0     {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN    0     1.08
VMID    MID   0     {vdd/2}

* Open loop
VSRC    SRC   0     DC {vdd/2} AC 1
RSRC    SRC   INP   1k
XOPEN   VDD   0     INP   INN   OUT   EN  rropamp
XSERVO  OUT   INN   servo offset=0
RLOAD   OUT   MID   10k
CLOAD   OUT   0     30p
* The servo's 1 GF and 1 GH hold the loop open above 0.1 Hz, so when gmin
* and source stepping fail, ngspice's transient fallback ends with INN still
* near where the ramp left it and an output at a rail that is no operating
* point. The output stage's current limit turns the sense off as OUT nears a
* rail, and from a cold start that drew gmin stepping towards such a state:
* one mismatch sample of the gm sweep read a dead amplifier at 1.125 V. The
* nodeset starts each operating point at the output the servo holds, and
* ngspice releases it before the final iterations.
.nodeset v(OUT)={vdd/2}
* Dynamic gmin stepping divides gmin by 2 at each step in place of 10, as
* in the benches' open-loop fixture, which gives the runs behind it.
.option gminfactor=2

* Follower
VSTEP   SRCF  0     PWL(0 {vdd/2-0.01} 1u {vdd/2-0.01} 1.001u {vdd/2+0.01})
RSRCF   SRCF  INPF  1k
XFOLLOW VDD   0     INPF  OUTF  OUTF  EN  rropamp
RLOADF  OUTF  MID   10k
CLOADF  OUTF  0     30p

.control
set wr_singlescale
ac dec 50 0.1 1G
let response_re = real(v(out))
let response_im = imag(v(out))
wrdata response_load.txt response_re response_im
destroy all

save v(outf)
tran 0.5n 3u 0 0.5n
linearize v(outf)
wrdata step_load.txt v(outf)
.endc
.end
