* arc-ledger test: one off nfet_01v8 and an off stack of two, currents from the sources
.option gmin=1e-15
${models}

* single device: drain at vdd, gate, source and bulk at 0
vdrain  drain  0 ${vdd}
vgate   gate   0 0
vsource source 0 0
vbulk   bulk   0 0
xsingle drain gate source bulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stack of two: upper drain at vdd, gates, lower source and bulk at 0
vupper       upper       0 ${vdd}
vstackgate   stackgate   0 0
vstacksource stacksource 0 0
vstackbulk   stackbulk   0 0
xupper upper stackgate middle stackbulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlower middle stackgate stacksource stackbulk sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
set numdgt=10
option temp=${temperature}
op
echo @figures stack
print i(vdrain)
print i(vsource)
print i(vbulk)
print i(vupper)
print i(vstackbulk)
echo @end
quit
.endc
.end
