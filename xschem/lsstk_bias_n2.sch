v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsstk_bias_n2.sch  Tap chain and segment capacitors of lsstk_n2
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {diode chain} -100 -90 0 0 0.3 0.3 {}
T {segment capacitors} -100 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD10
l=L_MD10
w=W_MD10
ng=NF_MD10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MD9
l=L_MD9
w=W_MD9
ng=NF_MD9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MD8
l=L_MD8
w=W_MD8
ng=NF_MD8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MD7
l=L_MD7
w=W_MD7
ng=NF_MD7
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MD6
l=L_MD6
w=W_MD6
ng=NF_MD6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MD5
l=L_MD5
w=W_MD5
ng=NF_MD5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MD4
l=L_MD4
w=W_MD4
ng=NF_MD4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 140 0 0 {name=MD3
l=L_MD3
w=W_MD3
ng=NF_MD3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 140 0 0 {name=MD2
l=L_MD2
w=W_MD2
ng=NF_MD2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 140 0 0 {name=MD1
l=L_MD1
w=W_MD1
ng=NF_MD1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MC5
l=L_MC5
w=W_MC5
ng=NF_MC5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 360 0 0 {name=MC4
l=L_MC4
w=W_MC4
ng=NF_MC4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MC3
l=L_MC3
w=W_MC3
ng=NF_MC3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 360 0 0 {name=MC2
l=L_MC2
w=W_MC2
ng=NF_MC2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 360 0 0 {name=MC1
l=L_MC1
w=W_MC1
ng=NF_MC1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VDDH}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VP1}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VN1}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VP2}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VN2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=J9}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=J9}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=J8}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=J8}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 sig_type=std_logic lab=J9}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=J9}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=J8}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=J8}
C {devices/lab_pin.sym} 740 30 0 0 {name=l13 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=J5}
C {devices/lab_pin.sym} 940 0 0 1 {name=l18 sig_type=std_logic lab=J5}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} -20 140 0 1 {name=l22 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l23 sig_type=std_logic lab=J5}
C {devices/lab_pin.sym} 20 140 0 0 {name=l24 sig_type=std_logic lab=J5}
C {devices/lab_pin.sym} 260 170 0 0 {name=l25 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 220 140 0 1 {name=l26 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 260 110 0 0 {name=l27 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 260 140 0 0 {name=l28 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l29 sig_type=std_logic lab=J2}
C {devices/lab_pin.sym} 460 140 0 1 {name=l30 sig_type=std_logic lab=J2}
C {devices/lab_pin.sym} 500 110 0 0 {name=l31 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 500 140 0 0 {name=l32 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 700 140 0 1 {name=l34 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 740 110 0 0 {name=l35 sig_type=std_logic lab=J2}
C {devices/lab_pin.sym} 740 140 0 0 {name=l36 sig_type=std_logic lab=J2}
C {devices/lab_pin.sym} 980 170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 140 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 110 0 0 {name=l39 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 980 140 0 0 {name=l40 sig_type=std_logic lab=J1}
C {devices/lab_pin.sym} 20 390 0 0 {name=l41 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -20 360 0 1 {name=l42 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l43 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 360 0 0 {name=l44 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 390 0 0 {name=l45 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 220 360 0 1 {name=l46 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 260 330 0 0 {name=l47 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 260 360 0 0 {name=l48 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 500 390 0 0 {name=l49 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 460 360 0 1 {name=l50 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 500 330 0 0 {name=l51 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 500 360 0 0 {name=l52 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 740 390 0 0 {name=l53 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 700 360 0 1 {name=l54 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 740 330 0 0 {name=l55 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 740 360 0 0 {name=l56 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 980 390 0 0 {name=l57 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 940 360 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 330 0 0 {name=l59 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 980 360 0 0 {name=l60 sig_type=std_logic lab=VP1}
