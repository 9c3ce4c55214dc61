* arc-ledger test: one off pfet and one off nfet of lpflow_clkinvkapwr_2
.option gmin=1e-15
.temp 25
${models}

* pfet off: gate, source and bulk at vdd, drain at 0
vpdrain  pdrain  0 0
vpgate   pgate   0 ${vdd}
vpsource psource 0 ${vdd}
vpbulk   pbulk   0 ${vdd}
xp pdrain pgate psource pbulk sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

* nfet off: drain at vdd, gate, source and bulk at 0
vndrain  ndrain  0 ${vdd}
vngate   ngate   0 0
vnsource nsource 0 0
vnbulk   nbulk   0 0
xn ndrain ngate nsource nbulk sky130_fd_pr__nfet_01v8 w=420000u l=150000u

.control
set num_threads=1
set numdgt=10
op
echo @figures single
print i(vpdrain)
print i(vpgate)
print i(vpsource)
print i(vpbulk)
print i(vndrain)
print i(vngate)
print i(vnsource)
print i(vnbulk)
echo @end
quit
.endc
.end
