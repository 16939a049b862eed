* ---------------------------------------------------------------------------
* rropamp.spice  Rail-to-rail input and output op-amp, top level
* ---------------------------------------------------------------------------
.include rropamp_enable.spice
.include rropamp_bias.spice
.include rropamp_input.spice
.include rropamp_summing.spice
.include rropamp_classab.spice
.include rropamp_output.spice

.subckt rropamp VDD VSS INP INN OUT EN
XENABLE   VDD VSS EN PD PDN                                               rropamp_enable
XBIAS     VDD VSS VBP VBPC VBN VBNC VREF VREFL VREFH PD PDN               rropamp_bias
XINPUT    VDD VSS INP INN VBP VREF VREFL VREFH PFOLD1 PFOLD2 NFOLD1 NFOLD2  rropamp_input
XSUMMING  VDD VSS VBPC VBNC PFOLD1 PFOLD2 NFOLD1 NFOLD2 GATEP GATEN MIRP MIRN rropamp_summing
XCLASSAB  VDD VSS VBP VBN GATEP GATEN MIRP MIRN PD PDN                    rropamp_classab
XOUTPUT   VDD VSS VBP VBN GATEP GATEN OUT PD PDN                          rropamp_output
.ends rropamp
