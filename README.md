# coqfoa

coqfoa is a low-voltage current-feedback op-amp (CFOA) for SKY130, designed as hard IP for a
1.2 V rail (1.14 V to 1.26 V, 0 C to 70 C). It drives 2 pF plus its feedback network with at
least 15 MHz of closed-loop bandwidth at 14 dB, and it is built with quasi-floating gates
(QFG): the idle device of every class-AB pair has its gate coupled to the driven gate by a MIM
capacitor and biased through a poly resistor.

```
            +-----------+  GP, GN   +-----------+          +-----------+
  INP ----->| cfoa_xfol |==========>| cfoa_cfol |--- Z --->| cfoa_ofol |---+---> OUT
            |  input    |           |  current  |    |     |  output   |   |
  INM <---->|  follower |           |  follower |   C_Z    |  follower |   |
   |        +-----------+           +-----------+    |     +-----------+   |
   |              ^                       ^         VSS          ^         |
   |              +------------ cfoa_bias (IBIAS) ---------------+         |
   |                                                                       |
   +------------------------------ R_F (12 kOhm, on chip) -----------------+
   |
  R_G (user, res_high_po, w = 1.41 um)
   |
  VREF (mid-supply)
```

The input follower copies INP onto INM. Its class-AB output pair (NMOS driven, PMOS
quasi-floating) supplies the current that the gain network draws from INM, and cascoded 1:1
copies of that pair deliver the same current into Z. C_Z integrates it, and the output
follower copies Z onto OUT. The gain is 1 + R_F/R_G.

## Results

Figures are from the schematic with estimated wire loads, at the five corners of
`signoff/cfoa.limits.toml` (tt; ss 1.14 V 0 C and 70 C with high R and C; ss 1.14 V 70 C with
low R and C; ff 1.26 V 0 C with low R and C). Each was made by
`signoff sim signoff/cfoa.toml BENCH --corner CORNER` (offset with `--samples 30`), the same
benches that `signoff run` judges. The core is not drawn yet, so no figure is from an
extracted layout, and the model is not built yet.

| Row | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| Closed-loop bandwidth, 14 dB | at least 15 MHz | 16.3 MHz | ss_hot | schematic |
| Peaking, 6 to 20 dB | at most 1 dB | 0.06 dB | ss_hot_lowrc, 20 dB | schematic |
| Input follower peaking in place | at most 1 dB | 1.63 dB, **unmet** | ss_hot_lowrc, 20 dB | schematic |
| Output follower peaking in place | at most 1 dB | 0.05 dB | ff_cold | schematic |
| Gain, 80 mVpp at 100 kHz, 14 dB (tt) | 13.5 to 14.5 dB | 13.78 dB | tt | schematic |
| Gain, 80 mVpp at 100 kHz, 14 dB | 13.5 to 14.5 dB | 13.72 dB | ss_hot | schematic |
| Gain error, 6 to 20 dB | within 0.5 dB | -0.23 dB | ff_cold, 20 dB | schematic |
| Tracking error, 0.35 V to VDD - 0.35 V | at most 20 mV | 0.17 mV | ss_cold | schematic |
| Input offset sigma, 30 samples | at most 5 mV | 3.8 mV | ss_hot | schematic |
| THD, 400 mVpp at 1 MHz, 14 dB | at most -50 dBc | -48.1 dBc, **unmet** | ss_hot | schematic |
| Slew rate, 0.37 V to 0.77 V | at least 20 V/us | 26.9 V/us | ss_hot | schematic |
| Power, mid-supply input | at most 0.72 mW | 0.51 mW | tt | schematic |
| QFG settling 20 us after power-up | at most 5 mV | 0.003 mV | ss_cold | schematic |
| Input noise at 1 MHz (stretch) | at most 25 nV/rtHz | 33.1 nV/rtHz, unmet | ss_hot | schematic |
| Model against transistors, bandwidth | at most 10% | not built | | model |

Every unmet row and every part not built yet is listed in `signoff/pending`, which CI prints.
The design failures met so far, with their causes and fixes, are in `doc/design_notes.rst`,
and the review of the plan in `doc/design_review.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input, 0.35 V to VDD - 0.35 V |
| INM | inout | inverting input, low impedance; R_G connects here |
| OUT | output | drives 2 pF plus R_F + R_G |
| IBIAS | input | 10 uA bias current sunk by the IP, from a source on the supply |
| VDD | supply | 1.14 V to 1.26 V |
| VSS | ground | |

Size R_G as the same kit resistor as R_F (`sky130_fd_pr__res_high_po`, w = 1.41 um) and solve
its length from the kit model, whose head adds about 221 Ohm at this width:
R = 221 + 325 (l + 0.247)/1.409 Ohm. `benches/feedback.inc` does this for a gain in dB.

## Using the project

You need the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice, Python 3 with NumPy and pytest,
and `signoff`, the sign-off command installed on this machine. Two commands do everything:

| Command | What it does |
|---|---|
| `make` | simulates every bench at the typical corner and prints its figures (`CORNER=ss_hot make` for another corner) |
| `make test` | the CI test: unit tests of the project's measurement scripts, then `signoff run signoff/cfoa.toml` whole, then the pending list |

`make tables` regenerates the gm/ID tables in `sizing/tables` from the project's own ngspice
sweeps, and `make blocks` runs the block benches that no row reads (input follower output
impedance, Z node resistance, and each follower's own loop).

`signoff` judges the benches at every corner, with mismatch where a row asks for it, and
against the locked limits. The last line of `signoff run` is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, and the run exits 0. `SIGNOFF FAIL` and `SIGNOFF ERROR` exit non-zero and
fail CI.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file, and the top `cfoa.sp` with R_F |
| `benches/` | ngspice decks of the rows and block benches, the gain network, and the THD and start-up scripts |
| `signoff/` | the configuration, the locked limits (a copy, not edited here) and the pending list |
| `layout/` | the gdstk script that draws the core's GDS cells into `build/gds` (`make layout`) |
| `sizing/` | the gm/ID sweep and the tables it generates |
| `tests/` | unit tests, their cases, and the planted faults |
| `doc/` | design notes and the design review |

The original 0.18 um, 1 V design that this IP adapts is described in "Low-Voltage CFOA with
Bulk-Driven, Quasi-Floating-Gate and Bulk-Driven-Quasi-Floating-Gate MOS Transistors"
(T. Thongleam), Section III.B. Its figures are context only.
