* ---------------------------------------------------------------------------
* pd_paths.sp  Off-state supply current split by path
* ---------------------------------------------------------------------------
* Datasheet bench: no row runs it, and it probes device currents, so it
* runs on the schematic (signoff sim with --schematic). The follower and
* its timing are the pd_current bench's. Each VDD path is read from its
* devices; what the devices do not show (the input stage, every other
* device and the junctions) is the total less their sum.
.include ../cells/rropamp.spice

.param vdd=3.3

VSUP    VDD  0    {vdd}
* EN at 1.08 V, the lowest on level, falls to 0.3 V, the highest off level
VEN     EN   0    PWL(0 1.08 5u 1.08 5.01u 0.3)
VMID    MID  0    {vdd/2}
VSRC    SRC  0    {vdd/2}
RSRC    SRC  INP  1k
XDUT    VDD  0    INP  OUT  OUT  EN  rropamp
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p

.control
save i(vsup) v(xdut.pd) v(xdut.xbias.nr)
+ @n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xmsp.nsg13_hv_pmos[ids] @n.xdut.xoutput.xmqp.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xmcp.nsg13_hv_pmos[ids] @n.xdut.xoutput.xkp.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xmtn.nsg13_hv_pmos[ids] @n.xdut.xoutput.xmdn.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xmmn.nsg13_hv_pmos[ids]
+ @n.xdut.xenable.xml.nsg13_hv_pmos[ids]  @n.xdut.xenable.xmp1.nsg13_hv_pmos[ids]
+ @n.xdut.xenable.xmp2.nsg13_hv_pmos[ids]  @n.xdut.xenable.xmh.nsg13_hv_pmos[ids]
+ @n.xdut.xenable.xmpy.nsg13_hv_pmos[ids] @n.xdut.xenable.xmf.nsg13_hv_nmos[ids]
+ @n.xdut.xbias.xsbp.nsg13_hv_pmos[ids]   @n.xdut.xbias.xsbpc.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xsd.nsg13_hv_pmos[ids]    @n.xdut.xclassab.xsap.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xsgp.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmpu.nsg13_hv_pmos[ids]
tran 20n 60u 0 200n

* The bias ran before EN fell
let loop_now = 1000*v(xdut.xbias.nr)
meas tran loop_mv avg loop_now from=3u to=5u
meas tran pd_v find v(xdut.pd) at=60u

* Supply current off
meas tran idd avg i(vsup) from=50u to=60u
let idd_na = -1e9*idd

* VDD current by path, each from the devices on VDD
let pair_now = abs(@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids])
let limit_now = abs(@n.xdut.xoutput.xmsp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xoutput.xmqp.nsg13_hv_pmos[ids])
+             + abs(@n.xdut.xoutput.xmcp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xoutput.xkp.nsg13_hv_pmos[ids])
+             + abs(@n.xdut.xoutput.xmtn.nsg13_hv_pmos[ids]) + abs(@n.xdut.xoutput.xmdn.nsg13_hv_pmos[ids])
+             + abs(@n.xdut.xoutput.xmmn.nsg13_hv_pmos[ids])
let rx_now   = abs(@n.xdut.xenable.xml.nsg13_hv_pmos[ids]) + abs(@n.xdut.xenable.xmp1.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xenable.xmp2.nsg13_hv_pmos[ids]) + abs(@n.xdut.xenable.xmh.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xenable.xmpy.nsg13_hv_pmos[ids]) + abs(@n.xdut.xenable.xmf.nsg13_hv_nmos[ids])
let sw_now   = abs(@n.xdut.xbias.xsbp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xsbpc.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xbias.xsd.nsg13_hv_pmos[ids]) + abs(@n.xdut.xclassab.xsap.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xoutput.xsgp.nsg13_hv_pmos[ids])
let su_now   = abs(@n.xdut.xbias.xmpu.nsg13_hv_pmos[ids])
meas tran pair avg pair_now from=50u to=60u
meas tran limit avg limit_now from=50u to=60u
meas tran rx avg rx_now from=50u to=60u
meas tran sw avg sw_now from=50u to=60u
meas tran su avg su_now from=50u to=60u
let output_pair_na = 1e9*pair
let limit_na       = 1e9*limit
let receiver_na    = 1e9*rx
let switches_na    = 1e9*sw
let startup_na     = 1e9*su
let other_na       = idd_na - output_pair_na - limit_na - receiver_na - switches_na - startup_na
print idd_na output_pair_na limit_na receiver_na switches_na startup_na other_na
.endc
.end
