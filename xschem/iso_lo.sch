v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* iso_lo.sch  Isolation cell holding X low while ISO is asserted
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {ISO inverter} -60 -260 0 0 0.3 0.3 {}
T {NAND2} 200 -260 0 0 0.3 0.3 {}
T {output inverter} 560 -260 0 0 0.3 0.3 {}
T {stack loads} 380 40 0 0 0.3 0.3 {}
N -120 40 -40 40 {lab=ISO}
N -40 -120 -40 40 {lab=ISO}
N -40 40 -40 120 {lab=ISO}
N -40 -120 -20 -120 {lab=ISO}
N -40 120 -20 120 {lab=ISO}
N 20 -90 20 0 {lab=isob}
N 20 0 20 90 {lab=isob}
N 20 0 100 0 {lab=isob}
N 200 -120 220 -120 {lab=A}
N 200 120 220 120 {lab=A}
N 200 20 220 20 {lab=isob}
N 380 -120 420 -120 {lab=isob}
N 260 -90 260 -50 {lab=y}
N 260 -50 260 -10 {lab=y}
N 260 -50 460 -50 {lab=y}
N 460 -90 460 -50 {lab=y}
N 460 -50 540 -50 {lab=y}
N 540 -50 580 -50 {lab=y}
N 260 50 260 70 {lab=ns}
N 260 70 260 90 {lab=ns}
N 580 -120 580 -50 {lab=y}
N 580 -50 580 120 {lab=y}
N 580 -120 620 -120 {lab=y}
N 580 120 620 120 {lab=y}
N 660 -90 660 0 {lab=X}
N 660 0 660 90 {lab=X}
N 660 0 740 0 {lab=X}
N -40 -200 20 -200 {lab=VDDL}
N 20 -200 60 -200 {lab=VDDL}
N 60 -200 260 -200 {lab=VDDL}
N 260 -200 300 -200 {lab=VDDL}
N 300 -200 460 -200 {lab=VDDL}
N 460 -200 500 -200 {lab=VDDL}
N 500 -200 660 -200 {lab=VDDL}
N 660 -200 700 -200 {lab=VDDL}
N 20 -200 20 -150 {lab=VDDL}
N 20 -120 60 -120 {lab=VDDL}
N 60 -200 60 -120 {lab=VDDL}
N 260 -200 260 -150 {lab=VDDL}
N 260 -120 300 -120 {lab=VDDL}
N 300 -200 300 -120 {lab=VDDL}
N 460 -200 460 -150 {lab=VDDL}
N 460 -120 500 -120 {lab=VDDL}
N 500 -200 500 -120 {lab=VDDL}
N 660 -200 660 -150 {lab=VDDL}
N 660 -120 700 -120 {lab=VDDL}
N 700 -200 700 -120 {lab=VDDL}
N -40 200 20 200 {lab=VSS}
N 20 200 60 200 {lab=VSS}
N 60 200 260 200 {lab=VSS}
N 260 200 300 200 {lab=VSS}
N 300 200 440 200 {lab=VSS}
N 440 200 660 200 {lab=VSS}
N 440 150 440 200 {lab=VSS}
N 660 200 700 200 {lab=VSS}
N 20 150 20 200 {lab=VSS}
N 20 120 60 120 {lab=VSS}
N 60 120 60 200 {lab=VSS}
N 660 150 660 200 {lab=VSS}
N 660 120 700 120 {lab=VSS}
N 700 120 700 200 {lab=VSS}
N 260 150 260 200 {lab=VSS}
N 260 20 300 20 {lab=VSS}
N 300 20 300 120 {lab=VSS}
N 260 120 300 120 {lab=VSS}
N 300 120 300 200 {lab=VSS}
C {devices/ipin.sym} -120 -40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -120 40 0 0 {name=p2 lab=ISO}
C {devices/opin.sym} 740 0 0 0 {name=p3 lab=X}
C {devices/iopin.sym} -40 -200 0 1 {name=p4 lab=VDDL}
C {devices/iopin.sym} -40 200 0 1 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 200 20 0 0 {name=l3 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 200 120 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l5 sig_type=std_logic lab=isob}
C {devices/lab_pin.sym} 260 70 0 1 {name=l6 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 400 120 0 0 {name=l8 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 440 90 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 300 0 0 {name=l11 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 440 270 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 440 300 0 1 {name=l13 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 440 330 0 1 {name=l14 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI
l=L_MPI
w=W_MPI
ng=NF_MPI
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNI
l=L_MNI
w=W_MNI
ng=NF_MNI
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MPA
l=L_MPA
w=W_MPA
ng=NF_MPA
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -120 0 0 {name=MPB
l=L_MPB
w=W_MPB
ng=NF_MPB
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 20 0 0 {name=MNB
l=L_MNB
w=W_MNB
ng=NF_MNB
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 0 {name=MNA
l=L_MNA
w=W_MNA
ng=NF_MNA
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=MNC
l=L_MNC
w=W_MNC
ng=NF_MNC
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=MPC
l=L_MPC
w=W_MPC
ng=NF_MPC
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=MPO
l=L_MPO
w=W_MPO
ng=NF_MPO
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MNO
l=L_MNO
w=W_MNO
ng=NF_MNO
m=1
model=sg13_lv_nmos
spiceprefix=X
}
