v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=inout}
T {INP} -95 -40 0 0 0.2 0.2 {vcenter=true}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=inout}
T {INN} -95 0 0 0 0.2 0.2 {vcenter=true}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=inout}
T {OUT} 95 0 0 1 0.2 0.2 {vcenter=true}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=inout}
T {IBIAS} -95 40 0 0 0.2 0.2 {vcenter=true}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
L 7 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 85 0 0 0.2 0.2 {}
