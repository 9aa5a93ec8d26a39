* tia_core: differential Darlington TIA core with follower outputs and two replica halves
* Sizes from python -m kimtrimbias.hand.sizing (kimtrimbias.hand.core.SIZES). Resistors are rppd of
* 2 um width, RC of 5 um for its 3.5 mA, drawn lengths from the resistor array's sheet model. MIM from
* cap_cmim, sized with its area and edge terms on the 5 nm grid.

.subckt tia_core INP INN OUTP OUTN RINP RINN ROUTP ROUTN VCC VCCR VCAS VST VBP VBN VCASR VSTR VBNR VSS

* Q1 FOLLOWER, HALF P
XR1CP VCC C1P VSS rppd w=2u l=4.5350u
XCB1P C1P VSS cap_cmim w=25.765u l=25.765u
XQ1P C1P INP XP VSS npn13G2 Nx=2
XREP XP VSS VSS rppd w=2u l=8.9900u

* GAIN STAGE, Q2 IN TWO EQUAL UNITS, AND SPLIT, HALF P
XQ2P_0 YP XP VSS VSS npn13G2 Nx=2
XQ2P_1 YP XP VSS VSS npn13G2 Nx=2
XQ3P GP VCAS YP VSS npn13G2 Nx=2
XQ5P INP VST YP VSS npn13G2 Nx=1
XRCP VCC GP VSS rppd w=5u l=5.9900u
XRFP GP INP VSS rppd w=2u l=4.7050u
XCFP GP INP cap_cmim w=2.290u l=2.290u

* OUTPUT FOLLOWER, HALF P
XR4CP VCC C4P VSS rppd w=2u l=5.6100u
XCB4P C4P VSS cap_cmim w=25.765u l=25.765u
XQ4P C4P GP OUTP VSS npn13G2 Nx=2

* CASCODE-EMITTER BIAS, 14 UNITS, HALF P
XMIP_0 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_1 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_2 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_3 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_4 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_5 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_6 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_7 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_8 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_9 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_10 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_11 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_12 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIP_13 YP VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1

* FOLLOWER SINK, 6 UNITS, HALF P
XMSP_0 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSP_1 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSP_2 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSP_3 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSP_4 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSP_5 OUTP VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* Q1 FOLLOWER, HALF N
XR1CN VCC C1N VSS rppd w=2u l=4.5350u
XCB1N C1N VSS cap_cmim w=25.765u l=25.765u
XQ1N C1N INN XN VSS npn13G2 Nx=2
XREN XN VSS VSS rppd w=2u l=8.9900u

* GAIN STAGE, Q2 IN TWO EQUAL UNITS, AND SPLIT, HALF N
XQ2N_0 YN XN VSS VSS npn13G2 Nx=2
XQ2N_1 YN XN VSS VSS npn13G2 Nx=2
XQ3N GN VCAS YN VSS npn13G2 Nx=2
XQ5N INN VST YN VSS npn13G2 Nx=1
XRCN VCC GN VSS rppd w=5u l=5.9900u
XRFN GN INN VSS rppd w=2u l=4.7050u
XCFN GN INN cap_cmim w=2.290u l=2.290u

* OUTPUT FOLLOWER, HALF N
XR4CN VCC C4N VSS rppd w=2u l=5.6100u
XCB4N C4N VSS cap_cmim w=25.765u l=25.765u
XQ4N C4N GN OUTN VSS npn13G2 Nx=2

* CASCODE-EMITTER BIAS, 14 UNITS, HALF N
XMIN_0 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_1 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_2 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_3 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_4 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_5 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_6 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_7 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_8 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_9 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_10 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_11 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_12 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1
XMIN_13 YN VBP VCC VCC sg13_hv_pmos w=2u l=0.4u ng=1

* FOLLOWER SINK, 6 UNITS, HALF N
XMSN_0 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSN_1 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSN_2 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSN_3 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSN_4 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSN_5 OUTN VBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* Q1 FOLLOWER, HALF RP
XR1CRP VCCR C1RP VSS rppd w=2u l=4.5350u
XCB1RP C1RP VSS cap_cmim w=25.765u l=25.765u
XQ1RP C1RP RINP XRP VSS npn13G2 Nx=2
XRERP XRP VSS VSS rppd w=2u l=8.9900u

* GAIN STAGE, Q2 IN TWO EQUAL UNITS, AND SPLIT, HALF RP
XQ2RP_0 YRP XRP VSS VSS npn13G2 Nx=2
XQ2RP_1 YRP XRP VSS VSS npn13G2 Nx=2
XQ3RP GRP VCASR YRP VSS npn13G2 Nx=2
XQ5RP RINP VSTR YRP VSS npn13G2 Nx=1
XRCRP VCCR GRP VSS rppd w=5u l=5.9900u
XRFRP GRP RINP VSS rppd w=2u l=4.7050u
XCFRP GRP RINP cap_cmim w=2.290u l=2.290u

* OUTPUT FOLLOWER, HALF RP
XR4CRP VCCR C4RP VSS rppd w=2u l=5.6100u
XCB4RP C4RP VSS cap_cmim w=25.765u l=25.765u
XQ4RP C4RP GRP ROUTP VSS npn13G2 Nx=2

* CASCODE-EMITTER BIAS, 14 UNITS, HALF RP
XMIRP_0 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_1 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_2 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_3 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_4 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_5 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_6 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_7 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_8 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_9 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_10 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_11 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_12 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRP_13 YRP VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1

* FOLLOWER SINK, 6 UNITS, HALF RP
XMSRP_0 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRP_1 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRP_2 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRP_3 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRP_4 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRP_5 ROUTP VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* Q1 FOLLOWER, HALF RN
XR1CRN VCCR C1RN VSS rppd w=2u l=4.5350u
XCB1RN C1RN VSS cap_cmim w=25.765u l=25.765u
XQ1RN C1RN RINN XRN VSS npn13G2 Nx=2
XRERN XRN VSS VSS rppd w=2u l=8.9900u

* GAIN STAGE, Q2 IN TWO EQUAL UNITS, AND SPLIT, HALF RN
XQ2RN_0 YRN XRN VSS VSS npn13G2 Nx=2
XQ2RN_1 YRN XRN VSS VSS npn13G2 Nx=2
XQ3RN GRN VCASR YRN VSS npn13G2 Nx=2
XQ5RN RINN VSTR YRN VSS npn13G2 Nx=1
XRCRN VCCR GRN VSS rppd w=5u l=5.9900u
XRFRN GRN RINN VSS rppd w=2u l=4.7050u
XCFRN GRN RINN cap_cmim w=2.290u l=2.290u

* OUTPUT FOLLOWER, HALF RN
XR4CRN VCCR C4RN VSS rppd w=2u l=5.6100u
XCB4RN C4RN VSS cap_cmim w=25.765u l=25.765u
XQ4RN C4RN GRN ROUTN VSS npn13G2 Nx=2

* CASCODE-EMITTER BIAS, 14 UNITS, HALF RN
XMIRN_0 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_1 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_2 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_3 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_4 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_5 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_6 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_7 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_8 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_9 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_10 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_11 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_12 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1
XMIRN_13 YRN VBP VCCR VCCR sg13_hv_pmos w=2u l=0.4u ng=1

* FOLLOWER SINK, 6 UNITS, HALF RN
XMSRN_0 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRN_1 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRN_2 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRN_3 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRN_4 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMSRN_5 ROUTN VBNR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

.ends tia_core
