* PA unit array

.subckt pa_array P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 VBN VCAS OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VSSP

* PA 1, pulses P1 to P6
xpa1_group1_unit1 P1 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group2_unit1 P2 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group2_unit2 P2 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group2_unit3 P2 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group3_unit1 P3 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group3_unit2 P3 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group3_unit3 P3 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group3_unit4 P3 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group3_unit5 P3 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group4_unit1 P4 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group4_unit2 P4 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group4_unit3 P4 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group4_unit4 P4 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group4_unit5 P4 VBN VCAS OUTN1 VSSP pa_unit
xpa1_group5_unit1 P5 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group5_unit2 P5 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group5_unit3 P5 VBN VCAS OUTP1 VSSP pa_unit
xpa1_group6_unit1 P6 VBN VCAS OUTN1 VSSP pa_unit

* PA 2, pulses P3 to P8
xpa2_group1_unit1 P3 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group2_unit1 P4 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group2_unit2 P4 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group2_unit3 P4 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group3_unit1 P5 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group3_unit2 P5 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group3_unit3 P5 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group3_unit4 P5 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group3_unit5 P5 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group4_unit1 P6 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group4_unit2 P6 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group4_unit3 P6 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group4_unit4 P6 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group4_unit5 P6 VBN VCAS OUTN2 VSSP pa_unit
xpa2_group5_unit1 P7 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group5_unit2 P7 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group5_unit3 P7 VBN VCAS OUTP2 VSSP pa_unit
xpa2_group6_unit1 P8 VBN VCAS OUTN2 VSSP pa_unit

* PA 3, pulses P5 to P10
xpa3_group1_unit1 P5 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group2_unit1 P6 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group2_unit2 P6 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group2_unit3 P6 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group3_unit1 P7 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group3_unit2 P7 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group3_unit3 P7 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group3_unit4 P7 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group3_unit5 P7 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group4_unit1 P8 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group4_unit2 P8 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group4_unit3 P8 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group4_unit4 P8 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group4_unit5 P8 VBN VCAS OUTN3 VSSP pa_unit
xpa3_group5_unit1 P9 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group5_unit2 P9 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group5_unit3 P9 VBN VCAS OUTP3 VSSP pa_unit
xpa3_group6_unit1 P10 VBN VCAS OUTN3 VSSP pa_unit

* Ring of dummy half stacks drawn around the array, held off: 46 half stacks are 23 units
xdummy1 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy2 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy3 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy4 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy5 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy6 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy7 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy8 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy9 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy10 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy11 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy12 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy13 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy14 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy15 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy16 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy17 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy18 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy19 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy20 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy21 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy22 VSSP VBN VCAS VSSP VSSP pa_unit
xdummy23 VSSP VBN VCAS VSSP VSSP pa_unit
* gate-load dummies: every pulse line drives exactly nine switch gates, so every group sees the same edge.
* Each is the unit's switch device alone, source and drain on VSSP, so it carries no current.
xload_p1_1 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_2 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_3 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_4 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_5 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_6 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_7 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p1_8 VSSP P1 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_1 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_2 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_3 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_4 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_5 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p2_6 VSSP P2 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p3_1 VSSP P3 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p3_2 VSSP P3 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p3_3 VSSP P3 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p4_1 VSSP P4 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p7_1 VSSP P7 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p8_1 VSSP P8 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p8_2 VSSP P8 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p8_3 VSSP P8 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_1 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_2 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_3 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_4 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_5 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p9_6 VSSP P9 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_1 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_2 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_3 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_4 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_5 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_6 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_7 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
xload_p10_8 VSSP P10 VSSP VSSP sg13_lv_nmos w=48u l=0.13u ng=8 m=1
.ends pa_array
