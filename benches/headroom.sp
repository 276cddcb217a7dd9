* CFOA follower headroom
.include cells/cfoa.sp
.csparam input_low = 0.35
.csparam input_high = {vdd - 0.35}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
vsrc SRC 0 dc {vdd/2}
rsrc SRC INP 1k
xdut INP INM OUT IBIAS 0 VDD 0 cfoa
cload OUT 0 2p

.control
* Group devices by leaf, model
set xfol_native = ( xm1 xm2 )
set xfol_nmos = ( xmtail xmm1 xmm2 )
set xfol_pmos = ( xms1 xms2 xmc1 xmc2 )
set cfol_nmos = ( xmn xmnx xmnc xmncc )
set cfol_pmos = ( xmp xmpx xmpc xmpcc )

* Save V_DS and V_DSAT
save v(inp) v(inm)
foreach device $xfol_native
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
end
foreach device $xfol_nmos
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $xfol_pmos
  save @m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach device $cfol_nmos
  save @m.xdut.xcfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach device $cfol_pmos
  save @m.xdut.xcfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end

* Sweep the input range
dc vsrc $&input_low $&input_high 10m
let last = length(v(inp)) - 1
let margin_min_mv = 1e6

* Print margins at both ends
foreach device $xfol_native
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  if low < margin_min_mv
    let margin_min_mv = low
  end
  if high < margin_min_mv
    let margin_min_mv = high
  end
  echo "margin_xfol_{$device}_low_mv = $&low"
  echo "margin_xfol_{$device}_high_mv = $&high"
end
foreach device $xfol_nmos
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  if low < margin_min_mv
    let margin_min_mv = low
  end
  if high < margin_min_mv
    let margin_min_mv = high
  end
  echo "margin_xfol_{$device}_low_mv = $&low"
  echo "margin_xfol_{$device}_high_mv = $&high"
end
foreach device $xfol_pmos
  let margin = 1e3*(abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xxfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  if low < margin_min_mv
    let margin_min_mv = low
  end
  if high < margin_min_mv
    let margin_min_mv = high
  end
  echo "margin_xfol_{$device}_low_mv = $&low"
  echo "margin_xfol_{$device}_high_mv = $&high"
end
foreach device $cfol_nmos
  let margin = 1e3*(abs(@m.xdut.xcfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcfol.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  if low < margin_min_mv
    let margin_min_mv = low
  end
  if high < margin_min_mv
    let margin_min_mv = high
  end
  echo "margin_cfol_{$device}_low_mv = $&low"
  echo "margin_cfol_{$device}_high_mv = $&high"
end
foreach device $cfol_pmos
  let margin = 1e3*(abs(@m.xdut.xcfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcfol.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let low = margin[0]
  let high = margin[last]
  if low < margin_min_mv
    let margin_min_mv = low
  end
  if high < margin_min_mv
    let margin_min_mv = high
  end
  echo "margin_cfol_{$device}_low_mv = $&low"
  echo "margin_cfol_{$device}_high_mv = $&high"
end
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
