v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=inout}
T {IN} -95 0 0 0 0.2 0.2 {vcenter=true}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=SUM dir=inout}
T {SUM} 95 0 0 1 0.2 0.2 {vcenter=true}
L 7 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 65 0 0 0.2 0.2 {}
