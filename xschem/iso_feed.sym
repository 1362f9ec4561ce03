v {xschem version=3.4.7 file_version=1.2
* ==============================================================
* iso_feed.sym  Symbol of the feed-through wire of the iso row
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 20 -60 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDL dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -46 0 0 0.2 0.2 {}
T {VDDL} -55 14 0 0 0.2 0.2 {}
T {VSS} 5 43 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
