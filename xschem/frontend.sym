v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xfrontend"
spice_sym_def=".include cells/frontend.spice"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vinp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vinn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vthp dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vthn dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=short dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=errp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=errn dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=pg dir=out}
B 5 -102.5 137.5 -97.5 142.5 {name=ib dir=in}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.25 0.25 {hcenter=true}
T {vdd} -75 -5 0 0 0.2 0.2 {}
T {vss} -75 15 0 0 0.2 0.2 {}
T {vinp} -75 35 0 0 0.2 0.2 {}
T {vinn} -75 55 0 0 0.2 0.2 {}
T {vthp} -75 75 0 0 0.2 0.2 {}
T {vthn} -75 95 0 0 0.2 0.2 {}
T {short} -75 115 0 0 0.2 0.2 {}
T {ib} -75 135 0 0 0.2 0.2 {}
T {errp} 75 -5 0 1 0.2 0.2 {}
T {errn} 75 15 0 1 0.2 0.2 {}
T {pg} 75 35 0 1 0.2 0.2 {}
