* CFOA input follower tracking
.include cells/cfoa.sp
.csparam input_low = 0.35
.csparam input_high = {vdd - 0.35}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS VDD 0 cfoa
cload OUT 0 2p

.control
* Save the follower devices along the sweep
set pair = ( xm1 xm2 )
set nmos = ( xmtail xmm1 xmm2 xmn xmnc )
set pmos = ( xms1 xms2 xmc1 xmc2 xmp xmpc )
save v(inp) v(inm)
foreach device $pair
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
end
foreach device $nmos
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $pmos
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end

* Step 10 mV because the run's HSPICE mode solves a full operating point at every step
dc vsrc $&input_low $&input_high 10m

* Tracking error over the range and at its ends
let error_mv = 1e3*abs(v(inm) - v(inp))
let last = length(error_mv) - 1
let err_mv = vecmax(error_mv)
let err_low_mv = error_mv[0]
let err_high_mv = error_mv[last]
echo "err_mv = $&err_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_high_mv = $&err_high_mv"

* Print V_DS - V_DSAT at both ends, as magnitudes
foreach device $pair
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  echo "margin_{$device}_low_mv = $&low"
  echo "margin_{$device}_high_mv = $&high"
end
foreach device $nmos
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  echo "margin_{$device}_low_mv = $&low"
  echo "margin_{$device}_high_mv = $&high"
end
foreach device $pmos
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  echo "margin_{$device}_low_mv = $&low"
  echo "margin_{$device}_high_mv = $&high"
end
.endc
.end
