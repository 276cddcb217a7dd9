# coqfoa

coqfoa is a low-voltage current-feedback op-amp (CFOA) for SKY130, designed as hard IP for a
1.2 V rail (1.14 V to 1.26 V, 0 C to 70 C). It drives 2 pF plus its feedback network with at
least 15 MHz of closed-loop bandwidth at 14 dB. It is built with quasi-floating gates
(QFG). The idle device of each class-AB pair has its gate coupled to the driven gate by a MIM
capacitor and biased through a poly resistor. A power-down pin (PD) turns every branch off, and
the amplifier is settled again within about 1.5 us of PD falling.

```
            +-----------+  GP, GN   +-----------+          +-----------+
  INP ----->| cfoa_xfol |==========>| cfoa_cfol |--- Z --->| cfoa_ofol |---+---> OUT
            |  input    |<--- X ----|  class-AB |    |     |  output   |   |
            |  follower |           |  pair and |   C_Z    |  follower |   |
            +-----------+           |  copies   |    |     +-----------+   |
                  ^                 +-----------+   VSS          ^         |
                  |                       | X                    |         |
                  +------- cfoa_bias -----|----------------------+         |
                         (IBIAS, PD)     R_S (0.5 kOhm)                    |
                                          |                                |
  INM <-----------------------------------+---- R_F (9.0 kOhm) ------------+
   |
  R_G (user, res_high_po, w = 1.41 um)
   |
  VREF (mid-supply)
```

The input follower copies INP onto X, its own output, which its loop senses. The class-AB pair
at X (NMOS driven, PMOS quasi-floating) supplies the current that the gain network draws from
INM through R_S. Cascoded 1:1 copies of that pair, drawn in one array with it, deliver the
same current into Z. C_Z integrates it, and the output follower copies Z onto OUT. The gain is
1 + R_F/R_G. R_S sits outside the follower loop and gives the follower's inductive output the
real part that keeps V(INM) flat at high gain.

## Results

Each figure is the worst over the five corners of `signoff/cfoa.limits.toml`, except where the
row names the crossing ff, 1.14 V, 70 C with high R and C. The corners are:

- tt, at 1.2 V, 27 C
- ss_cold and ss_hot, ss at 1.14 V, 0 C and 70 C, with high R and C
- ss_hot_lowrc, ss at 1.14 V, 70 C, with low R and C
- ff_cold_highrc, ff at 1.26 V, 0 C, with high R and C

Rows marked "extracted core" come from `signoff run signoff/cfoa_core.toml`, which simulates
the extracted netlist of the whole drawn core. The others come from `signoff run signoff/cfoa.toml`, which
simulates each drawn leaf extracted, under the schematic top, and fits the Python model to
those leaves at each corner. Both extractions include wire resistance. The figures are from
those two runs on this revision of the circuit and layout.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| Closed-loop bandwidth, 14 dB | at least 15 MHz | 15.6 MHz | ss_hot | extracted core |
| Bandwidth margin, 14 dB (project row) | at least 16.5 MHz | 15.6 MHz, unmet | ss_hot | extracted core |
| Peaking, 6 to 20 dB | at most 1 dB | 0.72 dB | ss_hot_lowrc, 6 dB | extracted core |
| Input follower peaking in place | at most 1 dB | 0.33 dB | ss_hot_lowrc, 6 dB | extracted core |
| Output follower peaking in place | at most 1 dB | 0.0003 dB | ss_hot_lowrc, 20 dB | extracted core |
| Gain, 80 mVpp at 100 kHz, 14 dB | 13.5 to 14.5 dB | 13.89 dB | ss_hot | extracted core |
| Slew rate, 0.37 V to 0.77 V, 14 dB | at least 20 V/us | 23.3 V/us | ss_hot | extracted core |
| Power, mid-supply input | at most 0.72 mW | 0.54 mW | tt | extracted core |
| QFG settling 20 us after power-up | at most 5 mV | 0.042 mV | ff_cold_highrc | extracted core |
| Supply rejection, VDD to OUT at 100 kHz and 1 MHz, 14 dB | at most -40 dB | -44.1 dB | ss_hot | extracted core |
| IR drop, VDD pin to any device | at most 5 mV | 1.89 mV | ff_cold_highrc | extracted core |
| IR rise, VSS pin to any device | at most 5 mV | 1.67 mV | ff_cold_highrc | extracted core |
| Gain, 80 mVpp at 100 kHz, 14 dB (tt) | 13.5 to 14.5 dB | 13.90 dB | tt | extracted leaves |
| Gain error, 6 to 20 dB | within 0.5 dB | -0.14 dB | ff_cold_highrc, 20 dB | extracted leaves |
| Tracking error, 0.35 V to VDD - 0.35 V | at most 20 mV | 0.33 mV | ss_hot_lowrc | extracted leaves |
| Input offset sigma, 30 samples | at most 5 mV | 3.75 mV | ss_hot | extracted leaves |
| Inverting-input bias current, nominal devices | within 0.5 uA | 0.020 uA | ff_cold_highrc, 20 dB | extracted leaves |
| Supply rejection, as above | at most -40 dB | -44.0 dB | ss_hot | extracted leaves |
| THD, 400 mVpp at 1 MHz, 14 dB | at most -50 dBc | -54.4 dBc | ss_hot | extracted leaves |
| THD at ff, 1.14 V, 70 C, high R and C | at most -50 dBc | -50.63 dBc | that crossing | extracted leaves |
| Input noise at 1 MHz (stretch) | at most 25 nV/rtHz | 31.6 nV/rtHz, unmet | ss_hot | extracted leaves |
| Model against transistors, bandwidth at 14 dB | at most 10% | 4.2% | ss_hot | model and extracted leaves |
| Peaking of the model, 6 to 20 dB | at most 1 dB | 0.89 dB | ss_hot_lowrc, 6 dB | model |
| Supply current with PD high, bias source included | at most 1 uA | 0.0081 uA | ss_hot | extracted leaves |
| Wake-up, PD falling to OUT and every QFG gate settled | at most 10 us | 1.44 us | ss_cold | extracted leaves |
| Peaking with IBIAS at 8 and 12 uA (project row) | at most 1 dB | 1.45 dB, unmet | ss_hot_lowrc, 6 dB, 8 uA | extracted leaves |
| Peaking with 3 pF at OUT (project row) | at most 1 dB | 1.29 dB, unmet | ss_hot_lowrc, 6 dB | extracted leaves |
| Bandwidth at 14 dB with IBIAS at 8 and 12 uA (project row) | at least 15 MHz | 15.7 MHz | ss_hot, 12 uA | extracted leaves |

The tracking row ramps INP at 0.2 mV/us from 0.35 V to VDD - 0.35 V, held at both ends, and
reads V(INM) - V(INP) at a solution point at least every 1 mV of input. Each run prints its
largest input step (`step_mv`) and the ramp's own error (`lag_mv`, under 0.001 mV).

Both `signoff run signoff/cfoa.toml` and `signoff run signoff/cfoa_core.toml` end SIGNOFF OPEN.
Every locked row is met, and three project rows are missed and listed in `signoff/pending`
with their best figures. The peaking rows with IBIAS at 8 uA and with 3 pF of load miss only at
ss_hot_lowrc and 6 dB, and the bandwidth margin misses at ss_hot. The output follower's
compensation zero now follows its g_m over IBIAS, so V(OUT)/V(Z) stays flat at 12 uA. The two peaking rows are limited by the input follower's inductance at 8 uA and by the
output pole with 3 pF. The attempts to close them are in the design notes, "Stability over the
bias current and the load". The stretch noise row is missed and printed, and it gates nothing.
`make crossings` (extracted leaves, outside CI) meets every locked row at the three crossings.
This includes the 6 dB peaking at ff, 1.14 V, 70 C with low R and C (0.87 dB). It misses the
same two project rows at the two low-R crossings, and `signoff/pending` lists those as well.

The datasheet (`doc/datasheet.rst`) gives each row's typical value at tt beside its worst, and
the figures that you need to place the IP, from `make characterise` on the extracted core. At
14 dB the gain stays within 1% of its mid-supply value for OUT from 0.37 V to 0.71 V at every
corner, and supply rejection is -45.5 dB at 100 kHz and -44.1 dB at 1 MHz at worst (ss_hot).
The supply current is 446 uA at tt and 487 uA at ff, 1.26 V, 70 C. Every peaking row holds with
IBIAS at 9.25 uA and 12 uA, and with 2.5 pF of load.

The amplifier is specified for gains of 6 to 20 dB. Below that it peaks more (see
the datasheet, "Setting the gain"). The inverting-input bias current from mismatch has a
sigma of 1.48 to 1.60 uA over the five corners (`ib_ua` in the offset runs of the same leaf
run). You can expect an output offset sigma of about R_F times that, about 12 to 16 mV at any
gain, on top of the input offset times the gain. The records, "Output offset", give the split
from 30 mismatch samples at 6 and 20 dB, in which the two parts add with a correlation of 0.31
to 0.35.

## Typical curves

The curves below come from `make plots`, on the extracted leaves at the corners named on each.

![Closed-loop magnitude](doc/plot_response.png)
![Z_X through R_S](doc/plot_zx.png)
![Step response](doc/plot_step.png)
![Input-referred noise](doc/plot_noise.png)

The supply rejection and output impedance curves come from `make characterise`, on the
extracted core at every corner.

![Supply to OUT](doc/plot_supply.png)
![Output impedance](doc/plot_zout.png)

## Model

`model/cfoa_model.py` is a small-signal model of the amplifier. It holds these parts:

- the input follower as a real pole times a pair, with its inductive output
  Z_X = R_X + sL (1 - s tau_X + s^2 kappa_X)
- R_S
- the copies, with the Miller current that they pass into Z
- Z_0 in parallel with C_Z
- the output follower, a real pole times a pair
- the gain network

It gives the closed-loop response, gain error, transimpedance, inverting-input
resistance and input-referred noise. The `model` bench (`benches/model.py`) fits it at the run's
corner to block runs of the extracted leaves (`benches/model_blocks.sp`) and compares it with
the whole amplifier at 14 dB in the same run. The datasheet is the user guide of the IP. It
gives the model's equations, its fitted parameters and its agreement with the transistors at
every corner.

Every unmet row and every part not built yet is listed in `signoff/pending`, which CI prints.
The design notes record the design failures met so far, with their causes and fixes. The
design review records the review of the plan, with the block benches and the crossings.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input, 0.35 V to VDD - 0.35 V |
| INM | inout | inverting input, low impedance, where R_G connects |
| OUT | output | drives 2 pF plus R_F + R_G |
| IBIAS | input | 10 uA bias current sunk by the IP from a source on the supply. The pin sits at 0.68 V to 0.78 V while the amplifier runs and rises to the source's compliance in power-down. |
| PD | input | power-down at CMOS levels on VDD, high turns the amplifier off. You must drive it, because it has no pull resistor. |
| VDD | supply | 1.14 V to 1.26 V |
| VSS | ground | |

## Power-down

With PD high the IBIAS pin is cut off from the reference diode by a PMOS switch, and the bias
lines are pulled to the rails. The driven class-AB gates go to VSS while the quasi-floating gates
follow VQP to VDD, so both devices of every class-AB pair are off. OUT is not driven and rests at
VREF through R_F and R_G. The supply current over the five corners, the bias source's output
device included, is in the results table. At ff, 1.26 V, 70 C it is 0.53 uA, mostly in the
output PMOS.

A transmission gate across each QFG resistor holds the gate at VQP in power-down and for about
2 us after PD falls (a ramp discharged by a copy of the bias current), so the gates do not
have to settle through their 0.8 MOhm resistors. The wake-up time in the results table runs from
PD falling to the last time that OUT is more than 10 mV or a QFG gate more than 5 mV from its
settled value. Released from power-down after a supply ramp with PD high, the amplifier reaches the
idle point of a ramp with PD low within 0.01 mV (`benches/modes.sp`, `make blocks`). PD has no
pull resistor, because one within the current budget would be about 12 MOhm. A floating PD
leaves the amplifier in an undefined state.

## Gain network

You should make R_G the same kit resistor as R_F (`sky130_fd_pr__res_high_po`, w = 1.41 um)
and solve its length from the kit model. At this width the model gives
R = 221 + 325 (l + 0.247)/1.409 Ohm (l in um), in which the 221 Ohm is the head of the resistor.
`benches/feedback.inc` does this for a gain in dB.

The peaking rows and the bias and load ranges over which they hold are met with no capacitance
at INM beyond that of R_G. Capacitance added at INM raises the peaking, most at 6 dB, and a
small amount takes the 6 dB peaking at ss_hot_lowrc over 1 dB. Place R_G beside the INM pin and
keep the route short.

## Layout

The core is drawn by `layout/cfoa_layout.py`, which reads every device size, resistor length and
capacitor size from the netlists in `cells/` and writes one GDS cell per leaf and the top cell
`cfoa` into `build/gds`. The core is 153.72 um x 101.89 um (15,663 um2). The four leaves stand
side by side between a VSS rail along the bottom and a VDD rail along the top, each 3.5 um wide
in metal 1 and metal 2 with via arrays, and R_S and R_F lie under VSS. In each leaf the NMOS
arrays stack up from VSS and the PMOS arrays down from VDD, with the MIM capacitors between them
or over the arrays (C_Z over the class-AB PMOS array). The power-down devices of `cfoa_bias`
stand in a second column of that leaf, whose width the 8 um x 8 um MOS capacitor of the hold
delay sets, and the hold switches and pull-downs of the followers beside their QFG resistors.
The class-AB pair and its copies are interdigitated ABBA blocks with the rail, drain and cascode
strips of each block stacked. The input pairs are common-centroid. Each island ends in a
dummy in the same diffusion whose gate and strips are on the net of the island end, except for
the hold delay's two 8 um long devices, which match nothing. Every array sits in a tap ring
strapped in metal 1 with a contact every micron, the PMOS arrays in n-well rings, and the
class-AB PMOS arrays inside p+ guard rings as well. The ports are PD, IBIAS and INP on metal 4
at the left edge, INM and OUT on metal 3 at the bottom edge, and VDD and VSS on the rails. The
only substrate net is VSS. In `signoff run signoff/cfoa_core.toml`, DRC (KLayout and Magic)
reports no violation and LVS matches 75 devices and 7 ports. Density and antenna rules were not
run (no cell is marked for density). The extraction includes wire resistance (2472 fF and 12959 resistors of wiring).

![Layout of the core](doc/layout.png)

`doc/layout.png` is generated by `make layout-png`, which draws it with KLayout from the built GDS.

## Views

`make views` draws the layout and writes the views that you need to place the core in a chip
into `build/views`:

| File | Contents |
|---|---|
| `cfoa.gds` | the drawn core, a copy of `build/gds/cfoa.gds` |
| `cfoa.lef` | the abstract: CLASS BLOCK, SIZE 153.72 BY 101.89 and ORIGIN 0 2.81, so that its coordinates are those of the GDS |
| `cfoa.spice` | the extracted netlist with wire resistance, which `signoff/cfoa_core.toml` simulates |

`layout/cfoa_lef.py` writes the LEF from the GDS. Each pin is the metal under the port's label:
PD, IBIAS and INP on met4 at the left edge, INM and OUT on met3 at the bottom edge, and VDD
and VSS on the rails in met1 and met2. Every other shape from li1 to met4 is listed under OBS
as drawn, so a router sees the gaps between them. Keep signal routes off the core with a
routing blockage, because the quasi-floating gates are high-impedance nodes. Nothing is drawn
on met5. The `lef` check of `signoff run signoff/cfoa_core.toml` compares the LEF with the GDS:
its size, each pin on its own net's metal, and all metal under a PIN or OBS.

Two views are written by hand and committed: the xschem symbol `views/cfoa.sym` and the
SystemVerilog stub `views/cfoa.sv`, which has no behaviour. Both keep the port order of
`.subckt cfoa` in `cells/cfoa.sp`: INP, INM, OUT, IBIAS, PD, VDD, VSS. Add `views` to
`XSCHEM_LIBRARY_PATH` to place the symbol. It has no schematic, and a netlist of a schematic
that places it holds a comment line where the subcircuit would be, so include `cells/cfoa.sp`
or `build/views/cfoa.spice` in your testbench. `make views-check` reads the stub with
`iverilog -g2012` and `verilator --lint-only -Wall`, netlists `tests/cases/cfoa_views.sch` with
xschem in batch mode, and checks the instance line and the net on each pin against
`cells/cfoa.sp`.

## Using the project

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice, Python 3 with NumPy, pytest and
gdstk 1.0.3, `signoff`, the sign-off command installed on this machine, with Magic, and
Icarus Verilog, Verilator and xschem for the check of the views. Two commands do everything:

| Command | What it does |
|---|---|
| `make` | draws the layout, then simulates every row bench at the typical corner in one `signoff sim` call spread over all cores, prints every figure, and fails at the end if a row was missed or a run failed (`CORNER=ss_hot make` for another corner, `JOBS=2 make` for two cores) |
| `make test` | the CI test: unit tests of the project's scripts, the check of the symbol and the stub, the layout and the views from source, `signoff run` whole on `signoff/cfoa.toml` and `signoff/cfoa_core.toml`, then the pending list |

`.ci/run` installs ngspice, Icarus Verilog, Verilator and xschem from Debian where they are
missing, and stops if Magic is missing, since Debian has no package of it. It installs the
Python packages into a virtual environment in `build/venv` and puts its
`bin` first on PATH, because a distribution's own Python refuses packages from pip. After one
run you can use the same environment by putting `build/venv/bin` first on your PATH.

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/gds` |
| `make blocks` | runs the block benches that no row reads: Z_X, Z_0, each follower's own loop, the mode changes through power-down, and the headroom of every device over the input range (on the schematic) |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and R, C ranges that the locked corners do not hold (`benches/crossings.toml`), outside CI |
| `make tables` | regenerates the gm/ID tables in `sizing/tables` from the project's own ngspice sweeps |
| `make plots` | fits the model, runs the record benches of `benches/records.toml` and draws the typical curves with the model dashed into `doc/plot_*.png` (needs matplotlib), outside CI |
| `make records` | runs bandwidth and peaking at 0 to 26 dB at every corner, the noise spectrum and the mismatch split of the output offset into `doc/records.rst`, then fits the model at every corner and writes its records and its comparison with those runs into `doc/model_records.rst`, outside CI |
| `make characterise` | runs the integration benches of `benches/characterisation.toml` on the extracted core at every corner (supply rejection and output impedance against frequency, output swing, supply current, power-on, recovery after clipping) and the peaking bench over bias current and load on the extracted leaves (`benches/margins.toml`), and writes `doc/characterisation.rst`, `doc/plot_supply.png` and `doc/plot_zout.png` (needs matplotlib), outside CI |
| `make layout-png` | redraws `doc/layout.png` (needs KLayout) |
| `make views` | draws the layout and writes the GDS, LEF and extracted netlist of the core into `build/views` |
| `make views-check` | checks the port order of `views/cfoa.sym` and `views/cfoa.sv` against `cells/cfoa.sp` |

On a fresh clone on 8 cores, `make` took 51 s after the layout was drawn (306 s of processor
time). On a clean clone of this revision in `/tmp/ci-clean`, `time bash .ci/run` with an
empty HOME took 18.6 minutes on 8 cores and 108 minutes of processor time (105 user, 2.8
system). Within that run the spec rows of `signoff/cfoa.toml` took 8.7 minutes, its planted
faults 4.6 minutes and the spec rows of `signoff/cfoa_core.toml` 2.5 minutes. The rest went to
package installs, `make`, the unit tests and the check of the views. Both configurations ended
SIGNOFF OPEN (the lock check is N/A there, since no `../shared` sits beside that clone) with
the pending list of the five rows named above. The same benches took 8.1 minutes and 47 minutes
of processor time in the run of the revision before, which changed no circuit, bench or check,
so the run time depends on the machine. A machine with 2 cores needs at least 54 minutes, which
is the processor time of this run spread over two cores. No such run was made. The row decks solve with KLU,
which is about four times faster than ngspice's default solver on the extracted netlists. The
`noise` bench and the model's block deck keep the default solver, because `.noise` prints nothing
with KLU.

`signoff` judges the benches at every corner, with mismatch where a row asks for it, and
against the locked limits. For the drawn core it also requires zero DRC errors and an LVS
match, and simulates the extracted netlist. The last line of `signoff run` is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, and the run exits 0. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero and
fail CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file, and the top `cfoa.sp` with R_F and R_S |
| `benches/` | ngspice decks of the rows and block benches, the gain network, and the THD and start-up scripts |
| `signoff/` | the two configurations, the locked limits (a copy, not edited here) and the pending list |
| `layout/` | the gdstk script that draws the core, the LEF writer, and the KLayout script of its picture |
| `sizing/` | the gm/ID sweep and the tables it generates |
| `model/` | the Python model, its fitting and its records |
| `views/` | the xschem symbol and SystemVerilog stub of the core, and the script that checks their port order |
| `tests/` | unit tests, their cases, and the planted faults |
| `doc/` | the datasheet, design notes, the design review, the records and the scripts that make them, the typical curves and the layout picture |

The original 0.18 um, 1 V design that this IP adapts is described in "Low-Voltage CFOA with
Bulk-Driven, Quasi-Floating-Gate and Bulk-Driven-Quasi-Floating-Gate MOS Transistors"
(T. Thongleam), Section III.B. Its figures are context only.
