* arc-ledger ${purpose} at ${corner}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=${abstol} gmin=${gmin}
.temp ${temperature}
${models}

* cells
${cell_text}

* latches, each with its own sources and load
vvdd vdd 0 ${vdd}
${instances}

.control
set num_threads=1
set numdgt=10
tran ${step} ${stop}
${measures}
echo @figures cases
${prints}
echo @end
quit
.endc
.end
