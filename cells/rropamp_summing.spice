* ---------------------------------------------------------------------------
* rropamp_summing.spice  Folded-cascode summing stage of two mirrors
* ---------------------------------------------------------------------------
.subckt rropamp_summing VDD VSS VBPC VBNC PFOLD1 PFOLD2 NFOLD1 NFOLD2 GATEP GATEN MIRP MIRN

* top mirror
XMPS1  PFOLD1  MIRP  VDD     VDD  sg13_hv_pmos  w=81u  l=1.5u  ng=6  $ gm/ID 6.6 at the 60 uA peak, Vdsat below VDD - PFOLD at ff_hot
XMPS2  PFOLD2  MIRP  VDD     VDD  sg13_hv_pmos  w=81u  l=1.5u  ng=6  $ copy of XMPS1, L held at 1.5u for a 70 MHz mirror pole

* top cascodes
XMPC1  MIRP    VBPC  PFOLD1  VDD  sg13_hv_pmos  w=24u  l=2u    ng=2  $ 1.5x unit density lifts PFOLD to VDD - 0.33 V at ff_hot
XMPC2  GATEP   VBPC  PFOLD2  VDD  sg13_hv_pmos  w=24u  l=2u    ng=2  $ copy of XMPC1 so both fold nodes sit alike

* bottom mirror
XMNS1  NFOLD1  MIRN  VSS     VSS  sg13_hv_nmos  w=54u  l=3u    ng=4  $ gm/ID 6.8 at the 60 uA peak, L 3u for output resistance
XMNS2  NFOLD2  MIRN  VSS     VSS  sg13_hv_nmos  w=54u  l=3u    ng=4  $ copy of XMNS1, mirror pole near 60 MHz

* bottom cascodes
XMNC1  MIRN    VBNC  NFOLD1  VSS  sg13_hv_nmos  w=8u   l=2u    ng=2  $ 1.5x unit density holds NFOLD at 0.35 V at ff_hot
XMNC2  GATEN   VBNC  NFOLD2  VSS  sg13_hv_nmos  w=8u   l=2u    ng=2  $ copy of XMNC1 so both fold nodes sit alike

.ends rropamp_summing
