* Track-and-hold stand-in behind a low-pass of 5 ns on a copy of in
.subckt monitor in sample out ibias vdd vss
rbias ibias vss 100k
ecopy copy vss in vss 1
rfilter copy filtered 5k
cfilter filtered vss 1p
bswitch filtered hold i = v(sample) / 1.2 * (v(filtered) - v(hold))
chold hold vss 10f
eout out vss hold vss 1
.ends monitor
