* cc_count: the mirror of tests/cases/structure/cc_exact.gds2
.subckt cc_exact vdd vss out ibias vcm
XM3_1 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_2 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_3 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_4 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_5 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_6 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM3_7 x ibf vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM4_1 ibias ibias vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM4_2 ibias ibias vss vss sg13_lv_nmos w=1u l=0.2u ng=1
XM2 out x vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
XRF ibias ibf vss rppd w=0.5u l=0.3u b=0
.ends cc_exact
