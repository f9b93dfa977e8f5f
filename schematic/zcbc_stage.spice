* zcbc_stage.spice  ZCBC stage: charge-transfer core, candidate C
* ----------------------------------------------------------------------------
* The stage is its charge-transfer core for now: sampling capacitors, the
* bootstrapped top-plate switch, the DAC and flip-around switches, the preset,
* the current control block with a fine source and a copied sink, a coarse
* source cut by its own detector, and the trim of the reference. The input
* switch, sub-ADC and clock buffers are not drawn yet; the benches drive B1
* and B2 and give DP and DN.

.subckt inv1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends inv1

.subckt inv4 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends inv4

.subckt nand2 A B Y VDD VSS
XN1 Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends nand2

.subckt nor2 A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP1 p1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XP2 Y B p1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends nor2

.subckt tg A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP A CB B VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends tg

.subckt tg4 A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP A CB B VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends tg4

.subckt tg_big A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XP A CB B VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
.ends tg_big

.subckt bsw X VCM PHI VDD VSS
Xinv PHI PHIB VDD VSS inv1
Xgx XG PHI B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xgxp XG PHI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCb T B cap_cmim w=11.4u l=11.4u m=1
XMc T G VDD T sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMg G XG T T sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMk G VDD K VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMd K PHIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMb B G VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMbo B PHIB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMain X G VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
.ends bsw

.subckt tg_flip A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XP A CB B VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
.ends tg_flip

.subckt tpsw VX VCM PHI VDD VSS
Xb VX VCM PHI VDD VSS bsw
Xinv PHI PHIB VDD VSS inv1
XMdum VX PHIB VX VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends tpsw

* ============================================================================
* Trim of the reference: resistor string and 16:1 selector
* ============================================================================
.subckt trim_ref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREFT

* code inverters
Xib0 TRIM0 TB0 VDD VSS inv1
Xib1 TRIM1 TB1 VDD VSS inv1
Xib2 TRIM2 TB2 VDD VSS inv1
Xib3 TRIM3 TB3 VDD VSS inv1

* string of equal units: 16 below the taps, 16 tap steps of four units in
* parallel, 9 above the taps
XRlo0 R1 VSS VSS rppd w=0.5u l=5.1u m=1
XRlo1 R2 R1 VSS rppd w=0.5u l=5.1u m=1
XRlo2 R3 R2 VSS rppd w=0.5u l=5.1u m=1
XRlo3 R4 R3 VSS rppd w=0.5u l=5.1u m=1
XRlo4 R5 R4 VSS rppd w=0.5u l=5.1u m=1
XRlo5 R6 R5 VSS rppd w=0.5u l=5.1u m=1
XRlo6 R7 R6 VSS rppd w=0.5u l=5.1u m=1
XRlo7 R8 R7 VSS rppd w=0.5u l=5.1u m=1
XRlo8 R9 R8 VSS rppd w=0.5u l=5.1u m=1
XRlo9 R10 R9 VSS rppd w=0.5u l=5.1u m=1
XRlo10 R11 R10 VSS rppd w=0.5u l=5.1u m=1
XRlo11 R12 R11 VSS rppd w=0.5u l=5.1u m=1
XRlo12 R13 R12 VSS rppd w=0.5u l=5.1u m=1
XRlo13 R14 R13 VSS rppd w=0.5u l=5.1u m=1
XRlo14 R15 R14 VSS rppd w=0.5u l=5.1u m=1
XRlo15 T0 R15 VSS rppd w=0.5u l=5.1u m=1
XRf0 T1 T0 VSS rppd w=0.5u l=5.1u m=4
XRf1 T2 T1 VSS rppd w=0.5u l=5.1u m=4
XRf2 T3 T2 VSS rppd w=0.5u l=5.1u m=4
XRf3 T4 T3 VSS rppd w=0.5u l=5.1u m=4
XRf4 T5 T4 VSS rppd w=0.5u l=5.1u m=4
XRf5 T6 T5 VSS rppd w=0.5u l=5.1u m=4
XRf6 T7 T6 VSS rppd w=0.5u l=5.1u m=4
XRf7 T8 T7 VSS rppd w=0.5u l=5.1u m=4
XRf8 T9 T8 VSS rppd w=0.5u l=5.1u m=4
XRf9 T10 T9 VSS rppd w=0.5u l=5.1u m=4
XRf10 T11 T10 VSS rppd w=0.5u l=5.1u m=4
XRf11 T12 T11 VSS rppd w=0.5u l=5.1u m=4
XRf12 T13 T12 VSS rppd w=0.5u l=5.1u m=4
XRf13 T14 T13 VSS rppd w=0.5u l=5.1u m=4
XRf14 T15 T14 VSS rppd w=0.5u l=5.1u m=4
XRf15 FH T15 VSS rppd w=0.5u l=5.1u m=4
XRhi0 H1 FH VSS rppd w=0.5u l=5.1u m=1
XRhi1 H2 H1 VSS rppd w=0.5u l=5.1u m=1
XRhi2 H3 H2 VSS rppd w=0.5u l=5.1u m=1
XRhi3 H4 H3 VSS rppd w=0.5u l=5.1u m=1
XRhi4 H5 H4 VSS rppd w=0.5u l=5.1u m=1
XRhi5 H6 H5 VSS rppd w=0.5u l=5.1u m=1
XRhi6 H7 H6 VSS rppd w=0.5u l=5.1u m=1
XRhi7 H8 H7 VSS rppd w=0.5u l=5.1u m=1
XRhi8 VDD H8 VSS rppd w=0.5u l=5.1u m=1

* selector tree, code K takes tap TK
Xs0e0 A0 T0 TB0 TRIM0 VDD VSS tg
Xs0o0 A0 T1 TRIM0 TB0 VDD VSS tg
Xs0e1 A1 T2 TB0 TRIM0 VDD VSS tg
Xs0o1 A1 T3 TRIM0 TB0 VDD VSS tg
Xs0e2 A2 T4 TB0 TRIM0 VDD VSS tg
Xs0o2 A2 T5 TRIM0 TB0 VDD VSS tg
Xs0e3 A3 T6 TB0 TRIM0 VDD VSS tg
Xs0o3 A3 T7 TRIM0 TB0 VDD VSS tg
Xs0e4 A4 T8 TB0 TRIM0 VDD VSS tg
Xs0o4 A4 T9 TRIM0 TB0 VDD VSS tg
Xs0e5 A5 T10 TB0 TRIM0 VDD VSS tg
Xs0o5 A5 T11 TRIM0 TB0 VDD VSS tg
Xs0e6 A6 T12 TB0 TRIM0 VDD VSS tg
Xs0o6 A6 T13 TRIM0 TB0 VDD VSS tg
Xs0e7 A7 T14 TB0 TRIM0 VDD VSS tg
Xs0o7 A7 T15 TRIM0 TB0 VDD VSS tg
Xs1e0 B0 A0 TB1 TRIM1 VDD VSS tg
Xs1o0 B0 A1 TRIM1 TB1 VDD VSS tg
Xs1e1 B1 A2 TB1 TRIM1 VDD VSS tg
Xs1o1 B1 A3 TRIM1 TB1 VDD VSS tg
Xs1e2 B2 A4 TB1 TRIM1 VDD VSS tg
Xs1o2 B2 A5 TRIM1 TB1 VDD VSS tg
Xs1e3 B3 A6 TB1 TRIM1 VDD VSS tg
Xs1o3 B3 A7 TRIM1 TB1 VDD VSS tg
Xs2e0 C0 B0 TB2 TRIM2 VDD VSS tg
Xs2o0 C0 B1 TRIM2 TB2 VDD VSS tg
Xs2e1 C1 B2 TB2 TRIM2 VDD VSS tg
Xs2o1 C1 B3 TRIM2 TB2 VDD VSS tg
Xs3e VREFT C0 TB3 TRIM3 VDD VSS tg
Xs3o VREFT C1 TRIM3 TB3 VDD VSS tg
.ends trim_ref

* ============================================================================
* Current control block: NMOS pair, both drains cascoded, AC-held inputs
* ============================================================================
.subckt ccb VX W M DX AZ AZB NBIAS VB VCAS VCP VDD VSS
XCc VX GX cap_cmim w=24u l=24u m=1
XCr W GX cap_cmim w=3.46u l=3.46u m=1
* The rest of the input node's capacitance goes to VSS through a resistor. Its
* zero near 120 MHz keeps the fine loop settling; a plain capacitor, or twice
* the resistance, leaves several times the residue spread over the input.
XCx GX WX cap_cmim w=7.73u l=7.73u m=1
XRx WX VSS VSS rppd w=0.5u l=27u
XCh GR VSS cap_cmim w=25.46u l=25.46u m=1
XMt TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=12
XMx MX GX TAIL VSS sg13_lv_nmos w=80u l=0.25u ng=16 m=1
XMcasx DX VCAS MX VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMr MR GR TAIL VSS sg13_lv_nmos w=80u l=0.25u ng=16 m=1
XMcas M VCAS MR VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xsr GR VB AZ AZB VDD VSS tg4
Xsx GX VB AZ AZB VDD VSS tg4
Xshort GX GR AZ AZB VDD VSS tg_big
XM30 DX DX VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1
XM31 M DX VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 m=1
XM32 M32S M VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM32c M VCP M32S VDD sg13_lv_pmos w=10.67u l=0.5u ng=2 m=1
XM0 M NBIAS VSS VSS sg13_lv_nmos w=2.8u l=2u ng=1 m=1
XMx0 DX NBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends ccb

* ============================================================================
* Charge-transfer core, candidate C
* ============================================================================
.subckt zcbc_stage VDD VSS VCM VREFP VREFN B1 B2 VOUT DP DN PHI1E PHI1 PHI2 PHI2I IBIAS
+ TRIM0 TRIM1 TRIM2 TRIM3
Xi1 PHI1E PHI1EB VDD VSS inv4
Xi2 PHI2 PHI2B VDD VSS inv4
* copy clock, PHI1 delayed by two inverters
Xd1 PHI1 D1 VDD VSS inv1
Xd2 D1 CP VDD VSS inv1
Xd3 CP CPB VDD VSS inv1
* bias
XMbn IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMbs1 VPB IBIAS VSS VSS sg13_lv_nmos w=2u l=5u ng=1 m=1
XMbp1 VPB VPB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMbs2 VCP IBIAS VSS VSS sg13_lv_nmos w=2u l=5u ng=1 m=1
XMbp3 VCP VCP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
* pair input level and pair cascode gate, replica stack over rppd
XMbp4 VCAS VPB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
XMbr2 VCAS VCAS VB VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMbr1 VB VB VT VSS sg13_lv_nmos w=5u l=0.25u ng=1 m=1
XRt VT VSS VSS rppd w=0.5u l=260u
XMbp5 VCN VPB VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XMbn5 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* bias decoupling
XCvb VB VSS cap_cmim w=10u l=10u m=1
XCvcas VCAS VSS cap_cmim w=10u l=10u m=1
XCvcp VCP VDD cap_cmim w=36u l=36u m=1
XCvpb VPB VDD cap_cmim w=20u l=20u m=1
XCvcn VCN VSS cap_cmim w=36u l=36u m=1
* sampling network
XC1 B1 VX cap_cmim w=5.72u l=5.72u m=20
XC2 B2 VX cap_cmim w=5.72u l=5.72u m=20
Xtp VX VCM PHI1E VDD VSS tpsw
Xdp PHI2 DP SPB VDD VSS nand2
XMp B1 SPB VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
Xdn PHI2 DN SNB VDD VSS nand2
Xdn2 SNB SN VDD VSS inv1
XMn B1 SN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xz DP DN ZSEL VDD VSS nor2
Xz2 PHI2 ZSEL SZB VDD VSS nand2
Xz3 SZB SZ VDD VSS inv1
Xsz B1 VCM SZ VDD VSS bsw
Xszt B1 VCM SZ SZB VDD VSS tg_big
Xfl B2 VOUT PHI2 PHI2B VDD VSS tg_flip
XMpre VOUT PHI2I VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* W takes the trim tap while the block auto-zeroes and VCM during the transfer.
* The string cannot hold W against the pair input's swing in PHI2, and VCM can,
* so the tap is sampled in PHI1 and the step back to VCM shifts the null.
Xw1 W VREFT PHI2B PHI2 VDD VSS tg4
Xw2 W VCM PHI2 PHI2B VDD VSS tg4
Xtrim VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREFT trim_ref
Xccb VX W M DX PHI1E PHI1EB IBIAS VB VCAS VCP VDD VSS ccb
* low clamp of M, gate from a half-size M32 replica and a follower replica
XMcl VDD VCL M VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMr32 MRS MREF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMr32c MREF VCP MRS VDD sg13_lv_pmos w=5.333u l=0.5u ng=1 m=1
XMrb MREF IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMrcl VCL VCL MREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMbp6 VCL VPB VDD VDD sg13_lv_pmos w=0.2u l=1u ng=1 m=1
XCvcl VCL VSS cap_cmim w=10u l=10u m=1
* fine source MIF onto Q, Q joined to VOUT while armed
Xa1 PHI2I PHI2IB VDD VSS inv1
XMi MIC M VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=6
XMco Q VCP MIC VDD sg13_lv_pmos w=64u l=0.5u ng=8 m=1
Xsq Q VOUT ARM ARMN VDD VSS tg_flip
Xarm ARMN ARM VDD VSS inv4
* coarse source
XMpc1 VPC IBIAS VSS VSS sg13_lv_nmos w=2u l=5u ng=1 m=1
XMpc2 VPC VPC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XCvpc VPC VDD cap_cmim w=20u l=20u m=1
Xa2 PHI2 PHI2IB ARMN VDD VSS nand2
Xce1 ARMN OFFC ENC VDD VSS nor2
Xce2 ENC ENCB VDD VSS inv1
XMc MCD VPC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=25
XMcs VOUT ENCB MCD VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
* coarse detector
* WD is held at VSS in PHI2I so the VX step at the start of PHI2 cannot trip the
* chain, and stepped to VDD when armed so the trip lies about 0.1 V below the null.
Xwd1 WD VCM PHI2B PHI2 VDD VSS tg
XMwd2 WD ARMN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMwd3 WD PHI2I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdetc VDD VSS VX WD PHI1E PHI2I VSS OFFC dzcd_chain
* sink, copied from MIF on Q in PHI1 (Q is isolated from VOUT then)
XMso Q VCN SKC VSS sg13_lv_nmos w=64u l=1u ng=8 m=1
XMsk SKC SKG VSS VSS sg13_lv_nmos w=10u l=2u ng=2 m=2
XMcp2 Q CP SKG VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMcpd SKG CPB SKG VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends zcbc_stage

* ============================================================================
* Coarse detector: four auto-zeroed inverters, small first stages
* ============================================================================
.subckt dzcd_chain VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=2.8u l=2.8u m=1

* first inverter, self-biased in PHI1E
XMA1 g1 PHI1E o1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b o1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM1N o1 g1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=1
XM1P o1 g1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* three more inverters
XM2N o2 o1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=1
XM2P o2 o1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XM3N o3 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3P o3 o2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4N o4 o3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM4P o4 o3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* output latch, cleared in PHI2I
XML1 set o4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML2 set phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XML3 set OFF VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XML4 set OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMO1 OFF set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_chain
