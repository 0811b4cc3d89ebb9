* ilmint_core: integrator, feedback element, replica bias and overload catcher

.subckt ilmint_core SUM INT VPLUS VCM VTAU IB_INT IB_REP VDD VSS
Xamp VPLUS SUM INT IB_INT VDD VSS ilmint_integrator
Xfb SUM INT VG VSS ilmint_feedback
Xrep VG VCM VTAU IB_REP VDD VSS ilmint_replica
Xclamp SUM VDD VSS ilmint_clamp
.ends ilmint_core
