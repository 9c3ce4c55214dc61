* arc-ledger leakage: every state side by side, process section ${section}
.option gmin=1e-15
.param vdd=${vdd}
${models}

* cells
${cells}

* states
${states}

.control
set num_threads=1
set numdgt=10
${sweeps}
quit
.endc
.end
