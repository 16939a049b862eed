* ---------------------------------------------------------------------------
* rropamp_output.spice  Class-AB output pair and Miller compensation
* ---------------------------------------------------------------------------
.subckt rropamp_output VDD VSS GATEP GATEN OUT PD PDN

* output pair
XMPO   OUT    GATEP  VDD    VDD  sg13_hv_pmos  w=216u  l=0.8u  ng=12  $ IQ 200 uA at gm/ID 8, Vsg leaves XMPC2 saturated at ff_hot
XMNO   OUT    GATEN  VSS    VSS  sg13_hv_nmos  w=30u   l=0.5u  ng=2   $ IQ 200 uA at gm/ID 8, Vgs leaves XMNC2 saturated at ff_hot

* miller halves
XCCP   OUT    ZEROP         cap_cmim  w=41u  l=41u                    $ 2.5 pF, half of Cc, UGF 12 MHz at ss_hot
XRZP   ZEROP  GATEP  VSS    rppd      w=1u   l=12u                     $ 3.1 kOhm, zero near p2 for 68 deg at ff_hot
XCCN   OUT    ZERON         cap_cmim  w=41u  l=41u                    $ 2.5 pF, half of Cc, UGF 12 MHz at ss_hot
XRZN   ZERON  GATEN  VSS    rppd      w=1u   l=12u                     $ 3.1 kOhm, zero near p2 for 68 deg at ff_hot

* power-down switches
* Off, another buffer may swing OUT rail to rail in 200 ns: 45 uA through a
* 2.5 pF Miller half, which must move neither gate by 100 mV.
XSGP   GATEP  PDN    VDD    VDD  sg13_hv_pmos  w=6u    l=0.4u         $ 1.2 kOhm at ss_hot, holds XMPO off
XSGN   GATEN  PD     VSS    VSS  sg13_hv_nmos  w=3u    l=0.45u        $ 0.7 kOhm at ss_hot, holds XMNO off

* wire loads
XCW1   OUT    VSS           cparasitic  c=30f

.ends rropamp_output
