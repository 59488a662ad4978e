v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize $env(OLGUARD_VIEWS)/pad33.spice])"
description="olguard pad33: 3.3 V analog input-pad ESD cell (generated SPICE view)"
}
V {}
S {}
E {}
L 4 -140 0 -120 0 {}
L 4 120 0 140 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 -60 80 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 60 80 60 {}
L 4 0 60 0 80 {}
L 4 -120 0 -80 0 {}
L 4 -80 0 -80 -23.0 {}
L 4 -80 -37.0 -80 -60 {}
L 4 -89 -37.0 -71 -37.0 {}
L 4 -80 60 -80 37.0 {}
L 4 -80 23.0 -80 0 {}
L 4 -89 23.0 -71 23.0 {}
L 4 -80 0 -55 0 {}
L 4 -55 0 -50 -6 {}
L 4 -50 -6 -40 6 {}
L 4 -40 6 -30 -6 {}
L 4 -30 -6 -20 6 {}
L 4 -20 6 -10 -6 {}
L 4 -10 -6 -5 0 {}
L 4 -5 0 30 0 {}
L 4 30 0 30 -25.0 {}
L 4 30 -35.0 30 -60 {}
L 4 24 -35.0 36 -35.0 {}
L 4 30 60 30 35.0 {}
L 4 30 25.0 30 0 {}
L 4 24 25.0 36 25.0 {}
L 4 30 0 120 0 {}
L 4 80 -60 80 -8 {}
L 4 80 8 80 22 {}
L 4 80 60 80 48.0 {}
L 4 80 34.0 80 22 {}
L 4 71 34.0 89 34.0 {}
L 4 71 34.0 68 38.0 {}
L 4 89 34.0 92 30.0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PAD dir=inout sim_pinnumber=1}
B 5 137.5 -2.5 142.5 2.5 {name=CORE dir=inout sim_pinnumber=2}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=3}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=4}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
P 4 4 -89 -23.0 -71 -23.0 -80 -37.0 -89 -23.0 {fill=true}
P 4 4 -89 37.0 -71 37.0 -80 23.0 -89 37.0 {fill=true}
P 4 4 24 -25.0 36 -25.0 30 -35.0 24 -25.0 {fill=true}
P 4 4 24 35.0 36 35.0 30 25.0 24 35.0 {fill=true}
P 4 4 71 48.0 89 48.0 80 34.0 71 48.0 {fill=true}
A 4 -80 0 2.5 0 360 {fill=true}
A 4 30 0 2.5 0 360 {fill=true}
A 4 30 -60 2.5 0 360 {fill=true}
A 4 30 60 2.5 0 360 {fill=true}
A 4 0 -60 2.5 0 360 {fill=true}
A 4 0 60 2.5 0 360 {fill=true}
A 4 80 -60 2.5 0 360 {fill=true}
A 4 80 60 2.5 0 360 {fill=true}
A 4 80 0 8 270 180 {}
T {clamp} 94 46 0 0 0.14 0.14 {}
T {ESD} -112 -76 0 0 0.2 0.2 {layer=7}
T {@symname} 40 -76 0 0 0.2 0.2 {}
T {@name} 125 82 0 0 0.2 0.2 {}
T {PAD} -116 -16 0 0 0.16 0.16 {}
T {CORE} 116 -16 0 1 0.16 0.16 {}
T {VDD} 4 -78 0 0 0.16 0.16 {}
T {VSS} 4 64 0 0 0.16 0.16 {}
T {R} -38 -20 0 0 0.16 0.16 {}
