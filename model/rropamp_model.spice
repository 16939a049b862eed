* ---------------------------------------------------------------------------
* rropamp_model.spice  Fitted Verilog-A model as the rropamp subcircuit
* ---------------------------------------------------------------------------
* The card rropamp_fit comes from the model bench's run folder
.subckt rropamp VDD VSS INP INN OUT EN
NDUT    VDD  VSS  INP  INN  OUT  EN  rropamp_fit
.ends rropamp
