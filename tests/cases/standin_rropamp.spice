* ---------------------------------------------------------------------------
* standin_rropamp.spice  Linear stand-in of the amplifier for bench tests
* ---------------------------------------------------------------------------
* A transconductance into an integrator (gm/(2 pi cint) = 10 MHz), one more
* pole, and an ideal output OUT that reaches the pin through a switch of
* rout. gm may slope with the common mode and the input may carry an
* offset, so that each bench figure has a known answer. The devices and
* nodes that the benches probe are stand-ins of the same names.
*
* EN below the threshold turns the amplifier off at once. It turns on when
* ENF, which follows EN through an RC, also passes the threshold. The
* threshold is half the 1.08 V on level, so the delay is R C ln 2, set to
* tdelay (1 + dslope v(INP)). Off, the integrator is clamped to MID, the pin
* keeps only cpin and the leakage conductances, and each probed device
* carries its own off current.
*
* The bias block's nets NR, NG and SU follow a loop level LEVEL, which is
* 1 at full supply and lags the supply by tsupply and the enable by tloop.
* A loop below its level adds oloop to the input offset.
.param gm0=628.3185u slope=0 cint=10p rint=1G rpole=1k cpole=15.91549p
.param osa=0 osb=0 oloop=0
.param vnr=80m   vng=0.6   vsu=50m     suslope=0 tloop=1n tsupply=1n
.param rout=10m   cpin=5p     ghold=10
.param tdelay=1u  dslope=0    cdelay=10p  rpull=30Meg vthreshold=0.54 vwidth=0.2m
.param gsink=2n   gsource=1n  irest=50n
.param ipair=25n  iload=10n   iinv1=20n   iinv2=40n
.param ihold=3n   iinvy=5n    ifeed=6n    ilimit=1n
.param isbp=1n    isbpc=2n    isd=4n      isap=8n     isgp=16n    ipu=12n

.subckt rropamp VDD VSS INP INN PIN EN

* Amplifier
RMID1   VDD   MID   1Meg
RMID2   MID   VSS   1Meg
BGM     MID   X     I = {gm0}*(1 + {slope}*v(INP))*(v(INP) - v(INN) + {osa} + {osb}*v(INP) + {oloop}*(1 - v(LEVEL)))
RINT    X     MID   {rint}
CINT    X     MID   {cint}
EPOLE   P     MID   X    MID  1
RPOLE   P     Q     {rpole}
CPOLE   Q     MID   {cpole}
EOUT    OUT   VSS   Q    VSS  1

* Enable
REN     EN    VSS   {rpull}
BDELAY  VSS   ENF   I = {cdelay*ln(2)/tdelay}*v(EN, ENF)/(1 + {dslope}*v(INP, VSS))
CDELAY  ENF   VSS   {cdelay}
BOFF    OFF   VSS   V = 1 - 0.25*(1 + tanh((v(EN, VSS) - {vthreshold})/{vwidth}))
+                             *(1 + tanh((v(ENF, VSS) - {vthreshold})/{vwidth}))
BPD     PD    VSS   V = v(VDD, VSS)*v(OFF, VSS)

* Off state
* The 10 S clamp outweighs the transconductance's current, at most about
* 1 mA, so the integrator sits within 0.1 mV of MID while off.
BHOLD   X     MID   I = v(OFF, VSS)*{ghold}*v(X, MID)
BSWITCH OUT   PIN   I = (1 - v(OFF, VSS))*v(OUT, PIN)/{rout}
CPIN    PIN   VSS   {cpin}
BSINK   PIN   VSS   I = v(OFF, VSS)*{gsink}*v(PIN, VSS)
BSOURCE VDD   PIN   I = v(OFF, VSS)*{gsource}*v(VDD, PIN)
BREST   VDD   VSS   I = v(OFF, VSS)*{irest}

* Fold nodes
VNF1    NFOLD1 VSS  0.30
VNF2    NFOLD2 VSS  0.31
VPF1    VDD   PFOLD1 0.32
VPF2    VDD   PFOLD2 0.33

* Probed devices, their on currents scaled with the supply
XENABLE VDD   VSS   OFF   standin_enable
XBIAS   VDD   VSS   OFF   INP   LEVEL standin_bias
XCLASSAB VDD  VSS   OFF   standin_classab
XOUTPUT VDD   VSS   OFF   standin_output
.ends rropamp

.subckt standin_enable VDD VSS OFF
XML     DML   DML   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BML     DML   VSS   I = v(OFF, VSS)*{iload}
XMP1    DP1   DP1   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMP1    DP1   VSS   I = v(OFF, VSS)*{iinv1}
XMP2    DP2   DP2   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMP2    DP2   VSS   I = v(OFF, VSS)*{iinv2}
XMH     DH    DH    VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMH     DH    VSS   I = v(OFF, VSS)*{ihold}
XMPY    DPY   DPY   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMPY    DPY   VSS   I = v(OFF, VSS)*{iinvy}
XMF     VDD   VDD   DF   VSS  sg13_hv_nmos w=1u  l=1u
BMF     DF    VSS   I = v(OFF, VSS)*{ifeed}
.ends standin_enable

.subckt standin_bias VDD VSS OFF INP LEVEL
BSUP    VSS   VF    I = 1u*v(VDD, VF)
CSUP    VF    VSS   {1u*tsupply}
BLEVEL  VSS   LEVEL I = 1u*((1 - v(OFF, VSS))*v(VF, VSS)/3.3 - v(LEVEL, VSS))
CLEVEL  LEVEL VSS   {1u*tloop}
BNR     NR    VSS   V = {vnr}*v(LEVEL, VSS)
BNG     NG    VSS   V = {vng}*v(LEVEL, VSS)
BSU     SU    VSS   V = (1 - v(OFF, VSS))*({vsu} + {suslope}*v(INP, VSS))
XSBP    DBP   DBP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BSBP    DBP   VSS   I = v(OFF, VSS)*{isbp}
XSBPC   DBPC  DBPC  VDD  VDD  sg13_hv_pmos w=1u  l=1u
BSBPC   DBPC  VSS   I = v(OFF, VSS)*{isbpc}
XSD     DSD   DSD   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BSD     DSD   VSS   I = v(OFF, VSS)*{isd}
XMPU    DPU   DPU   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMPU    DPU   VSS   I = v(OFF, VSS)*{ipu}
.ends standin_bias

.subckt standin_classab VDD VSS OFF
XSAP    DAP   DAP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BSAP    DAP   VSS   I = v(OFF, VSS)*{isap}
.ends standin_classab

.subckt standin_output VDD VSS OFF
XMPO    DPO   DPO   VDD  VDD  sg13_hv_pmos w=12u l=2u
BMPO    DPO   VSS   I = (1 - v(OFF, VSS))*200u*v(VDD, VSS)/3.3 + v(OFF, VSS)*{ipair}
XMNO    DNO   DNO   VSS  VSS  sg13_hv_nmos w=4u  l=2u
BMNO    VDD   DNO   I = (1 - v(OFF, VSS))*190u*v(VDD, VSS)/3.3
XSGP    DGP   DGP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BSGP    DGP   VSS   I = v(OFF, VSS)*{isgp}

* Current limit, the devices on VDD, each with its own multiple of ilimit
XMSP    DSP   DSP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMSP    DSP   VSS   I = v(OFF, VSS)*{ilimit}
XMQP    DQP   DQP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMQP    DQP   VSS   I = v(OFF, VSS)*{2*ilimit}
XMCP    DCP   DCP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMCP    DCP   VSS   I = v(OFF, VSS)*{4*ilimit}
XKP     DKP   DKP   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BKP     DKP   VSS   I = v(OFF, VSS)*{8*ilimit}
XMTN    DTN   DTN   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMTN    DTN   VSS   I = v(OFF, VSS)*{16*ilimit}
XMDN    DDN   DDN   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMDN    DDN   VSS   I = v(OFF, VSS)*{32*ilimit}
XMMN    DMN   DMN   VDD  VDD  sg13_hv_pmos w=1u  l=1u
BMMN    DMN   VSS   I = v(OFF, VSS)*{64*ilimit}
.ends standin_output
