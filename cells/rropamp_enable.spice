* ---------------------------------------------------------------------------
* rropamp_enable.spice  Schmitt EN receiver of the power-down mode
* ---------------------------------------------------------------------------
* EN comes from 1.2 V core logic with no level shifter. PD is high and PDN
* low while the amplifier is off, both at VDD levels. While PD is high, XMF
* feeds S1, so EN must pull it down through XMI2 and XMI3 before XMI1 can
* take X down: this sets the rising level. Once on, XMF is off and the
* whole stack holds X against XML alone, down to the falling level. XMF
* conducts once PD has risen by one threshold, so on disable the feedback
* takes hold while PD is still low, and a noisy EN cannot turn the
* receiver back on.
*
* Every device that draws from VDD on an edge is long, so the receiver
* draws a few uA at most, however slowly EN moves. PDN comes from X in one
* stage and PD from X in two, so PDN is up before PD falls on enable, and
* PD is up before XMN1 pulls PDN down on disable. XMH therefore holds PDN
* at VDD between edges and meets only the current of XMN1 on them. It is
* there for the operating point: gmin stepping pulls every node towards
* VSS, and with PDN pulled up through a long device alone the operating
* point of the start-up bench at tt, -40 C failed.
*
* Device currents below are ngspice operating points of each device alone,
* schematic, at tt, ss_cold, ss_hot and ff_hot (scratch run of 2026-12-25
* 20:14 UTC, Vsg = VDD for the PMOS, EN at 1.08 V for the stack).

.subckt rropamp_enable VDD VSS EN PD PDN

* input stack, load and feedback
XMI1   X      EN     S1     VSS  sg13_hv_nmos  w=1.5u  l=0.45u  $ the stack pulls 9.4 to 16.2 uA at 1.08 V
XMI2   S1     EN     S2     VSS  sg13_hv_nmos  w=1.5u  l=0.45u  $ with XMI3 leaks 7.0 nA at 0.3 V, ff_hot, 6x less than one
XMI3   S2     EN     VSS    VSS  sg13_hv_nmos  w=1.5u  l=0.45u
XML    X      VSS    VDD    VDD  sg13_hv_pmos  w=0.5u  l=100u   $ 0.28 to 0.49 uA, sets the falling level
XMF    VDD    PD     S1     VSS  sg13_hv_nmos  w=0.5u  l=40u    $ 1.8 to 3.6 uA while off, sets the rising level

* PDN from X, held while PD is low
XMN1   PDN    X      VSS    VSS  sg13_hv_nmos  w=0.5u  l=10u    $ weak, limits its fight with XMH on disable
XMP1   PDN    X      VDD    VDD  sg13_hv_pmos  w=0.5u  l=12u    $ raises PDN on enable, at most 4.1 uA
XMH    PDN    PD     VDD    VDD  sg13_hv_pmos  w=2u    l=0.4u   $ strong hold, meets only XMN1 on an edge

* PD from X through Y
XMNY   Y      X      VSS    VSS  sg13_hv_nmos  w=0.5u  l=1u     $ far stronger than XMPY, switches near Vth
XMPY   Y      X      VDD    VDD  sg13_hv_pmos  w=0.5u  l=12u    $ at most 4.1 uA
XMN2   PD     Y      VSS    VSS  sg13_hv_nmos  w=0.5u  l=20u    $ slow fall, so XMH turns on after PDN is up
XMP2   PD     Y      VDD    VDD  sg13_hv_pmos  w=0.5u  l=10u    $ charges PD on disable, at most 5.0 uA

* weak pull-down
XMK    EN     VDD    VSS    VSS  sg13_hv_nmos  w=0.5u  l=200u   $ holds a floating EN low, under 1.5 uA at VDD

.ends rropamp_enable
