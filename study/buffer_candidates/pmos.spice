* pmos pair in the tail's well, as first worked out by hand before the sizing
.subckt buffer plus minus out ibias vdd vss
XMBIAS1 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMFOLD1 pbias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1
XMPBIAS1 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMTAIL1 tail pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XMPLUS1 first plus tail tail sg13_lv_pmos w=40u l=0.5u ng=8
XMMINUS1 mirror minus tail tail sg13_lv_pmos w=40u l=0.5u ng=8
XMDIODE mirror mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
XMLOAD first mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
XMCOPY copy mirror vss vss sg13_lv_nmos w=2u l=1u ng=1
XMSENSE copy copy vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSINK1 out first vss vss sg13_lv_nmos w=30u l=1u ng=15
XMSOURCE1 out copy vdd vdd sg13_lv_pmos w=30u l=1u ng=15
XCC first zero cap_cmim w=16.6u l=16.6u
XRZ zero out vss rppd w=0.5u l=50u
.ends buffer
