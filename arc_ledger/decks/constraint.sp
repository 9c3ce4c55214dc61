* arc-ledger ${purpose}: ${cell} at ${corner}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=${abstol} gmin=${gmin}
.temp ${temperature}
${models}

* cell
${cell_text}

* supplies
${supplies}

* instances, one a search point, each with its own sources and load
${instances}

.control
set num_threads=1
set numdgt=10
tran ${step} ${stop}
${measures}
${prints}
quit
.endc
.end
