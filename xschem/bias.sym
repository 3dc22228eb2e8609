v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
spice_sym_def=".include cells/bias.spice"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ib_inc dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ib_dec dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ib_cmfb dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ib_dac dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vdd_inc dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vdd_dec dir=inout}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.25 0.25 {hcenter=true}
T {vdd} -75 -5 0 0 0.2 0.2 {}
T {vss} -75 15 0 0 0.2 0.2 {}
T {en} -75 35 0 0 0.2 0.2 {}
T {ib_inc} 75 -5 0 1 0.2 0.2 {}
T {ib_dec} 75 15 0 1 0.2 0.2 {}
T {ib_cmfb} 75 35 0 1 0.2 0.2 {}
T {ib_dac} 75 55 0 1 0.2 0.2 {}
T {vdd_inc} 75 75 0 1 0.2 0.2 {}
T {vdd_dec} 75 95 0 1 0.2 0.2 {}
