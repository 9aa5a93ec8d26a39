* halves: two core halves, P and N, written by hand in the form of the annotated core netlist
.subckt halves INP INN OUTP OUTN VCC VCAS VST VBP VBN VSS
* HALF P
XQ1P c1p INP__xq1p_b xp VSS npn13g2 nx=2
X10 yp__x10_c xp__x10_b VSS__x10_e VSS npn13g2 nx=2
X11 yp__x11_c xp__x11_b VSS__x11_e VSS npn13g2 nx=2
XQ3P gp VCAS__xq3p_b yp VSS npn13g2 nx=2
XQ5P INP__xq5p_c VST__xq5p_b yp__xq5p_e VSS npn13g2 nx=1
XQ4P c4p gp__xq4p_b OUTP__xq4p_e VSS npn13g2 nx=2
X20 VSS__x20_0 xp__x20_1 VSS rppd w=2u l=8.99u
X21 INP__x21_0 gp__x21_1 VSS rppd w=2u l=4.705u
X22 gp__x22_0 VCC VSS rppd w=5u l=5.99u
X23 gp__x23_0 INP__x23_1 cap_cmim w=2.29u l=2.29u
X24 yp__x24_0 VBP VCC VCC sg13_hv_pmos w=2u l=0.4u
X25 OUTP__x25_0 VBN VSS__x25_2 VSS sg13_hv_nmos w=4u l=0.45u
Cw0 xp__emitter1xn0 VSS 3f
Cw1 xp__emitter1xn1 VSS 3f
Cw2 xp__emitter1xn0 INP__label0xn0 0.5f
Cw3 xp__emitter1xn0 xp__emitter1xn1 5f
Cw4 yp xp__emitter1xn1 0.5f
Cw5 yp VSS 10f
Cw6 gp VSS 4f
Cw7 gp INP__label0xn0 0.2f
Cw8 INP__label0xn0 VSS 2f
Cw9 OUTP VSS 3f
Rh0 VSS__x10_e VSS__w0 1
Rh1 VSS__x11_e VSS__w0 1
Rh2 VSS__w0 VSS 0.25
Rh3 VSS__x20_0 VSS 0.5
Rh4 xp xp__w0 2
Rh5 xp__w0 xp__x20_1 4
Rh6 xp__w0 xp__x10_b 4
Rh7 xp__w0 xp__x11_b 4
Rh8 xp__w0 xp__emitter1xn0 0.1
Rh9 xp__emitter1xn1 xp__x20_1 0.1
Rh10 gp__x21_1 gp__w0 1
Rh11 gp__w0 gp 2
Rh12 gp__w0 gp__x22_0 2
Rh13 gp__w0 gp__xq4p_b 4
Rh14 gp__w0 gp__x23_0 4
Rh15 INP__x21_0 INP__w0 0.5
Rh16 INP__w0 INP__xq1p_b 1
Rh17 INP__w0 INP__xq5p_c 1
Rh18 INP__w0 INP__x23_1 2
Rh19 INP__w0 INP 0.5
Rh20 INP INP__label0xn0 0.1
Rh21 yp yp__x10_c 1
Rh22 yp yp__x11_c 1
Rh23 yp yp__xq5p_e 1
Rh24 yp yp__x24_0 1
Rh25 OUTP__xq4p_e OUTP 1
Rh26 OUTP OUTP__x25_0 1
Rh27 VSS__x25_2 VSS 1
* HALF N
XQ1N c1n INN__xq1n_b xn VSS npn13g2 nx=2
X30 yn__x30_c xn__x30_b VSS__x30_e VSS npn13g2 nx=2
X31 yn__x31_c xn__x31_b VSS__x31_e VSS npn13g2 nx=2
XQ3N gn VCAS__xq3n_b yn VSS npn13g2 nx=2
XQ5N INN__xq5n_c VST__xq5n_b yn__xq5n_e VSS npn13g2 nx=1
XQ4N c4n gn__xq4n_b OUTN__xq4n_e VSS npn13g2 nx=2
X40 VSS__x40_0 xn__x40_1 VSS rppd w=2u l=8.99u
X41 INN__x41_0 gn__x41_1 VSS rppd w=2u l=4.705u
X42 gn__x42_0 VCC VSS rppd w=5u l=5.99u
X43 gn__x43_0 INN__x43_1 cap_cmim w=2.29u l=2.29u
X44 yn__x44_0 VBP VCC VCC sg13_hv_pmos w=2u l=0.4u
X45 OUTN__x45_0 VBN VSS__x45_2 VSS sg13_hv_nmos w=4u l=0.45u
Cw20 xn VSS 8.5f
Cw21 xn xp__emitter1xn0 0.5f
Cw22 yn VSS 12f
Cw23 gn VSS 3f
Cw24 INN VSS 4f
Cw25 OUTN VSS 5f
Rh30 VSS__x30_e VSS__w1 2
Rh31 VSS__x31_e VSS__w1 2
Rh32 VSS__w1 VSS 0.5
Rh33 VSS__x40_0 VSS 0.5
Rh34 xn xn__w0 1
Rh35 xn__w0 xn__x40_1 2
Rh36 xn__w0 xn__x30_b 2
Rh37 xn__w0 xn__x31_b 2
Rh38 gn__x41_1 gn__w0 2
Rh39 gn__w0 gn 1
Rh40 gn__w0 gn__x42_0 1
Rh41 gn__w0 gn__xq4n_b 1
Rh42 gn__w0 gn__x43_0 1
Rh43 INN__x41_0 INN__w0 1
Rh44 INN__w0 INN__xq1n_b 2
Rh45 INN__w0 INN__xq5n_c 2
Rh46 INN__w0 INN__x43_1 2
Rh47 INN__w0 INN 1
Rh48 yn yn__x30_c 1
Rh49 yn yn__x31_c 1
Rh50 yn yn__xq5n_e 1
Rh51 yn yn__x44_0 1
Rh52 OUTN__xq4n_e OUTN 1
Rh53 OUTN OUTN__x45_0 1
Rh54 VSS__x45_2 VSS 1
Rfloat0 net_0_1 0 1e15
.ends halves
