* arc-ledger devices: off current, two-device stack and gate-induced drain current, process section ${section}
.option gmin=1e-15
.param vdd=${vdd}
${models}

* benches
${benches}

.control
set num_threads=1
set numdgt=10
${sweeps}
quit
.endc
.end
