v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsstk_n2.sch  Stacked thin-oxide up-shifter, two pairs
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -100 -90 0 0 0.3 0.3 {}
T {branch A, gated by A} -100 130 0 0 0.3 0.3 {}
T {branch B, gated by AN} -100 770 0 0 0.3 0.3 {}
T {tap decoupling} -100 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI
l=L_MPI
w=W_MPI
ng=NF_MPI
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNI
l=L_MNI
w=W_MNI
ng=NF_MNI
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MCAN
l=L_MCAN
w=W_MCAN
ng=NF_MCAN
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPLC
l=L_MPLC
w=W_MPLC
ng=NF_MPLC
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 220 0 0 {name=MPLA
l=L_MPLA
w=W_MPLA
ng=NF_MPLA
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 220 0 0 {name=MPKA
l=L_MPKA
w=W_MPKA
ng=NF_MPKA
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP2A
l=L_MP2A
w=W_MP2A
ng=NF_MP2A
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 360 0 0 {name=MN2A
l=L_MN2A
w=W_MN2A
ng=NF_MN2A
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1A
l=L_MP1A
w=W_MP1A
ng=NF_MP1A
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 500 0 0 {name=MN1A
l=L_MN1A
w=W_MN1A
ng=NF_MN1A
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN0A
l=L_MN0A
w=W_MN0A
ng=NF_MN0A
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 640 0 0 {name=MNRA
l=L_MNRA
w=W_MNRA
ng=NF_MNRA
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MPLD
l=L_MPLD
w=W_MPLD
ng=NF_MPLD
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 860 0 0 {name=MPLB
l=L_MPLB
w=W_MPLB
ng=NF_MPLB
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 860 0 0 {name=MPKB
l=L_MPKB
w=W_MPKB
ng=NF_MPKB
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP2B
l=L_MP2B
w=W_MP2B
ng=NF_MP2B
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=MN2B
l=L_MN2B
w=W_MN2B
ng=NF_MN2B
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MP1B
l=L_MP1B
w=W_MP1B
ng=NF_MP1B
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1140 0 0 {name=MN1B
l=L_MN1B
w=W_MN1B
ng=NF_MN1B
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MN0B
l=L_MN0B
w=W_MN0B
ng=NF_MN0B
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1280 0 0 {name=MNRB
l=L_MNRB
w=W_MNRB
ng=NF_MNRB
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MCP1S
l=L_MCP1S
w=W_MCP1S
ng=NF_MCP1S
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1500 0 0 {name=MCP1H
l=L_MCP1H
w=W_MCP1H
ng=NF_MCP1H
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1500 0 0 {name=MCN1S
l=L_MCN1S
w=W_MCN1S
ng=NF_MCN1S
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1500 0 0 {name=MCN1H
l=L_MCN1H
w=W_MCN1H
ng=NF_MCN1H
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1640 0 0 {name=MCP2S
l=L_MCP2S
w=W_MCP2S
ng=NF_MCP2S
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1640 0 0 {name=MCP2H
l=L_MCP2H
w=W_MCP2H
ng=NF_MCP2H
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1640 0 0 {name=MCN2S
l=L_MCN2S
w=W_MCN2S
ng=NF_MCN2S
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1640 0 0 {name=MCN2H
l=L_MCN2H
w=W_MCN2H
ng=NF_MCN2H
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=XH}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VP1}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VN1}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VP2}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VN2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l10 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l13 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} -20 220 0 1 {name=l14 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 20 190 0 0 {name=l15 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 250 0 0 {name=l17 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 220 220 0 1 {name=l18 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 260 190 0 0 {name=l19 sig_type=std_logic lab=LA}
C {devices/lab_pin.sym} 260 220 0 0 {name=l20 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 250 0 0 {name=l21 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 460 220 0 1 {name=l22 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 500 190 0 0 {name=l23 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 500 220 0 0 {name=l24 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 390 0 0 {name=l25 sig_type=std_logic lab=M2A}
C {devices/lab_pin.sym} -20 360 0 1 {name=l26 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 20 360 0 0 {name=l28 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 330 0 0 {name=l29 sig_type=std_logic lab=M2A}
C {devices/lab_pin.sym} 220 360 0 1 {name=l30 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 260 390 0 0 {name=l31 sig_type=std_logic lab=N2A}
C {devices/lab_pin.sym} 260 360 0 0 {name=l32 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l33 sig_type=std_logic lab=M1A}
C {devices/lab_pin.sym} -20 500 0 1 {name=l34 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=N2A}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 260 470 0 0 {name=l37 sig_type=std_logic lab=M1A}
C {devices/lab_pin.sym} 220 500 0 1 {name=l38 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 260 530 0 0 {name=l39 sig_type=std_logic lab=N1A}
C {devices/lab_pin.sym} 260 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 610 0 0 {name=l41 sig_type=std_logic lab=N1A}
C {devices/lab_pin.sym} -20 640 0 1 {name=l42 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 670 0 0 {name=l43 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 20 640 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 610 0 0 {name=l45 sig_type=std_logic lab=RA}
C {devices/lab_pin.sym} 220 640 0 1 {name=l46 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 260 670 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 640 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 890 0 0 {name=l49 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} -20 860 0 1 {name=l50 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 860 0 0 {name=l52 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 890 0 0 {name=l53 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 220 860 0 1 {name=l54 sig_type=std_logic lab=XHB}
C {devices/lab_pin.sym} 260 830 0 0 {name=l55 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 260 860 0 0 {name=l56 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 890 0 0 {name=l57 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 460 860 0 1 {name=l58 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 500 830 0 0 {name=l59 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 500 860 0 0 {name=l60 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l61 sig_type=std_logic lab=M2B}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l62 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 20 970 0 0 {name=l63 sig_type=std_logic lab=XH}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l64 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 970 0 0 {name=l65 sig_type=std_logic lab=M2B}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l66 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 260 1030 0 0 {name=l67 sig_type=std_logic lab=N2B}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l68 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l69 sig_type=std_logic lab=M1B}
C {devices/lab_pin.sym} -20 1140 0 1 {name=l70 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l71 sig_type=std_logic lab=N2B}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l72 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 260 1110 0 0 {name=l73 sig_type=std_logic lab=M1B}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l74 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l75 sig_type=std_logic lab=N1B}
C {devices/lab_pin.sym} 260 1140 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l77 sig_type=std_logic lab=N1B}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l78 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l79 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1250 0 0 {name=l81 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l82 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 260 1310 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1280 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l86 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l89 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l90 sig_type=std_logic lab=VP1}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l91 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l92 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1500 0 1 {name=l94 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l97 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 700 1500 0 1 {name=l98 sig_type=std_logic lab=VN1}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l99 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l100 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1640 0 1 {name=l102 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1670 0 0 {name=l105 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l106 sig_type=std_logic lab=VP2}
C {devices/lab_pin.sym} 260 1610 0 0 {name=l107 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 260 1640 0 0 {name=l108 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 500 1610 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1640 0 1 {name=l110 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1640 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l113 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 700 1640 0 1 {name=l114 sig_type=std_logic lab=VN2}
C {devices/lab_pin.sym} 740 1610 0 0 {name=l115 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l116 sig_type=std_logic lab=VDDH}
