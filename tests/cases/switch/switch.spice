* switch (sarprobe generate switch)
.subckt switch in gate_n gate_p hold vdd vss
XMN hold gate_n in vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP hold gate_p in vdd sg13_lv_pmos w=2u l=0.13u ng=1
XCH hold vss cap_cmim w=8.16u l=8.16u
XTW vdd vdd ntap1 R=225.8 w=1u l=0.78u
XTB vss vss ptap1 R=19.6 w=17.45u l=0.78u
XTT vss vss ptap1 R=19.6 w=17.45u l=0.78u
XTL vss vss ptap1 R=31.1 w=0.78u l=10.76u
XTR vss vss ptap1 R=31.1 w=0.78u l=10.76u
.ends switch
