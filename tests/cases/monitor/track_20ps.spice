* Track-and-hold stand-in that joins in to 10 fF through 1 ohm at the top of the pulse
.subckt monitor in sample out ibias vdd vss
rbias ibias vss 100k
* A conductance that follows sample, so that no switching event falls between time steps
bswitch in hold i = v(sample) / 1.2 * (v(in) - v(hold))
chold hold vss 10f
eout out vss hold vss 1
.ends monitor
