* slice with latn closer to p1eh and decidep closer to dip
.subckt slice inp inm outp outn latp latn decidep decidem strobe p1eh p2h vdd vss
X0 outp inm tail vss sg13_lv_nmos w=5u l=0.45u
X1 outn inp tail vss sg13_lv_nmos w=5u l=0.45u
X2 outp net_1_n113 vss rppd l=19u w=0.5u b=0
X3 outn net_2_n113 vss rppd l=19u w=0.5u b=0
Cw0 inp vss 2f
Cw1 inp p2h 0.05f
Cw2 inm vss 2f
Cw3 inm p2h 0.05f
Cw4 inp inm 1f
Cw5 xpreamp_midp vss 2f
Cw6 xpreamp_midp strobe 0.5f
Cw7 xpreamp_midm vss 2f
Cw8 xpreamp_midm strobe 0.5f
Cw9 xpreamp_midp xpreamp_midm 1f
Cw10 outp vss 2f
Cw11 outp strobe 0.5f
Cw12 outn vss 2f
Cw13 outn strobe 0.5f
Cw14 outp outn 1f
Cw15 latp vss 2f
Cw16 latp strobe 0.5f
Cw17 latn vss 2f
Cw18 latn strobe 0.5f
Cw19 latp latn 1f
Cw20 xlatch_dip vss 2f
Cw21 xlatch_dip strobe 0.5f
Cw22 xlatch_din vss 2f
Cw23 xlatch_din strobe 0.5f
Cw24 xlatch_dip xlatch_din 1f
Cw25 decidep vss 2f
Cw26 decidep strobe 0.5f
Cw27 decidem vss 2f
Cw28 decidem strobe 0.5f
Cw29 decidep decidem 1f
Cw30 outp net_1_n113 0.4f
Cw31 outn net_2_n113 0.4f
Cw32 latp outp 0.3f
Cw33 latn outn 0.3f
Cw34 latn p1eh 0.35f
Cw35 decidep xlatch_dip 1.5f
Cw36 decidem xlatch_din 0.5f
Cw37 xsr_qbar vss 1f
Cw38 xsr_qint vss 1f
Cw39 xsr_qbar decidep 0.1f
Cw40 xsr_qint decidem 0.1f
Cw41 xsr_n1 vdd 0.5f
Cw42 xsr_n2 vdd 0.5f
Cw43 xsr_qbuf vss 1f
Cw44 inp xsampler_bottom 0.3f
Cw45 inm xsampler_bottomdummy 0.3f
.ends slice
