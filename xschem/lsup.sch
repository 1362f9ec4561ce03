v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsup.sch  Up-shifting level shifter with cross-coupled latch
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -60 -240 0 0 0.3 0.3 {}
T {latch} 340 -340 0 0 0.3 0.3 {}
T {output inverter} 620 -340 0 0 0.3 0.3 {}
T {load on an} 100 120 0 0 0.3 0.3 {}
N -100 -60 -40 -60 {lab=A}
N -40 -120 -40 -60 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 -120 -20 -120 {lab=A}
N -40 0 -20 0 {lab=A}
N 20 -90 20 -60 {lab=an}
N 20 -60 20 -30 {lab=an}
N 20 -60 100 -60 {lab=an}
N -40 -180 20 -180 {lab=VDDL}
N 20 -180 60 -180 {lab=VDDL}
N 20 -180 20 -150 {lab=VDDL}
N 20 -120 60 -120 {lab=VDDL}
N 60 -180 60 -120 {lab=VDDL}
N 20 30 20 80 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 60 0 60 80 {lab=VSS}
N -40 80 20 80 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 260 80 {lab=VSS}
N 260 80 300 80 {lab=VSS}
N 300 80 440 80 {lab=VSS}
N 440 80 480 80 {lab=VSS}
N 480 80 700 80 {lab=VSS}
N 700 80 740 80 {lab=VSS}
N 180 -280 220 -280 {lab=VDDH}
N 220 -280 260 -280 {lab=VDDH}
N 260 -280 480 -280 {lab=VDDH}
N 480 -280 520 -280 {lab=VDDH}
N 520 -280 700 -280 {lab=VDDH}
N 700 -280 740 -280 {lab=VDDH}
N 180 -20 220 -20 {lab=VDDL}
N 260 10 260 40 {lab=an}
N 260 -20 300 -20 {lab=VSS}
N 300 -20 300 80 {lab=VSS}
N 520 -20 560 -20 {lab=VDDL}
N 480 10 480 40 {lab=A}
N 480 -20 440 -20 {lab=VSS}
N 440 -20 440 80 {lab=VSS}
N 260 -170 260 -140 {lab=qn}
N 260 -140 260 -100 {lab=qn}
N 260 -100 260 -50 {lab=qn}
N 200 -100 260 -100 {lab=qn}
N 480 -170 480 -120 {lab=q}
N 480 -120 480 -100 {lab=q}
N 480 -100 480 -50 {lab=q}
N 480 -100 520 -100 {lab=q}
N 300 -200 320 -200 {lab=q}
N 320 -200 320 -120 {lab=q}
N 320 -120 480 -120 {lab=q}
N 440 -200 400 -200 {lab=qn}
N 400 -200 400 -140 {lab=qn}
N 400 -140 260 -140 {lab=qn}
N 260 -230 260 -280 {lab=VDDH}
N 260 -200 220 -200 {lab=VDDH}
N 220 -200 220 -280 {lab=VDDH}
N 480 -230 480 -280 {lab=VDDH}
N 480 -200 520 -200 {lab=VDDH}
N 520 -200 520 -280 {lab=VDDH}
N 700 -170 700 -110 {lab=X}
N 700 -110 700 -50 {lab=X}
N 700 -110 780 -110 {lab=X}
N 640 -200 660 -200 {lab=qn}
N 640 -20 660 -20 {lab=qn}
N 640 -200 640 -110 {lab=qn}
N 640 -110 640 -20 {lab=qn}
N 600 -110 640 -110 {lab=qn}
N 700 -230 700 -280 {lab=VDDH}
N 700 -200 740 -200 {lab=VDDH}
N 740 -200 740 -280 {lab=VDDH}
N 700 10 700 80 {lab=VSS}
N 700 -20 740 -20 {lab=VSS}
N 740 -20 740 80 {lab=VSS}
N 100 180 120 180 {lab=an}
N 160 130 160 150 {lab=VSS}
N 160 210 160 230 {lab=VSS}
N 160 180 200 180 {lab=VSS}
C {devices/ipin.sym} -100 -60 0 0 {name=p1 lab=A}
C {devices/opin.sym} 780 -110 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -40 -180 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} 180 -280 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -40 80 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l1 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 560 -20 0 1 {name=l3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l5 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l6 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 260 40 0 1 {name=l7 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 480 40 0 0 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 180 0 0 {name=l9 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 160 130 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPI
l=L_MPI
w=W_MPI
ng=NF_MPI
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI
l=L_MNI
w=W_MNI
ng=NF_MNI
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 1 {name=MP1
l=L_MP1
w=W_MP1
ng=NF_MP1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=MP2
l=L_MP2
w=W_MP2
ng=NF_MP2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -20 0 0 {name=MN1
l=L_MN1
w=W_MN1
ng=NF_MN1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -20 0 1 {name=MN2
l=L_MN2
w=W_MN2
ng=NF_MN2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -200 0 0 {name=MPO
l=L_MPO
w=W_MPO
ng=NF_MPO
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -20 0 0 {name=MNO
l=L_MNO
w=W_MNO
ng=NF_MNO
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 180 0 0 {name=MCA
l=L_MCA
w=W_MCA
ng=NF_MCA
m=1
model=sg13_lv_nmos
spiceprefix=X
}
