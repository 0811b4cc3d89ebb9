v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=inout}
L 7 -120 0 -100 0 {}
T {IREF} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=IB_INT dir=inout}
L 7 120 -80 100 -80 {}
T {IB_INT} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=IB_X1 dir=inout}
L 7 120 -40 100 -40 {}
T {IB_X1} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IB_X8 dir=inout}
L 7 120 0 100 0 {}
T {IB_X8} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=IB_SERVO dir=inout}
L 7 120 40 100 40 {}
T {IB_SERVO} 95 34 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=IB_REP dir=inout}
L 7 120 80 100 80 {}
T {IB_REP} 95 74 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 7 0 -140 0 -120 {}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 7 0 140 0 120 {}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 100 -140 0 1 0.2 0.2 {}
