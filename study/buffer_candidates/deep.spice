* landed buffer with its pair in deeper weak inversion, 104 um / 4 um a side, and a 40 um / 2 um tail
.subckt buffer plus minus out ibias vdd vss
XMBIAS1 ibias ibias vss vss sg13_lv_nmos w=40u l=2u ng=8
XMTAIL1 tail ibias vss vss sg13_lv_nmos w=40u l=2u ng=8
XMMINUS1 mirror minus tail vss sg13_lv_nmos w=52u l=4u ng=8
XMMINUS2 mirror minus tail vss sg13_lv_nmos w=52u l=4u ng=8
XMPLUS1 first plus tail vss sg13_lv_nmos w=52u l=4u ng=8
XMPLUS2 first plus tail vss sg13_lv_nmos w=52u l=4u ng=8
XMDUMMYL tail vss tail vss sg13_lv_nmos w=52u l=4u ng=8
XMDUMMYR tail vss tail vss sg13_lv_nmos w=52u l=4u ng=8
XMDIODE mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMLOAD first mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMCOPY copy mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSENSE copy copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSOURCE1 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE2 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE3 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE4 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE5 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE6 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE7 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE8 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE9 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE10 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE11 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE12 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE13 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE14 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSOURCE15 out first vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMSINK1 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK2 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK3 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK4 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK5 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK6 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK7 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK8 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK9 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK10 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK11 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK12 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK13 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK14 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XMSINK15 out copy vss vss sg13_lv_nmos w=0.5u l=1u ng=1
XCC first zero cap_cmim w=22.34u l=22.34u
XRZ zero out vss rppd w=0.5u l=50u
.ends buffer
