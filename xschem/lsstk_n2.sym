v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* lsstk_n2.sym  Symbol of the stacked up-shifter
* ==============================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=A dir=in}
T {A} -75 -166 0 0 0.2 0.2 {}
L 4 100 -160 80 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=XH dir=out}
T {XH} 75 -166 0 1 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VDDL dir=inout}
T {VDDL} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDDH dir=inout}
T {VDDH} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
T {VSS} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VP1 dir=inout}
T {VP1} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VN1 dir=inout}
T {VN1} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VP2 dir=inout}
T {VP2} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VN2 dir=inout}
T {VN2} -75 -26 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 85 -200 0 0 0.2 0.2 {}
