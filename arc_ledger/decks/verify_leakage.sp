* arc-ledger verify leakage: ${cell} at ${corner}, state ${state}
* ----------------------------------------------------------------------------
* verify_leakage.sp : one cell, one input state, fresh operating point
* ----------------------------------------------------------------------------
.temp ${temperature}
.option gmin=${gmin_coarse}
${models}

* cell
${cell_text}

* instance
${instance}

* supplies and inputs
${sources}
${nodesets}
.control
set num_threads=1
set numdgt=10
option temp=${temperature} gmin=${gmin_coarse}
op
echo @figures coarse
${prints}
echo @end
option gmin=${gmin_fine}
op
echo @figures fine
${prints}
echo @end
quit
.endc
.end
