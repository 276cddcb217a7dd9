v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cfoa.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -80 -30 0 0 {name=p1 lab=INP}
C {iopin.sym} -80 -10 0 1 {name=p2 lab=INM}
C {opin.sym} 80 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} -80 10 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -80 30 0 0 {name=p5 lab=PD}
C {iopin.sym} 0 -70 3 0 {name=p6 lab=VDD}
C {iopin.sym} 0 70 1 0 {name=p7 lab=VSS}
