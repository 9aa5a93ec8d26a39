* halfcell, extracted by Magic, with the wire resistance of its HBT nets from the layout
.subckt halfcell INP OUTP VCC VSS
XQ1 VCC INP__xq1_b xp__xq1_e VSS npn13g2 nx=1
XQ2_0 yp__xq2_0_c xp__xq2_0_b VSS__xq2_0_e VSS npn13g2 nx=1
XQ2_1 yp__xq2_1_c xp__xq2_1_b VSS__xq2_1_e VSS npn13g2 nx=1
XQ3 gp__xq3_c VCC yp__xq3_e VSS npn13g2 nx=2
XQ4 VCC gp__xq4_b OUTP VSS npn13g2 nx=1
XRE xp__xre_0 VSS__xre_1 VSS rppd w=1e-06 l=4e-06
XRF gp__xrf_0 INP__xrf_1 VSS rppd w=1e-06 l=2e-05
Cw0 gp VSS 3f
Rh0 VSS VSS__xq2_0_e 2
Rh1 VSS VSS__xq2_1_e 3
Rh2 VSS VSS__xre_1 1
Rh3 xp__w0 xp__xq1_e 1
Rh4 xp__w0 xp__xq2_0_b 4
Rh5 xp__w0 xp__xq2_1_b 4
Rh6 xp__w0 xp__xre_0 0.5
Rh7 INP INP__xrf_1 0.25
Rh8 INP INP__xq1_b 1
Rh9 gp__w0 gp__xrf_0 0.5
Rh10 gp__w0 gp__xq3_c 4
Rh11 gp__w0 gp__xq3_c 4
Rh12 gp__w0 gp__xq4_b 6
.ends halfcell
