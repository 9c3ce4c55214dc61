* arc-ledger sweep: drain current against gate voltage, process section ${section}
.option gmin=1e-15
.param vdd=${vdd}
${models}

* gate sweep
vgate gate 0 0
vrail rail 0 'vdd'

* benches
${benches}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save ${saves}
${sweeps}
quit
.endc
.end
