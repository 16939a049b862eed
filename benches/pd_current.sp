* ---------------------------------------------------------------------------
* pd_current.sp  Supply current of the follower switched off, EN at 0.3 V
* ---------------------------------------------------------------------------
* The follower runs at mid-supply, then EN falls to the highest off level.
* The current is averaged over the last 10 us of 55 us off, once the held
* lines and the bias have settled. Each VDD path is read from its devices;
* what the devices do not show (the drawn input stage, every other device
* and the junctions) is the total less their sum.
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
save i(vsup) i(ven) v(xdut.pd)
+ @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids]
+ @n.xdut.xenable.xml.nsg13_hv_pmos[ids]  @n.xdut.xenable.xmp1.nsg13_hv_pmos[ids]
+ @n.xdut.xenable.xmp2.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xsbp.nsg13_hv_pmos[ids]   @n.xdut.xbias.xsbpc.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xsd.nsg13_hv_pmos[ids]    @n.xdut.xclassab.xsap.nsg13_hv_pmos[ids]
+ @n.xdut.xoutput.xsgp.nsg13_hv_pmos[ids]
+ @n.xdut.xbias.xmpu.nsg13_hv_pmos[ids]
tran 20n 60u 0 200n

* The bias ran before EN fell
let loop_on = 1e6*abs(@n.xdut.xbias.xmp1.nsg13_hv_pmos[ids])
meas tran loop_ua avg loop_on from=3u to=5u
meas tran pd_v find v(xdut.pd) at=60u

* Supply current off, and EN's own current, from the EN source
meas tran idd avg i(vsup) from=50u to=60u
meas tran ien avg i(ven) from=50u to=60u
let idd_na = -1e9*idd
let en_na  = -1e9*ien

* VDD current by path, each from the devices on VDD
let pair_now = abs(@n.xdut.xoutput.xmpo.nsg13_hv_pmos[ids])
let rx_now   = abs(@n.xdut.xenable.xml.nsg13_hv_pmos[ids]) + abs(@n.xdut.xenable.xmp1.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xenable.xmp2.nsg13_hv_pmos[ids])
let sw_now   = abs(@n.xdut.xbias.xsbp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbias.xsbpc.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xbias.xsd.nsg13_hv_pmos[ids]) + abs(@n.xdut.xclassab.xsap.nsg13_hv_pmos[ids])
+            + abs(@n.xdut.xoutput.xsgp.nsg13_hv_pmos[ids])
let su_now   = abs(@n.xdut.xbias.xmpu.nsg13_hv_pmos[ids])
meas tran pair avg pair_now from=50u to=60u
meas tran rx avg rx_now from=50u to=60u
meas tran sw avg sw_now from=50u to=60u
meas tran su avg su_now from=50u to=60u
let output_pair_na = 1e9*pair
let receiver_na    = 1e9*rx
let switches_na    = 1e9*sw
let startup_na     = 1e9*su
let other_na       = idd_na - output_pair_na - receiver_na - switches_na - startup_na
print idd_na output_pair_na receiver_na switches_na startup_na other_na en_na
.endc
.end
