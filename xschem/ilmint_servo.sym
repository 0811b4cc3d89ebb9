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
B 5 -122.5 -42.5 -117.5 -37.5 {name=INT dir=inout}
L 7 -120 -40 -100 -40 {}
T {INT} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCM dir=inout}
L 7 -120 0 -100 0 {}
T {VCM} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VPLUS dir=inout}
L 7 120 0 100 0 {}
T {VPLUS} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=inout}
L 7 -120 40 -100 40 {}
T {IBIAS} -95 34 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 -100 0 -80 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 7 0 100 0 80 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 100 -100 0 1 0.2 0.2 {}
