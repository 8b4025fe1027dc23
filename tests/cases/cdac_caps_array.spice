* CDAC array of ideal capacitors, for the capacitance reader's tests
* Parameters from the test's header: extra_p and extra_n add to each plate's
* ground, pa8_units scales the pa8 half-cap, cross couples TOPP to bna1
* against 1 aF from TOPN to its twin bpb1.
.subckt cdac_array TOPP TOPN bpa1 bpa2 bpa3 bpa4 bpa5 bpa6 bpa7 bpa8 bpb1 bpb2 bpb3 bpb4 bpb5 bpb6 bpb7 bpb8 bna1 bna2 bna3 bna4 bna5 bna6 bna7 bna8 bnb1 bnb2 bnb3 bnb4 bnb5 bnb6 bnb7 bnb8 VSS
.param unit=6.32f
Cpa1 TOPP bpa1 {16*unit}
Cpa2 TOPP bpa2 {7*unit}
Cpa3 TOPP bpa3 {4*unit}
Cpa4 TOPP bpa4 {2*unit}
Cpa5 TOPP bpa5 {1*unit}
Cpa6 TOPP bpa6 {1*unit}
Cpa7 TOPP bpa7 {1*unit}
Cpa8 TOPP bpa8 {pa8_units*unit}
Cpb1 TOPP bpb1 {16*unit}
Cpb2 TOPP bpb2 {7*unit}
Cpb3 TOPP bpb3 {4*unit}
Cpb4 TOPP bpb4 {2*unit}
Cpb5 TOPP bpb5 {1*unit}
Cpb6 TOPP bpb6 {1*unit}
Cpb7 TOPP bpb7 {1*unit}
Cpb8 TOPP bpb8 {1*unit}
Cna1 TOPN bna1 {16*unit}
Cna2 TOPN bna2 {7*unit}
Cna3 TOPN bna3 {4*unit}
Cna4 TOPN bna4 {2*unit}
Cna5 TOPN bna5 {1*unit}
Cna6 TOPN bna6 {1*unit}
Cna7 TOPN bna7 {1*unit}
Cna8 TOPN bna8 {1*unit}
Cnb1 TOPN bnb1 {16*unit}
Cnb2 TOPN bnb2 {7*unit}
Cnb3 TOPN bnb3 {4*unit}
Cnb4 TOPN bnb4 {2*unit}
Cnb5 TOPN bnb5 {1*unit}
Cnb6 TOPN bnb6 {1*unit}
Cnb7 TOPN bnb7 {1*unit}
Cnb8 TOPN bnb8 {1*unit}
CGP TOPP VSS {12f+extra_p}
CGN TOPN VSS {12f+extra_n}
CTT TOPP TOPN 0.2f
CX TOPP bna1 {1a+cross}
CXM TOPN bpb1 1a
.ends cdac_array
