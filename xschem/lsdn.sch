v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsdn.sch  Down-shifter with thick-oxide input inverter on VDDL
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {Keep VDDH as a port with no devices, because the slice carries its strap through.} -60 -340 0 0 0.25 0.25 {}
T {thick input inverter} -60 -240 0 0 0.3 0.3 {}
T {output inverter} 200 -240 0 0 0.3 0.3 {}
N -40 -280 300 -280 {lab=VDDH}
N -100 -60 -40 -60 {lab=A}
N -40 -120 -40 -60 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 -120 -20 -120 {lab=A}
N -40 0 -20 0 {lab=A}
N 20 -90 20 -60 {lab=an}
N 20 -60 20 -30 {lab=an}
N 20 -60 100 -60 {lab=an}
N 100 -60 180 -60 {lab=an}
N 180 -120 180 -60 {lab=an}
N 180 -60 180 0 {lab=an}
N 180 -120 220 -120 {lab=an}
N 180 0 220 0 {lab=an}
N 260 -90 260 -60 {lab=X}
N 260 -60 260 -30 {lab=X}
N 260 -60 340 -60 {lab=X}
N -40 -180 20 -180 {lab=VDDL}
N 20 -180 60 -180 {lab=VDDL}
N 60 -180 260 -180 {lab=VDDL}
N 260 -180 300 -180 {lab=VDDL}
N 20 -180 20 -150 {lab=VDDL}
N 20 -120 60 -120 {lab=VDDL}
N 60 -180 60 -120 {lab=VDDL}
N 260 -180 260 -150 {lab=VDDL}
N 260 -120 300 -120 {lab=VDDL}
N 300 -180 300 -120 {lab=VDDL}
N -40 80 20 80 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 260 80 {lab=VSS}
N 260 80 300 80 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 60 0 60 80 {lab=VSS}
N 260 30 260 80 {lab=VSS}
N 260 0 300 0 {lab=VSS}
N 300 0 300 80 {lab=VSS}
C {devices/ipin.sym} -100 -60 0 0 {name=p1 lab=A}
C {devices/opin.sym} 340 -60 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -40 -180 0 1 {name=p3 lab=VDDL}
C {devices/iopin.sym} -40 -280 0 1 {name=p4 lab=VDDH}
C {devices/iopin.sym} -40 80 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l1 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MPH
l=L_MPH
w=W_MPH
ng=NF_MPH
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNH
l=L_MNH
w=W_MNH
ng=NF_MNH
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -120 0 0 {name=MPO
l=L_MPO
w=W_MPO
ng=NF_MPO
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNO
l=L_MNO
w=W_MNO
ng=NF_MNO
m=1
model=sg13_lv_nmos
spiceprefix=X
}
