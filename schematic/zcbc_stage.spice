* zcbc_stage.spice  ZCBC stage: charge-transfer core, candidate C
* ----------------------------------------------------------------------------
* The stage is its charge-transfer core for now: sampling capacitors, the
* bootstrapped top-plate switch, the DAC and flip-around switches, the preset,
* the current control block with a fine source and a copied sink, and a coarse
* source cut by its own detector. The input switch, sub-ADC, trim and clock
* buffers are not drawn yet; the benches drive B1 and B2 and give DP and DN.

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
* Current control block: NMOS pair, both drains cascoded, AC-held inputs
* ============================================================================
.subckt ccb VX W M DX AZ AZB NBIAS VB VCAS VCP VDD VSS
XCc VX GX cap_cmim w=24u l=24u m=1
XCr W GX cap_cmim w=8.485u l=8.485u m=1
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
.subckt zcbc_stage VDD VSS VCM VREFP VREFN VREFT B1 B2 VOUT DP DN PHI1E PHI1 PHI2 PHI2I IBIAS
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
Xw1 W VCM PHI2B PHI2 VDD VSS tg
Xw2 W VREFT PHI2 PHI2B VDD VSS tg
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
