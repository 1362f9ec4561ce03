v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsdn.sch  Down-shifter with a thin latch on VDDL
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Keep VDDH as a port with no devices, because the slice carries its strap through.} -160 -300 0 0 0.25 0.25 {}
T {set and reset} -60 -80 0 0 0.3 0.3 {}
T {thin latch} 200 -240 0 0 0.3 0.3 {}
T {output inverter} 680 -240 0 0 0.3 0.3 {}
N -160 -240 -100 -240 {lab=VDDH}
N -40 0 -20 0 {lab=A}
N 20 -30 20 -60 {lab=an}
N 20 30 20 60 {lab=VSS}
N 20 0 40 0 {lab=VSS}
N 40 0 40 60 {lab=VSS}
N 20 60 40 60 {lab=VSS}
N -40 240 -20 240 {lab=VDDL}
N 20 210 20 180 {lab=b}
N 20 270 20 300 {lab=A}
N 20 240 40 240 {lab=VSS}
N 40 240 40 320 {lab=VSS}
N 200 -100 220 -100 {lab=b}
N 260 -70 260 -40 {lab=an}
N 260 -130 260 -160 {lab=VDDL}
N 260 -100 280 -100 {lab=VDDL}
N 280 -100 280 -160 {lab=VDDL}
N 260 -160 280 -160 {lab=VDDL}
N 200 100 220 100 {lab=b}
N 260 70 260 40 {lab=an}
N 260 130 260 160 {lab=VSS}
N 260 100 280 100 {lab=VSS}
N 280 100 280 160 {lab=VSS}
N 260 160 280 160 {lab=VSS}
N 440 -100 460 -100 {lab=an}
N 500 -70 500 -40 {lab=b}
N 500 -130 500 -160 {lab=VDDL}
N 500 -100 520 -100 {lab=VDDL}
N 520 -100 520 -160 {lab=VDDL}
N 500 -160 520 -160 {lab=VDDL}
N 440 100 460 100 {lab=an}
N 500 70 500 40 {lab=b}
N 500 130 500 160 {lab=VSS}
N 500 100 520 100 {lab=VSS}
N 520 100 520 160 {lab=VSS}
N 500 160 520 160 {lab=VSS}
N 680 -100 700 -100 {lab=an}
N 740 -70 740 -40 {lab=X}
N 740 -130 740 -160 {lab=VDDL}
N 740 -100 760 -100 {lab=VDDL}
N 760 -100 760 -160 {lab=VDDL}
N 740 -160 760 -160 {lab=VDDL}
N 680 100 700 100 {lab=an}
N 740 70 740 40 {lab=X}
N 740 130 740 160 {lab=VSS}
N 740 100 760 100 {lab=VSS}
N 760 100 760 160 {lab=VSS}
N 740 160 760 160 {lab=VSS}
C {devices/ipin.sym} -160 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} 880 -160 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -160 -200 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} -160 -240 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -160 -120 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 240 0 0 {name=l4 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 40 320 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l9 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l10 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 200 100 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 260 40 0 1 {name=l12 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 260 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l14 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l16 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 440 100 0 0 {name=l17 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 40 0 1 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 500 160 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l20 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l21 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l22 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 680 100 0 0 {name=l23 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 740 40 0 1 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 740 160 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNH
l=L_MNH
w=W_MNH
ng=NF_MNH
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNP
l=L_MNP
w=W_MNP
ng=NF_MNP
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=MPL
l=L_MPL
w=W_MPL
ng=NF_MPL
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MNL
l=L_MNL
w=W_MNL
ng=NF_MNL
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -100 0 0 {name=MPB
l=L_MPB
w=W_MPB
ng=NF_MPB
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MNB
l=L_MNB
w=W_MNB
ng=NF_MNB
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -100 0 0 {name=MPO
l=L_MPO
w=W_MPO
ng=NF_MPO
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MNO
l=L_MNO
w=W_MNO
ng=NF_MNO
m=1
model=sg13_lv_nmos
spiceprefix=X
}
