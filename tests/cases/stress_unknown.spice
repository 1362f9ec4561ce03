* stress checker cases the checker must refuse
* ==============================================================
* stress_unknown.spice  Cells holding elements of no rated class
* ==============================================================

* a transistor model of no known class
.subckt stress_xx_nmos d g s b
X1 d g s b sg13_lv_nmos w=1u l=0.13u
X2 d g s b sg13_xx_nmos w=1u l=0.13u
.ends stress_xx_nmos

* a kit diode beside a rated device
.subckt stress_diode d g s b
X1 d g s b sg13_lv_nmos w=1u l=0.13u
D1 b d dantenna l=0.78u w=0.78u
.ends stress_diode
