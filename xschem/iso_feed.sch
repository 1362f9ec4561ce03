v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* iso_feed.sch  Feed-through wire of the iso row
* ==============================================================
}
G {}
K {}
V {}
S {}
E {}
T {one Metal2 wire from edge to edge, no devices} -120 -120 0 0 0.3 0.3 {}
C {devices/ipin.sym} -120 -40 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -40 -200 0 1 {name=p2 lab=VDDL}
C {devices/iopin.sym} -40 200 0 1 {name=p3 lab=VSS}
