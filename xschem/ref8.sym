v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize $env(OLGUARD_VIEWS)/ref8.spice])"
description="olguard ref8: current reference, eight 10 uA sourcing branches (generated SPICE view)"
}
V {}
S {}
E {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -60 -85 40 -85 {}
L 4 0 -100 0 -85 {}
L 4 -60 -85 -60 -18 {}
L 4 -60 18 -60 85 {}
L 4 -60 85 0 85 {}
L 4 0 85 0 100 {}
L 4 -60 -10 -60 8 {}
L 4 40 -85 40 70 {}
L 4 40 -70 72 -70 {}
L 4 80 -70 100 -70 {}
L 4 40 -50 72 -50 {}
L 4 80 -50 100 -50 {}
L 4 40 -30 72 -30 {}
L 4 80 -30 100 -30 {}
L 4 40 -10 72 -10 {}
L 4 80 -10 100 -10 {}
L 4 40 10 72 10 {}
L 4 80 10 100 10 {}
L 4 40 30 72 30 {}
L 4 80 30 100 30 {}
L 4 40 50 72 50 {}
L 4 80 50 100 50 {}
L 4 40 70 72 70 {}
L 4 80 70 100 70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 97.5 -72.5 102.5 -67.5 {name=IOUT1 dir=out sim_pinnumber=3}
B 5 97.5 -52.5 102.5 -47.5 {name=IOUT2 dir=out sim_pinnumber=4}
B 5 97.5 -32.5 102.5 -27.5 {name=IOUT3 dir=out sim_pinnumber=5}
B 5 97.5 -12.5 102.5 -7.5 {name=IOUT4 dir=out sim_pinnumber=6}
B 5 97.5 7.5 102.5 12.5 {name=IOUT5 dir=out sim_pinnumber=7}
B 5 97.5 27.5 102.5 32.5 {name=IOUT6 dir=out sim_pinnumber=8}
B 5 97.5 47.5 102.5 52.5 {name=IOUT7 dir=out sim_pinnumber=9}
B 5 97.5 67.5 102.5 72.5 {name=IOUT8 dir=out sim_pinnumber=10}
P 4 5 -100 -100 80 -100 80 100 -100 100 -100 -100 {}
P 4 4 -65 4 -55 4 -60 12 -65 4 {fill=true}
P 4 4 72 -74 72 -66 80 -70 72 -74 {fill=true}
P 4 4 72 -54 72 -46 80 -50 72 -54 {fill=true}
P 4 4 72 -34 72 -26 80 -30 72 -34 {fill=true}
P 4 4 72 -14 72 -6 80 -10 72 -14 {fill=true}
P 4 4 72 6 72 14 80 10 72 6 {fill=true}
P 4 4 72 26 72 34 80 30 72 26 {fill=true}
P 4 4 72 46 72 54 80 50 72 46 {fill=true}
P 4 4 72 66 72 74 80 70 72 66 {fill=true}
A 4 -60 0 18 0 360 {}
A 4 0 -85 2.5 0 360 {fill=true}
A 4 40 -70 2.5 0 360 {fill=true}
A 4 40 -50 2.5 0 360 {fill=true}
A 4 40 -30 2.5 0 360 {fill=true}
A 4 40 -10 2.5 0 360 {fill=true}
A 4 40 10 2.5 0 360 {fill=true}
A 4 40 30 2.5 0 360 {fill=true}
A 4 40 50 2.5 0 360 {fill=true}
A 4 40 70 2.5 0 360 {fill=true}
T {ΔVBE/R} -36 -8 0 0 0.14 0.14 {}
T {8 x 10 uA} -36 6 0 0 0.14 0.14 {}
T {IOUT1} 70 -83 0 1 0.12 0.12 {}
T {IOUT2} 70 -63 0 1 0.12 0.12 {}
T {IOUT3} 70 -43 0 1 0.12 0.12 {}
T {IOUT4} 70 -23 0 1 0.12 0.12 {}
T {IOUT5} 70 -3 0 1 0.12 0.12 {}
T {IOUT6} 70 17 0 1 0.12 0.12 {}
T {IOUT7} 70 37 0 1 0.12 0.12 {}
T {IOUT8} 70 57 0 1 0.12 0.12 {}
T {@symname} -96 -118 0 0 0.2 0.2 {}
T {@name} 84 104 0 0 0.2 0.2 {}
T {VDD} 4 -116 0 0 0.14 0.14 {}
T {VSS} 4 102 0 0 0.14 0.14 {}
