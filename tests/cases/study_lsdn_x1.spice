* lsdn_x1 extracted at k = 10
* ==============================================================
* study_lsdn_x1.spice  First lsdn_x1 as extracted, k = 10
* ==============================================================

.subckt lsdn_x1 A X VDDL VDDH VSS
X0 X an VDDL VDDL sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VDDL A an VDDL sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 X an VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 VSS A an VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.6u pre_layout=0
Cw0 A VDDH 2.6377e-16
Cw1 A VDDL 2.6802e-16
Cw2 A VSS 1.71321e-15
Cw3 A X 5.524e-17
Cw4 A an 4.9435e-16
Cw5 VDDH VDDL 3.455e-17
Cw6 VDDH VSS 4.6374e-16
Cw7 VDDH X 1.919e-17
Cw8 VDDH an 2.9871e-16
Cw9 VDDL VSS 2.2685e-16
Cw10 VDDL X 2.3106e-16
Cw11 VDDL an 2.5569e-16
Cw12 VSS X 2.3973e-16
Cw13 VSS an 6.5637e-16
Cw14 X an 3.871e-17
.ends lsdn_x1
