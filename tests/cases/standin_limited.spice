* ---------------------------------------------------------------------------
* standin_limited.spice  Follower stand-in with a known output current limit
* ---------------------------------------------------------------------------
* The output is a transconductance gout from the input difference, clipped
* smoothly at isource and isink, so a follower held at a rail delivers
* exactly its limit. Sourced current comes from VDD and sunk current goes
* to VSS, beside a fixed iq while on. EN past vthreshold turns it on at
* once, with no delay. XBIAS holds the one net that the benches read, NR,
* at vnr while on.
.param gout=0.1 isource=3m isink=2m iq=0.4m vnr=0.5 vthreshold=0.54

.subckt rropamp VDD VSS INP INN PIN EN

* Enable
BON     ON    VSS   V = 0.5*(1 + tanh((v(EN, VSS) - {vthreshold})/0.2m))

* Output
BSOURCE VDD   PIN   I = v(ON, VSS)*{isource}*tanh(max({gout}*v(INP, INN), 0)/{isource})
BSINK   PIN   VSS   I = v(ON, VSS)*{isink}*tanh(max(-{gout}*v(INP, INN), 0)/{isink})
BQUIET  VDD   VSS   I = v(ON, VSS)*{iq}

XBIAS   VDD   VSS   ON    standin_bias
.ends rropamp

.subckt standin_bias VDD VSS ON
BNR     NR    VSS   V = v(ON, VSS)*{vnr}
.ends standin_bias
