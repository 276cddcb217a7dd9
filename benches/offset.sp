* CFOA input offset and bias current
.param gain_db = 14
.param gain_set = {gain_db}
.include cells/cfoa.sp
.include benches/feedback.inc

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa

* R_F replica across 1 V
* Keep it the last device, so that it leaves the amplifier's mismatch draws unchanged.
* Its own mismatch draw moves a sample's ib_ua by up to about 0.1 uA, against a sigma near 2.4 uA.
vrf_replica RF_REPLICA 0 1
xrf_replica RF_REPLICA 0 0 sky130_fd_pr__res_high_po w=1.41 l={rf_length}

* Use KLU, four times faster
.option klu

.control
save v(inp) v(inm) v(out) i(vref) i(vrf_replica)

* Read the set gain
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo "gain_db = $&gain_db"

* Use a settled transient, because a failed op falls back silently.
tran 50n 4u 0 50n
let offset = v(inm) - v(inp)
meas tran offset_v avg offset from=3u to=4u
let vos_mv = 1e3*offset_v
echo "vos_mv = $&vos_mv"

* Sum the INM currents
meas tran rg_current avg i(vref) from=3u to=4u
let drop = v(out) - v(inm)
meas tran rf_drop avg drop from=3u to=4u
meas tran rf_replica_current avg i(vrf_replica) from=3u to=4u
let rf_current = -rf_drop*rf_replica_current
let ib_ua = 1e6*(rg_current - rf_current)
echo "ib_ua = $&ib_ua"
.endc
.end
