* CDAC unit array

* Written by scripts/gen_cdac_array.tcl; edit the script, not this file.
* Each unit is its own cap_cmim instance so that every unit draws its own
* mismatch. PLUS (MIM top plate) is the comparator node, MINUS (Metal5)
* is the driven bottom plate.
.subckt cdac_array TOPP TOPN bpa1 bpa2 bpa3 bpa4 bpa5 bpa6 bpa7 bpa8 bpb1 bpb2 bpb3 bpb4 bpb5 bpb6 bpb7 bpb8 bna1 bna2 bna3 bna4 bna5 bna6 bna7 bna8 bnb1 bnb2 bnb3 bnb4 bnb5 bnb6 bnb7 bnb8 VSS

* PA half-caps
XCpa1_01 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_02 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_03 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_04 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_05 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_06 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_07 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_08 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_09 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_10 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_11 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_12 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_13 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_14 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_15 TOPP bpa1 cap_cmim w=2u l=2u
XCpa1_16 TOPP bpa1 cap_cmim w=2u l=2u
XCpa2_01 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_02 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_03 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_04 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_05 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_06 TOPP bpa2 cap_cmim w=2u l=2u
XCpa2_07 TOPP bpa2 cap_cmim w=2u l=2u
XCpa3_01 TOPP bpa3 cap_cmim w=2u l=2u
XCpa3_02 TOPP bpa3 cap_cmim w=2u l=2u
XCpa3_03 TOPP bpa3 cap_cmim w=2u l=2u
XCpa3_04 TOPP bpa3 cap_cmim w=2u l=2u
XCpa4_01 TOPP bpa4 cap_cmim w=2u l=2u
XCpa4_02 TOPP bpa4 cap_cmim w=2u l=2u
XCpa5_01 TOPP bpa5 cap_cmim w=2u l=2u
XCpa6_01 TOPP bpa6 cap_cmim w=2u l=2u
XCpa7_01 TOPP bpa7 cap_cmim w=2u l=2u
XCpa8_01 TOPP bpa8 cap_cmim w=2u l=2u

* PB half-caps
XCpb1_01 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_02 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_03 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_04 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_05 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_06 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_07 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_08 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_09 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_10 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_11 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_12 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_13 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_14 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_15 TOPP bpb1 cap_cmim w=2u l=2u
XCpb1_16 TOPP bpb1 cap_cmim w=2u l=2u
XCpb2_01 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_02 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_03 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_04 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_05 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_06 TOPP bpb2 cap_cmim w=2u l=2u
XCpb2_07 TOPP bpb2 cap_cmim w=2u l=2u
XCpb3_01 TOPP bpb3 cap_cmim w=2u l=2u
XCpb3_02 TOPP bpb3 cap_cmim w=2u l=2u
XCpb3_03 TOPP bpb3 cap_cmim w=2u l=2u
XCpb3_04 TOPP bpb3 cap_cmim w=2u l=2u
XCpb4_01 TOPP bpb4 cap_cmim w=2u l=2u
XCpb4_02 TOPP bpb4 cap_cmim w=2u l=2u
XCpb5_01 TOPP bpb5 cap_cmim w=2u l=2u
XCpb6_01 TOPP bpb6 cap_cmim w=2u l=2u
XCpb7_01 TOPP bpb7 cap_cmim w=2u l=2u
XCpb8_01 TOPP bpb8 cap_cmim w=2u l=2u

* NA half-caps
XCna1_01 TOPN bna1 cap_cmim w=2u l=2u
XCna1_02 TOPN bna1 cap_cmim w=2u l=2u
XCna1_03 TOPN bna1 cap_cmim w=2u l=2u
XCna1_04 TOPN bna1 cap_cmim w=2u l=2u
XCna1_05 TOPN bna1 cap_cmim w=2u l=2u
XCna1_06 TOPN bna1 cap_cmim w=2u l=2u
XCna1_07 TOPN bna1 cap_cmim w=2u l=2u
XCna1_08 TOPN bna1 cap_cmim w=2u l=2u
XCna1_09 TOPN bna1 cap_cmim w=2u l=2u
XCna1_10 TOPN bna1 cap_cmim w=2u l=2u
XCna1_11 TOPN bna1 cap_cmim w=2u l=2u
XCna1_12 TOPN bna1 cap_cmim w=2u l=2u
XCna1_13 TOPN bna1 cap_cmim w=2u l=2u
XCna1_14 TOPN bna1 cap_cmim w=2u l=2u
XCna1_15 TOPN bna1 cap_cmim w=2u l=2u
XCna1_16 TOPN bna1 cap_cmim w=2u l=2u
XCna2_01 TOPN bna2 cap_cmim w=2u l=2u
XCna2_02 TOPN bna2 cap_cmim w=2u l=2u
XCna2_03 TOPN bna2 cap_cmim w=2u l=2u
XCna2_04 TOPN bna2 cap_cmim w=2u l=2u
XCna2_05 TOPN bna2 cap_cmim w=2u l=2u
XCna2_06 TOPN bna2 cap_cmim w=2u l=2u
XCna2_07 TOPN bna2 cap_cmim w=2u l=2u
XCna3_01 TOPN bna3 cap_cmim w=2u l=2u
XCna3_02 TOPN bna3 cap_cmim w=2u l=2u
XCna3_03 TOPN bna3 cap_cmim w=2u l=2u
XCna3_04 TOPN bna3 cap_cmim w=2u l=2u
XCna4_01 TOPN bna4 cap_cmim w=2u l=2u
XCna4_02 TOPN bna4 cap_cmim w=2u l=2u
XCna5_01 TOPN bna5 cap_cmim w=2u l=2u
XCna6_01 TOPN bna6 cap_cmim w=2u l=2u
XCna7_01 TOPN bna7 cap_cmim w=2u l=2u
XCna8_01 TOPN bna8 cap_cmim w=2u l=2u

* NB half-caps
XCnb1_01 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_02 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_03 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_04 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_05 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_06 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_07 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_08 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_09 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_10 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_11 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_12 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_13 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_14 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_15 TOPN bnb1 cap_cmim w=2u l=2u
XCnb1_16 TOPN bnb1 cap_cmim w=2u l=2u
XCnb2_01 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_02 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_03 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_04 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_05 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_06 TOPN bnb2 cap_cmim w=2u l=2u
XCnb2_07 TOPN bnb2 cap_cmim w=2u l=2u
XCnb3_01 TOPN bnb3 cap_cmim w=2u l=2u
XCnb3_02 TOPN bnb3 cap_cmim w=2u l=2u
XCnb3_03 TOPN bnb3 cap_cmim w=2u l=2u
XCnb3_04 TOPN bnb3 cap_cmim w=2u l=2u
XCnb4_01 TOPN bnb4 cap_cmim w=2u l=2u
XCnb4_02 TOPN bnb4 cap_cmim w=2u l=2u
XCnb5_01 TOPN bnb5 cap_cmim w=2u l=2u
XCnb6_01 TOPN bnb6 cap_cmim w=2u l=2u
XCnb7_01 TOPN bnb7 cap_cmim w=2u l=2u
XCnb8_01 TOPN bnb8 cap_cmim w=2u l=2u

* edge dummies, both plates at VSS
XD01 VSS VSS cap_cmim w=2u l=2u
XD02 VSS VSS cap_cmim w=2u l=2u
XD03 VSS VSS cap_cmim w=2u l=2u
XD04 VSS VSS cap_cmim w=2u l=2u
XD05 VSS VSS cap_cmim w=2u l=2u
XD06 VSS VSS cap_cmim w=2u l=2u
XD07 VSS VSS cap_cmim w=2u l=2u
XD08 VSS VSS cap_cmim w=2u l=2u
XD09 VSS VSS cap_cmim w=2u l=2u
XD10 VSS VSS cap_cmim w=2u l=2u
XD11 VSS VSS cap_cmim w=2u l=2u
XD12 VSS VSS cap_cmim w=2u l=2u
XD13 VSS VSS cap_cmim w=2u l=2u
XD14 VSS VSS cap_cmim w=2u l=2u
XD15 VSS VSS cap_cmim w=2u l=2u
XD16 VSS VSS cap_cmim w=2u l=2u
XD17 VSS VSS cap_cmim w=2u l=2u
XD18 VSS VSS cap_cmim w=2u l=2u
XD19 VSS VSS cap_cmim w=2u l=2u
XD20 VSS VSS cap_cmim w=2u l=2u
XD21 VSS VSS cap_cmim w=2u l=2u
XD22 VSS VSS cap_cmim w=2u l=2u
XD23 VSS VSS cap_cmim w=2u l=2u
XD24 VSS VSS cap_cmim w=2u l=2u
XD25 VSS VSS cap_cmim w=2u l=2u
XD26 VSS VSS cap_cmim w=2u l=2u
XD27 VSS VSS cap_cmim w=2u l=2u
XD28 VSS VSS cap_cmim w=2u l=2u
XD29 VSS VSS cap_cmim w=2u l=2u
XD30 VSS VSS cap_cmim w=2u l=2u
XD31 VSS VSS cap_cmim w=2u l=2u
XD32 VSS VSS cap_cmim w=2u l=2u
XD33 VSS VSS cap_cmim w=2u l=2u
XD34 VSS VSS cap_cmim w=2u l=2u
XD35 VSS VSS cap_cmim w=2u l=2u
XD36 VSS VSS cap_cmim w=2u l=2u
XD37 VSS VSS cap_cmim w=2u l=2u
XD38 VSS VSS cap_cmim w=2u l=2u
XD39 VSS VSS cap_cmim w=2u l=2u
XD40 VSS VSS cap_cmim w=2u l=2u
XD41 VSS VSS cap_cmim w=2u l=2u
XD42 VSS VSS cap_cmim w=2u l=2u
XD43 VSS VSS cap_cmim w=2u l=2u
XD44 VSS VSS cap_cmim w=2u l=2u
XD45 VSS VSS cap_cmim w=2u l=2u
XD46 VSS VSS cap_cmim w=2u l=2u
XD47 VSS VSS cap_cmim w=2u l=2u
XD48 VSS VSS cap_cmim w=2u l=2u
XD49 VSS VSS cap_cmim w=2u l=2u
XD50 VSS VSS cap_cmim w=2u l=2u
.ends cdac_array
