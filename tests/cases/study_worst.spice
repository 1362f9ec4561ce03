* study worst-device cases
* ==============================================================
* study_worst.spice  Thin and thick gates on ports of their own
* ==============================================================

.subckt study_worst GA GB GC GD VSS
XMA VSS GA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB VSS GB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMC VSS GC VSS VSS sg13_hv_nmos w=1u l=0.6u
XMD VSS GD VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends study_worst

.subckt study_thick GC GD VSS
XMC VSS GC VSS VSS sg13_hv_nmos w=1u l=0.6u
XMD VSS GD VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends study_thick

.subckt study_thin GA GB VSS
XMA VSS GA VSS VSS sg13_lv_nmos w=1u l=0.13u
XMB VSS GB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends study_thin
