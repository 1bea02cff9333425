* Stand-in whose pulse pulls in towards 0.6 V, lifts hold by 5 % of the level and pulls out towards 0.6 V
.subckt monitor in sample out ibias vdd vss
rbias ibias vss 100k
bkick in vss i = 20u * v(sample) * (v(in) - 0.6)
* The level is a slow copy of in, which the kick does not move.
ecopy copy vss in vss 1
rlevel copy level 1meg
clevel level vss 1n
bhold hold vss v = v(level) * (1 + 0.05 * v(sample))
bout out vss v = v(hold) - 0.1 * v(sample) * (v(hold) - 0.6)
.ends monitor
