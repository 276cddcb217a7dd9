gm/ID sweep
* Template filled in by sizing/gmid.py, which writes one deck for every corner.

* Models
.lib ${lib} ${corner}
.temp ${temp}

* Gate drives
* The pfet gates see the sweep inverted, so one sweep covers both polarities.
vgate gate 0 0
egate_p gate_p 0 gate 0 -1

* Drains
${drains}

* Devices
${devices}

.dc vgate ${start} ${stop} ${step}

.control
set num_threads=1
${saves}
run
set wr_singlescale
set wr_vecnames
${writes}
quit
.endc

.end
