* arc-ledger second check, ${purpose}: ${cell} at ${corner}
.option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16
.temp ${temperature}
${models}

* cell
${cell_text}

* testbench
xc ${ports} ${cell}
${rails}
${stimulus}

.control
set num_threads=1
set numdgt=10
tran ${step} ${stop}
${measures}
quit
.endc
.end
