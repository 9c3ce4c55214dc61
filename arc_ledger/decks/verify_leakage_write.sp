* arc-ledger verify leakage: ${cell} at ${corner}, state ${state}, stored value written
* ----------------------------------------------------------------------------
* verify_leakage_write.sp : held state written through the pins
* ----------------------------------------------------------------------------
.temp ${temperature}
${models}

* cell
${cell_text}

* instance
${instance}

* supplies, and inputs that open the latch, close it and set the state
${sources}

.control
set num_threads=1
set numdgt=10
option temp=${temperature}
tran ${step} ${stop}
let last = length(time) - 1
echo @figures final
${prints}
echo @end
quit
.endc
.end
