* zcbc_stage.spice  Charge-transfer core of the ZCBC stage (study placeholder)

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

* transmission gate, on while C is high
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

* NMOS switch X to VCM while PHI is high, gate bootstrapped to VCM + VDD
.subckt bsw X VCM PHI VDD VSS
Xinv PHI PHIB VDD VSS inv1
Xgx XG PHI VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xgxp XG PHI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCb T B cap_cmim w=11.4u l=11.4u m=1
XMc T G VDD T sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMg G XG T T sg13_lv_pmos w=2u l=0.13u ng=1 m=1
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

* Bootstrapped top-plate switch VX to VCM while PHI is high, half-size dummy
.subckt tpsw VX VCM PHI VDD VSS
Xinv PHI PHIB VDD VSS inv1
Xgx X PHI VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xgxp X PHI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCb T B cap_cmim w=11.4u l=11.4u m=1
XMc T G VDD T sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMg G X T T sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMk G VDD K VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMd K PHIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMb B G VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMbo B PHIB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMain VX G VCM VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMdum VX PHIB VX VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends tpsw

* Current control block: NMOS pair, AC-coupled, auto-zeroed while AZ is high
.subckt ccb VX W M AZ AZB NBIAS VB VDD VSS
XCc VX GX cap_cmim w=14u l=14u m=1
XCr W GX cap_cmim w=4.9u l=4.9u m=1
XCh GR VSS cap_cmim w=14.85u l=14.85u m=1
XMt TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=16
XMx DX GX TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
XMr N GR TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
XM30 DX DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM31 N DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM32 M M VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
Xsx GX VB AZ AZB VDD VSS tg4
Xsr GR N AZ AZB VDD VSS tg
Xsn N M AZB AZ VDD VSS tg_big
.ends ccb

* Auto-zeroed inverter-chain detector, OFF latched high from the trip to PHI2I
.subckt dzcd_inv VDD VSS VX W PHI1E PHI2I PHI2 OFF
XCc VX G cap_cmim w=8u l=8u m=1
XCr W G cap_cmim w=2.8u l=2.8u m=1
Xaz_inv PHI1E PHI1EB VDD VSS inv1
XN1 Y1 G VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XP1 Y1 G VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
Xaz G Y1 PHI1E PHI1EB VDD VSS tg
Xi2 Y1 Y2 VDD VSS inv1
Xi3 Y2 Y3 VDD VSS inv1
Xarm PHI2I ARMB2 VDD VSS inv1
Xarm2 PHI2 ARMB2 ARMN VDD VSS nand2
* set when armed and Y3 low (VX past the trip)
Xset Y3 ARMN SET VDD VSS nor2
Xl1 SET OFF OFFB VDD VSS nor2
Xl2 OFFB PHI2I OFF VDD VSS nor2
.ends dzcd_inv

.subckt zcbc_core VDD VSS VCM VREFP VREFN VREFT B1 B2 VOUT DP DN PHI1E PHI1 PHI2 PHI2I IBIAS
* clocks
Xi1 PHI1E PHI1EB VDD VSS inv4
Xi2 PHI2 PHI2B VDD VSS inv4
* bias
XMbn IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMbv VB IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMvb VB VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* sampling network
XC1 B1 VX cap_cmim w=5.72u l=5.72u m=20
XC2 B2 VX cap_cmim w=5.72u l=5.72u m=20
Xtp VX VCM PHI1E VDD VSS tpsw
* DAC on B1
Xdp PHI2 DP SPB VDD VSS nand2
XMp B1 SPB VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
Xdn PHI2 DN SNB VDD VSS nand2
Xdn2 SNB SN VDD VSS inv1
XMn B1 SN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xz DP DN ZSEL VDD VSS nor2
Xz2 PHI2 ZSEL SZB VDD VSS nand2
Xz3 SZB SZ VDD VSS inv1
Xsz B1 VCM SZ SZB VDD VSS tg_big
* flip-around and preset
Xfl B2 VOUT PHI2 PHI2B VDD VSS tg_big
XMpre VOUT PHI2I VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* reference node W
Xw1 W VCM PHI1E PHI1EB VDD VSS tg_big
Xw2 W VREFT PHI2 PHI2B VDD VSS tg_big
* control block and charging source
Xccb VX W M PHI1E PHI1EB IBIAS VB VDD VSS ccb
Xdet VDD VSS VX W PHI1E PHI2I PHI2 OFF dzcd_inv
Xa1 PHI2I ARMB VDD VSS inv1
Xa2 PHI2 ARMB ARMN VDD VSS nand2
Xe1 ARMN OFF EN VDD VSS nor2
Xe2 EN ENB VDD VSS inv1
* S1 passes M to MI's gate, S2 holds MI off
Xs1 M MIG EN ENB VDD VSS tg
XMs2 MIG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMi VOUT MIG VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
.ends zcbc_core

* Current control block with a standing current and an output copier
.subckt ccb_c VX W M DX AZ AZB NBIAS VB VDD VSS
XCc VX GX cap_cmim w=14u l=14u m=1
XCr W GX cap_cmim w=4.9u l=4.9u m=1
XMt TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=16
XMx DX GX TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
XMr M GR TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
XCh GR VSS cap_cmim w=14.85u l=14.85u m=1
Xsr GR VB AZ AZB VDD VSS tg4
XM30 DX DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM31 M DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM32 M M VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM0 M NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XMx0 DX NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
Xsx GX VB AZ AZB VDD VSS tg4
.ends ccb_c

.subckt zcbc_stage VDD VSS VCM VREFP VREFN VREFT B1 B2 VOUT DP DN PHI1E PHI1 PHI2 PHI2I IBIAS
Xi1 PHI1E PHI1EB VDD VSS inv4
Xi2 PHI2 PHI2B VDD VSS inv4
* copier clock, PHI1E delayed by four inverters
Xd1 PHI1E D1 VDD VSS inv1
Xd2 D1 D2 VDD VSS inv1
Xd3 D2 D3 VDD VSS inv1
Xd4 D3 CP VDD VSS inv1
Xd5 CP CPB VDD VSS inv1
* bias
XMbn IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMbv VB IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMvb VB VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* cascode biases
XMcp1 VCP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMcp2 VCP VCP VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 m=1
XMcn1 VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMcn2 VCN VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* bias decoupling
XCvb VB VDD cap_cmim w=20u l=20u m=1
XCvcp VCP VDD cap_cmim w=20u l=20u m=1
XCvcn VCN VSS cap_cmim w=14u l=14u m=1
* sampling network
XC1 B1 VX cap_cmim w=5.72u l=5.72u m=20
XC2 B2 VX cap_cmim w=5.72u l=5.72u m=20
Xtp VX VCM PHI1E VDD VSS tpsw
* DAC on B1
Xdp PHI2 DP SPB VDD VSS nand2
XMp B1 SPB VREFP VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
Xdn PHI2 DN SNB VDD VSS nand2
Xdn2 SNB SN VDD VSS inv1
XMn B1 SN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xz DP DN ZSEL VDD VSS nor2
Xz2 PHI2 ZSEL SZB VDD VSS nand2
Xz3 SZB SZ VDD VSS inv1
Xsz B1 VCM SZ VDD VSS bsw
* flip-around and preset
Xfl B2 VOUT PHI2 PHI2B VDD VSS tg_flip
XMpre VOUT PHI2I VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* reference node W
Xw1 W VCM PHI2B PHI2 VDD VSS tg
Xw2 W VREFT PHI2 PHI2B VDD VSS tg
* control block
Xccb VX W M DX PHI1E PHI1EB IBIAS VB VDD VSS ccb_c
* fine source MIF, cascoded, cut in PHI2I by S1 and S2
Xa1 PHI2I PHI2IB VDD VSS inv1
Xs1 M MIG PHI2IB PHI2I VDD VSS tg4
XMs2 MIG PHI2IB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMi MIC MIG VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=3
XMco VOUT VCP MIC VDD sg13_lv_pmos w=32u l=0.25u ng=8 m=1
* coarse source: a fixed current from the start of the transfer to the coarse detector's trip
XMpc1 VPC IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMpc2 VPC VPC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XCvpc VPC VDD cap_cmim w=20u l=20u m=1
Xce1 ARMN OFFC ENC VDD VSS nor2
Xce2 ENC ENCB VDD VSS inv1
XMc MCD VPC VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=40
XMcs VOUT ENCB MCD VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
* coarse detector: VX against a reference input moved to VDD in PHI2, so that
* it trips ahead of the null
Xwd1 WD VCM PHI2B PHI2 VDD VSS tg
XMwd2 WD PHI2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMdb DETI VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
Xdetc VDD VSS VX WD PHI1E PHI2I DETI OFFC dzcd_coarse
Xa2 PHI2 PHI2IB ARMN VDD VSS nand2
* sink copied from MIF through VOUT in PHI1
XMso VOUT VCN SKC VSS sg13_lv_nmos w=32u l=0.25u ng=8 m=1
XMsk SKC SKG VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=3
XCsk SKG VSS cap_cmim w=8u l=8u m=10
Xcopy SKG VOUT CP CPB VDD VSS tg
.ends zcbc_stage
* dzcd.spice  Dynamic zero-crossing detector designs
* ----------------------------------------------------------------------------

* ============================================================================
* dzcd_dyn: precharged VP discharged by M1
* ============================================================================
.subckt dzcd_dyn VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* bias, on in PHI1E only
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=10
XMB2 nb IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMB3 pb PHI1E nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 pb pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2
XMB5 pb PHI1E VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB6 d1 pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=1.99u l=1.99u m=1

* input device, offset stored on its gate in PHI1E
XM1 d1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMA1 g1 PHI1E d1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b d1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* VP joined to M1 outside PHI1E
XMV1 vp phi1b d1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMV2 vp PHI1E d1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP vp phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMK vp OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* output inverter
XMO1 OFF vp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF vp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_dyn

* ============================================================================
* dzcd_inv4: four self-biased inverters, 1/0.13 and 2/0.13
* ============================================================================
.subckt dzcd_inv4 VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* IBIAS sink, unused by the chain
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=10

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=1.99u l=1.99u m=1

* first inverter, self-biased in PHI1E
XMA1 g1 PHI1E o1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b o1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM1N o1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1P o1 g1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* three more inverters
XM2N o2 o1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2P o2 o1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3N o3 o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3P o3 o2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4N o4 o3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4P o4 o3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* output latch, cleared in PHI2I
XML1 set o4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML2 set phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XML3 set OFF VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XML4 set OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMO1 OFF set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_inv4

* ============================================================================
* dzcd_inv4s: the same chain, each inverter starved at 4 uA
* ============================================================================
.subckt dzcd_inv4s VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* bias
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=10

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=1.99u l=1.99u m=1

* first inverter, self-biased in PHI1E
XMA1 g1 PHI1E o1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b o1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM1N o1 g1 s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1P o1 g1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM1T s1 IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4

* three more inverters
XM2N o2 o1 s2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2P o2 o1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM2T s2 IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4
XM3N o3 o2 s3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3P o3 o2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3T s3 IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4
XM4N o4 o3 s4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM4P o4 o3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4T s4 IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4

* output latch, cleared in PHI2I
XML1 set o4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XML2 set phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XML3 set OFF VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XML4 set OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMO1 OFF set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_inv4s

* ============================================================================
* dzcd_pre: two shunt-loaded preamplifiers into the dynamic stage
* ============================================================================
.subckt dzcd_pre VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* bias
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=10
XMB2 pb IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMB3 pb pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=1.99u l=1.99u m=1

* first preamplifier, 5 uA from VDD
* The tail sits on the side that conducts while VX is far below VCM, so the
* shunt load holds o1 near its balance and the stage recovers quickly.
XMA1 g1 PHI1E o1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b o1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM1N o1 g1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XM1P o1 g1 s1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XM1LN o1 o1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM1LP o1 o1 s1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM1T s1 pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=5

* second preamplifier, 4 uA to VSS
XC2 o1 g2 cap_cmim w=2.6u l=2.6u m=1
XMA3 g2 PHI1E o2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA4 g2 phi1b o2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2N o2 g2 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XM2P o2 g2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XM2LN o2 o2 s2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM2LP o2 o2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2T s2 IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=4

* dynamic stage, offset stored on g3 at 2 uA in PHI1E
XC3 o2 g3 cap_cmim w=2.6u l=2.6u m=1
XMA5 g3 PHI1E d3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA6 g3 phi1b d3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM3 d3 g3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMS1 ps PHI1E VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS2 ps phi1b pb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMS3 ps PHI1E pb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS4 d3 ps VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2

* VP joined to the dynamic stage outside PHI1E
XMV1 vp phi1b d3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMV2 vp PHI1E d3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP vp phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMK vp OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* output inverter
XMO1 OFF vp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF vp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_pre

.subckt dzcd_coarse VDD VSS VX W PHI1E PHI2I IBIAS OFF

* local clock inverters
XMC1 phi1b PHI1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC2 phi1b PHI1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC3 phi2b PHI2I VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC4 phi2b PHI2I VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* bias, on in PHI1E only
XMB1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=10
XMB2 nb IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMB3 pb PHI1E nb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 pb pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2
XMB5 pb PHI1E VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB6 d1 pb VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=2

* input coupling
XCC VX g1 cap_cmim w=5.72u l=5.72u m=1
XCR W g1 cap_cmim w=2.86u l=2.86u m=1

* input device, offset stored on its gate in PHI1E
XM1 d1 g1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMA1 g1 PHI1E d1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA2 g1 phi1b d1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* VP joined to M1 outside PHI1E
XMV1 vp phi1b d1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMV2 vp PHI1E d1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP vp phi2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMK vp OFF VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* output inverter
XMO1 OFF vp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF vp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_coarse
