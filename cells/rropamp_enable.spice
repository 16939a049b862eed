* ---------------------------------------------------------------------------
* rropamp_enable.spice  Schmitt EN receiver of the power-down mode
* ---------------------------------------------------------------------------
* EN comes from 1.2 V core logic with no level shifter. PD is high and PDN
* low while the amplifier is off, both at VDD levels. While off, PDN low
* adds XMLF to the load on X, so EN must pull about six times the on-state
* load before the receiver turns on. Once on, PDN removes it, and EN must
* fall until the stack carries less than XML alone.
*
* Every PMOS that draws from VDD is long, so no path through the receiver
* carries more than a few uA, whatever EN does. The price is a slow PD
* edge on turn-off, since XMP2 charges the switch gates with 2.8 to 5 uA.
*
* Device currents below are ngspice operating points of each device alone,
* schematic, at tt, ss_cold, ss_hot and ff_hot (scratch run of 2026-12-25
* 19:09 UTC, Vsg = VDD for the PMOS, EN at 1.08 V for the stack).

.subckt rropamp_enable VDD VSS EN PD PDN

* input stack
XMI1   X      EN     SI     VSS  sg13_hv_nmos  w=1u    l=0.45u  $ pulls 9.0 to 15.5 uA at EN 1.08 V, 5x the load while off
XMI2   SI     EN     VSS    VSS  sg13_hv_nmos  w=1u    l=0.45u  $ in series, leaks 4.7 nA at EN 0.3 V at ff_hot, 6x less than one

* load, with the switched half that sets the hysteresis
XML    X      VSS    VDD    VDD  sg13_hv_pmos  w=0.5u  l=100u   $ 0.28 to 0.49 uA, always on, sets the falling level
XMLF   X      PDN    VDD    VDD  sg13_hv_pmos  w=0.5u  l=20u    $ 1.4 to 2.5 uA while off, raises the rising level

* current-limited inverters
XMN1   PDN    X      VSS    VSS  sg13_hv_nmos  w=0.5u  l=1u     $ far stronger than XMP1, switches near an NMOS threshold
XMP1   PDN    X      VDD    VDD  sg13_hv_pmos  w=0.5u  l=12u    $ at most 4.1 uA from VDD
XMN2   PD     PDN    VSS    VSS  sg13_hv_nmos  w=1u    l=0.45u  $ drops PD quickly on enable, draws nothing from VDD
XMP2   PD     PDN    VDD    VDD  sg13_hv_pmos  w=0.5u  l=10u    $ at most 5.0 uA from VDD, charges PD on turn-off

* weak pull-down
XMK    EN     VDD    VSS    VSS  sg13_hv_nmos  w=0.5u  l=200u   $ holds a floating EN low, at most 1.5 uA at EN = VDD

* wire loads
XCW1   X      VSS    cparasitic  c=2f                           $ estimated node load
XCW2   PD     VSS    cparasitic  c=20f                          $ estimated wire load, runs to bias and output
XCW3   PDN    VSS    cparasitic  c=20f                          $ estimated wire load, runs to bias and output

.ends rropamp_enable
