v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* cfoa is defined in cells/cfoa.sp, extracted in build/views/cfoa.spice"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 0 80 0 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INM dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=IBIAS dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -55 -36 0 0 0.2 0.2 {}
T {INM} -55 -16 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {IBIAS} -55 4 0 0 0.2 0.2 {}
T {PD} -55 24 0 0 0.2 0.2 {}
T {VDD} -10 -46 0 0 0.2 0.2 {}
T {VSS} -10 34 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 65 -66 0 0 0.2 0.2 {}
