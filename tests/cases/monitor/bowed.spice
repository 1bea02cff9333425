* Track-and-hold stand-in of 10 fF whose out is hold + 0.1 (hold - 0.45)^2 in volts, and an ideal replica buffer
.subckt monitor in sample out ibias vdd vss
rbias ibias vss 100k
bswitch in hold i = v(sample) / 1.2 * (v(in) - v(hold))
chold hold vss 10f
bout out vss v = v(hold) + 0.1 * (v(hold) - 0.45)^2
.ends monitor

.subckt buffer plus minus out ibias vdd vss
rbias ibias vss 100k
eout out vss plus vss 1
.ends buffer
