* ---------------------------------------------------------------------------
* swing.sp  Follower output and supply currents at each rail
* ---------------------------------------------------------------------------
* dut.spice in the working folder defines rropamp and sets vdd. The input
* runs as in the swing bench, to 0 V and then to VDD through 1 kOhm.
.include dut.spice
.csparam supply={vdd}

VSUP    VDD  0    {vdd}
* EN at the lowest on level, 1.2 V core logic less 10 %
VEN     EN   0    1.08
VNEG    VSS  0    0
VMID    MID  0    {vdd/2}
VSRC    SRC  0    PWL(0 {vdd/2} 5u {vdd/2} 6u 0 30u 0 31u {vdd} 55u {vdd})
RSRC    SRC  INP  1k
XDUT    VDD  VSS  INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save v(out) i(vsup) i(vneg)
tran 20n 55u 0 50n
meas tran low_v      find v(out) at=29u
meas tran out_high_v find v(out) at=54u
let high_gap_v = supply - out_high_v
print high_gap_v

* Currents from VDD and into VSS with the output at each rail
meas tran idd_low  avg i(vsup) from=25u to=29u
meas tran iss_low  avg i(vneg) from=25u to=29u
meas tran idd_high avg i(vsup) from=50u to=54u
meas tran iss_high avg i(vneg) from=50u to=54u
let idd_low_ua  = -1e6*idd_low
let iss_low_ua  = 1e6*iss_low
let idd_high_ua = -1e6*idd_high
let iss_high_ua = 1e6*iss_high
print idd_low_ua iss_low_ua idd_high_ua iss_high_ua
.endc
.end
