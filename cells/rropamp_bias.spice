* ---------------------------------------------------------------------------
* rropamp_bias.spice  Constant-gm bias, start-up and references
* ---------------------------------------------------------------------------

.subckt rropamp_bias VDD VSS VBP VBPC VBN VBNC VREF VREFL VREFH PD PDN

* ===========================================================================
* Beta multiplier
* ===========================================================================
* The NMOS pair runs in moderate inversion with its bulk at VSS, so IREF
* follows T/R closely. XMP1 is the unit PMOS diode and its gate is VBP.

* PMOS mirror
XMP1  VBP   VBP   VDD   VDD   sg13_hv_pmos w=12u   l=2u            $ unit source, diode gives VBP
XMP2  NG    VBP   VDD   VDD   sg13_hv_pmos w=12u   l=2u            $ unit source, feeds XMN1

* NMOS pair and resistor
XMN1  NG    NG    VSS   VSS   sg13_hv_nmos w=48u   l=2u            $ gm/ID near 15 at tt, l=2u for low DIBL
XMN2  ND    NG    NR    VSS   sg13_hv_nmos w=384u  l=2u   ng=8     $ eight fingers of XMN1, ratio 8
XSR   ND    PD    VBP   VDD   sg13_hv_pmos w=4u    l=0.4u          $ opens the resistor path when off, in the drain so IREF keeps R1 alone
* XR1 is drawn as eight rppd segments in series, each adding its two end
* resistances (17.5 Ohm each at 2 um), and is written here as drawn so that
* schematic and extraction simulate alike: 8 x 7.875 um holds the 8447 Ohm
* at tt of one 64.9 um segment (8445 Ohm).
XR1A  NR    R1A   VSS   rppd         w=2u    l=7.875u b=0          $ trimmed for IREF = 10 uA at tt
XR1B  R1A   R1B   VSS   rppd         w=2u    l=7.875u b=0
XR1C  R1B   R1C   VSS   rppd         w=2u    l=7.875u b=0
XR1D  R1C   R1D   VSS   rppd         w=2u    l=7.875u b=0
XR1E  R1D   R1E   VSS   rppd         w=2u    l=7.875u b=0
XR1F  R1E   R1F   VSS   rppd         w=2u    l=7.875u b=0
XR1G  R1F   R1G   VSS   rppd         w=2u    l=7.875u b=0
XR1H  R1G   VSS   VSS   rppd         w=2u    l=7.875u b=0

* ===========================================================================
* Bias lines
* ===========================================================================

* VBN diode
XMP3  VBN   VBP   VDD   VDD   sg13_hv_pmos w=12u   l=2u            $ unit source, copies IREF
XMN3  VBN   VBN   VSS   VSS   sg13_hv_nmos w=4u    l=2u            $ unit sink, diode gives VBN

* NMOS cascode replica
* XMN4 copies the cascode at its density and a quarter of its current. XMN5 runs
* in triode from the same gate, so its drop scales with the sink's Vdsat.
XMP4  VBNC  VBP   VDD   VDD   sg13_hv_pmos w=3u    l=2u            $ quarter unit, IREF/4 saves current
XMN4  VBNC  VBNC  NX    VSS   sg13_hv_nmos w=1u    l=2u            $ cascode replica at unit density
XMN5  NX    VBNC  VSS   VSS   sg13_hv_nmos w=1u    l=8.5u          $ triode, sets sink Vds near 1.25 Vdsat

* PMOS cascode replica
XMN6  VBPC  VBN   VSS   VSS   sg13_hv_nmos w=1u    l=2u            $ quarter unit, IREF/4 saves current
XMP6  VBPC  VBPC  PX    VDD   sg13_hv_pmos w=3u    l=2u            $ cascode replica at unit density
XMP7  PX    VBPC  VDD   VDD   sg13_hv_pmos w=3u    l=8u            $ triode, sets source Vds near 1.35 Vdsat

* ===========================================================================
* Start-up
* ===========================================================================
* XMPU holds SU high while XMN1 carries no current, and XMSU then pulls VBP
* down into NG. Once the loop runs, XMSD pulls SU to VSS and XMSU sits at
* a negative Vgs. PD is at VSS while the amplifier is on; when off it turns
* XMPU off and XMSO holds SU at VSS, so the branch draws nothing.
XMPU  SU    PD    VDD   VDD   sg13_hv_pmos w=0.5u  l=100u          $ weak pull-up, 0.3 to 0.7 uA
XMSO  SU    PD    VSS   VSS   sg13_hv_nmos w=1u    l=0.45u         $ holds the injector off when off
XMSD  SU    NG    VSS   VSS   sg13_hv_nmos w=4u    l=1u            $ sinks far more than XMPU gives
XMSU  VBP   SU    NG    VSS   sg13_hv_nmos w=2u    l=1u            $ start-up injector

* ===========================================================================
* Power-down
* ===========================================================================
* Off, every bias line goes to the rail that turns its devices off, so no
* current flows in the amplifier but leakage. Left free, NG would float at
* 0.1 to 0.4 V on leakage and restart the loop without the injector.
XSBP  VBP   PDN   VDD   VDD   sg13_hv_pmos w=2u    l=0.4u          $ VBP to VDD turns every PMOS source off
XSBPC VBPC  PDN   VDD   VDD   sg13_hv_pmos w=2u    l=0.4u          $ VBPC to VDD turns the PMOS cascodes off
XSBN  VBN   PD    VSS   VSS   sg13_hv_nmos w=1u    l=0.45u         $ VBN to VSS turns every NMOS sink off
XSBNC VBNC  PD    VSS   VSS   sg13_hv_nmos w=1u    l=0.45u         $ VBNC to VSS turns the NMOS cascodes off
XSNG  NG    PD    VSS   VSS   sg13_hv_nmos w=1u    l=0.45u         $ NG to VSS, so every enable starts from zero through the injector

* ===========================================================================
* Reference divider
* ===========================================================================
* Drawn in 104 equal units of 4 um (XR2 48, XR3 and XR4 one each, XR5 54),
* so each tap is a whole number of units: VREFL = 48/104, VREF = 49/104 and
* VREFH = 50/104 of VDD, the units' end resistances included. XR2 and XR5
* stand here as one device each; LVS adds the drawn units' lengths back.
XR2   VSS   VREFL VSS   rhigh        w=0.5u  l=192u  b=0           $ VREFL = 0.4615 VDD
XR3   VREFL VREF  VSS   rhigh        w=0.5u  l=4u    b=0           $ VREF - VREFL = 0.0096 VDD
XR4   VREF  VREFH VSS   rhigh        w=0.5u  l=4u    b=0           $ VREFH - VREF = 0.0096 VDD
XR5   VREFH DIVT  VSS   rhigh        w=0.5u  l=216u  b=0           $ VREF = 0.471 VDD, 2.6 uA at tt
XSD   DIVT  PD    VDD   VDD   sg13_hv_pmos w=8u    l=0.4u          $ opens the divider when off, 0.7 kOhm moves VREF about 1 mV

* Tap decoupling
XC1   VREFL VSS   cap_cmim     w=26u   l=26u                       $ 1 pF holds the switch gate
XC2   VREF  VSS   cap_cmim     w=26u   l=26u                       $ 1 pF holds the switch gate
XC3   VREFH VSS   cap_cmim     w=26u   l=26u                       $ 1 pF holds the switch gate

.ends rropamp_bias
