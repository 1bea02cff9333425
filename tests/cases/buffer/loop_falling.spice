* Loop-gain stand-in with three poles whose gain falls with the level
.subckt buffer plus minus out ibias vdd vss
rbias ibias vss 100k
* The gain falls as the level of plus rises, the rising stand-in mirrored about 0.45 V.
binput vss first i = 100u * (v(plus) - v(minus)) * (0.9 - v(plus)) / 0.45
rfirst first vss 1Meg
cfirst first vss 100p
gsecond vss second first vss 100u
rsecond second vss 10k
csecond second vss 1p
goutput vss out second vss 1m
routput out vss 20k
* An input resistance equal to routput makes the voltage ratio alone read 6 dB high.
rinput minus vss 20k
.ends buffer
