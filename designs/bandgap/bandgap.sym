v {xschem version=3.4.7 file_version=1.2}
K {note="Written by minshunt draw bandgap from designs/bandgap/sizing.json. Do not edit: 'make update' rewrites it."
type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include ../../designs/bandgap/bandgap.spice"
}
G {}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VREC dir=inout}
L 4 0 -80 0 -60 {}
T {VREC} 5 -55 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VREF dir=out}
L 4 100 -20 80 -20 {}
T {VREF} 75 -15 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=READY dir=out}
L 4 100 20 80 20 {}
T {READY} 75 5 0 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
