* arc-ledger verify paths: ${path} at ${corner}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=${abstol}
.temp ${temperature}
${models}

* cells
${cell_text}

* path
vvdd vdd 0 ${vdd}
vlaunch ${launch} 0 pwl(0 0 1 0)${prepared}
${instances}
cend ${capture} 0 ${load}

.control
set num_threads=1
set numdgt=10
${runs}
quit
.endc
.end
