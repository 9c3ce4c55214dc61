* arc-ledger test deck: one delay measure on an RC step, target node ${target} at ${level} V
* ----------------------------------------------------------------------------
* measure.sp : delay measure that ngspice runs against a named node
* ----------------------------------------------------------------------------
.temp 25
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 4n
meas tran delay trig v(in) val=0.5 rise=1 targ v(${target}) val=${level} rise=1
meas tran peak max v(out) from=0 to=4n
echo @figures step
print delay
print peak
echo @end
quit
.endc
.end
