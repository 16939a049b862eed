* ---------------------------------------------------------------------------
* rropamp_enable.spice  EN receiver of the power-down mode
* ---------------------------------------------------------------------------
* EN comes from 1.2 V core logic with no level shifter. PD is high and PDN
* low while the amplifier is off, both at VDD levels.

.subckt rropamp_enable VDD VSS EN PD PDN

* input stack against a weak load
* X falls only while EN is high, so the load carries current only then.
XMI1   X      EN     SI     VSS  sg13_hv_nmos  w=0.5u  l=0.45u  $ narrow, the stack pulls 7 uA at EN 1.08 V at ss_cold
XMI2   SI     EN     VSS    VSS  sg13_hv_nmos  w=0.5u  l=0.45u  $ in series, leaks 2.8 nA at EN 0.3 V at ff_hot, 7x less than one
XML    X      VSS    VDD    VDD  sg13_hv_pmos  w=0.5u  l=100u   $ 0.42 to 0.48 uA: 17x inside the pull, 170x above the leak

* inverters to VDD levels
XMN1   PDN    X      VSS    VSS  sg13_hv_nmos  w=1u    l=0.45u  $ small, loads X lightly
XMP1   PDN    X      VDD    VDD  sg13_hv_pmos  w=2u    l=0.4u   $ twice the NMOS width for a mid-supply threshold
XMN2   PD     PDN    VSS    VSS  sg13_hv_nmos  w=2u    l=0.45u  $ drives the NMOS switches of the bias and output
XMP2   PD     PDN    VDD    VDD  sg13_hv_pmos  w=4u    l=0.4u   $ twice the NMOS width

* weak pull-down
XMK    EN     VDD    VSS    VSS  sg13_hv_nmos  w=0.5u  l=200u   $ holds a floating EN low, at most 1.5 uA at EN = VDD

* wire loads
XCW1   X      VSS    cparasitic  c=2f                           $ estimated node load
XCW2   PD     VSS    cparasitic  c=20f                          $ estimated wire load, runs to bias and output
XCW3   PDN    VSS    cparasitic  c=20f                          $ estimated wire load, runs to bias and output

.ends rropamp_enable
