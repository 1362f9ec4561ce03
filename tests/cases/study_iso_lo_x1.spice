* iso_lo_x1 extracted at k = 10
* ==============================================================
* study_iso_lo_x1.spice  iso_lo_x1 as extracted, k = 10
* ==============================================================

.subckt iso_lo_x1 A ISO X VDDL VDDH VSS
X0 y isob VDDL VDDL sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VDDL A y VDDL sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 isob ISO VDDL VDDL sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 ns isob y VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X4 VSS A ns VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 VSS y X VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VDDL y X VDDL sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X7 isob ISO VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
Cw0 A ISO 8.6253e-16
Cw1 A VDDH 2.033e-17
Cw2 A VDDL 7.377e-17
Cw3 A VSS 6.076e-16
Cw4 A X 6.96e-18
Cw5 A isob 5.6155e-16
Cw6 A ns 4.26e-18
Cw7 A y 2.489e-17
Cw8 ISO VDDH 1.235e-17
Cw9 ISO VDDL 8.637e-17
Cw10 ISO VSS 8.4379e-16
Cw11 ISO X 4.63e-18
Cw12 ISO isob 6.459e-17
Cw13 ISO y 1.181e-17
Cw14 VDDH VDDL 2.803e-17
Cw15 VDDH VSS 3.1173e-16
Cw16 VDDH X 5.631e-17
Cw17 VDDH isob 8.655e-17
Cw18 VDDH y 7.701e-17
Cw19 VDDL VSS 2.1738e-16
Cw20 VDDL X 3.6329e-16
Cw21 VDDL isob 2.5596e-16
Cw22 VDDL y 3.8144e-16
Cw23 VSS X 7.354e-16
Cw24 VSS isob 9.0136e-16
Cw25 VSS ns 8.856e-17
Cw26 VSS y 9.3733e-16
Cw27 X isob 2.805e-17
Cw28 X y 4.8261e-16
Cw29 isob ns 7.21e-18
Cw30 isob y 4.8123e-16
Cw31 ns y 6.8e-17
.ends iso_lo_x1
