* stress checker cases
* ==============================================================
* stress_devices.spice  Single devices and pairs for stress tests
* ==============================================================

* one device of each model
.subckt stress_lv_nmos d g s b
X1 d g s b sg13_lv_nmos w=1u l=0.13u
.ends stress_lv_nmos

.subckt stress_lv_pmos d g s b
X1 d g s b sg13_lv_pmos w=1u l=0.13u
.ends stress_lv_pmos

.subckt stress_hv_nmos d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.45u
.ends stress_hv_nmos

.subckt stress_hv_pmos d g s b
X1 d g s b sg13_hv_pmos w=1u l=0.45u
.ends stress_hv_pmos

* one thin and one thick device
.subckt stress_pair d1 g1 s1 b1 d2 g2 s2 b2
X1 d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.13u
X2 d2 g2 s2 b2 sg13_hv_nmos w=1u l=0.45u
.ends stress_pair

* two devices of one class, listed in both orders
.subckt stress_lv_twins d g1 g2 s b
XA d g1 s b sg13_lv_nmos w=1u l=0.13u
XB d g2 s b sg13_lv_nmos w=1u l=0.13u
.ends stress_lv_twins

.subckt stress_lv_twins_reversed d g1 g2 s b
XB d g2 s b sg13_lv_nmos w=1u l=0.13u
XA d g1 s b sg13_lv_nmos w=1u l=0.13u
.ends stress_lv_twins_reversed

.subckt stress_hv_twins d g1 g2 s b
XA d g1 s b sg13_hv_nmos w=1u l=0.45u
XB d g2 s b sg13_hv_nmos w=1u l=0.45u
.ends stress_hv_twins

.subckt stress_hv_twins_reversed d g1 g2 s b
XB d g2 s b sg13_hv_nmos w=1u l=0.45u
XA d g1 s b sg13_hv_nmos w=1u l=0.45u
.ends stress_hv_twins_reversed

* one device whose drain is named p, then n
.subckt stress_swap_pn p g n b
X1 p g n b sg13_lv_nmos w=1u l=0.13u
.ends stress_swap_pn

.subckt stress_swap_np p g n b
X1 n g p b sg13_lv_nmos w=1u l=0.13u
.ends stress_swap_np

* small drain for the coupled-node case
.subckt stress_small_nmos d g s b
X1 d g s b sg13_lv_nmos w=0.15u l=0.13u
.ends stress_small_nmos

* two devices one level down, with an inner net and port names that
* differ from the nets that the instances connect
.subckt stress_nested top bottom gate
XU top gate mid bottom stress_lv_nmos
XL mid gate bottom bottom stress_lv_nmos
.ends stress_nested
