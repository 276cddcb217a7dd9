* Stand-in CFOA with second-order sections

.param rf_length = 37.81
.param rs_length = 1.0
.include res_high_po.sp

* Series R and L into 1 pF, driven and read through buffers
.subckt section in out VSS f0=1meg q=1
ein a VSS in VSS 1
r1 a b {1/(6.283185307*f0*1p*q)}
l1 b c {1/(pow(6.283185307*f0, 2)*1p)}
c1 c VSS 1p
eout out VSS c VSS 1
.ends section

.subckt cfoa INP INM OUT IBIAS PD VDD VSS
rib IBIAS VSS 10k

* input follower
xinput INP INM VSS section f0=100meg q=1.5

* gain of 3 about mid-supply, then the section into Z
bgain g VSS V = v(VDD, VSS)/2 + 3*(v(INP) - v(VDD, VSS)/2)
xgain g z VSS section f0=200meg q=2

* output follower
xoutput z OUT VSS section f0=40meg q=1
.ends cfoa
