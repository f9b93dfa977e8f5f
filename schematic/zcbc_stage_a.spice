* zcbc_stage_a.spice  ZCBC stage: charge-transfer core, candidate A
* ----------------------------------------------------------------------------

* ============================================================================
* Logic and switches
* ============================================================================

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

.subckt tg4 A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP A CB B VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends tg4

.subckt tg_big A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XP A CB B VDD sg13_lv_pmos w=20u l=0.13u ng=4 m=1
.ends tg_big

.subckt tg_flip A B C CB VDD VSS
XN A C B VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XP A CB B VDD sg13_lv_pmos w=40u l=0.13u ng=8 m=1
.ends tg_flip

* ============================================================================
* Bootstrapped switches
* ============================================================================

.subckt bsw X VCM PHI VDD VSS
* The gate of XMg is pulled to the bottom plate B, not to VCM, so that XMg
* turns on with the full supply at ss and -40 C.
Xinv PHI PHIB VDD VSS inv1
Xgx XG PHI B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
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

.subckt tpsw VX VCM PHI VDD VSS
Xb VX VCM PHI VDD VSS bsw
Xinv PHI PHIB VDD VSS inv1
XMdum VX PHIB VX VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends tpsw

* ============================================================================
* Detector: dzcd_pre of the detector study with a keeper on VP
* ============================================================================

.subckt dzcd_pre_keep VDD VSS VX W PHI1E PHI2I IBIAS OFF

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

* keeper: holds VP against the leak of M3 while VX is far below the trip
* during the slew, so that the trip does not depend on the transfer length
XMKP vp pb VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1

* output inverter
XMO1 OFF vp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMO2 OFF vp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends dzcd_pre_keep

* ============================================================================
* Current control block
* ============================================================================

.subckt ccb VX W M AZ AZB NBIAS VA VCN VDD VSS
* input coupling, GX auto-zeroed to VA
XCc VX GX cap_cmim w=14u l=14u m=1
XCr W GX cap_cmim w=4.9u l=4.9u m=1
* GR held, auto-zeroed from N through the MR cascode
XCh GR VSS cap_cmim w=14.85u l=14.85u m=1
* pair, 170 uA tail
XMt TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=17
XMx DX GX TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
XMr RD GR TAIL VSS sg13_lv_nmos w=40u l=0.25u ng=8 m=1
* cascode on MR keeps N out of the stored offset
XMrc N VCN RD VSS sg13_lv_nmos w=40u l=0.5u ng=8 m=1
* mirror and output diode
XM30 DX DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM31 N DX VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM32 M M VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
* auto-zero switches; N joins M outside the auto-zero
Xsx GX VA AZ AZB VDD VSS tg4
Xsr GR N AZ AZB VDD VSS tg4
Xsn N M AZB AZ VDD VSS tg_big
.ends ccb

* ============================================================================
* Core
* ============================================================================

.subckt zcbc_stage VDD VSS VCM VREFP VREFN VREFT B1 B2 VOUT DP DN PHI1E PHI1 PHI2 PHI2I IBIAS
* clocks
Xi1 PHI1E PHI1EB VDD VSS inv4
Xi2 PHI2 PHI2B VDD VSS inv4
Xa1 PHI2I PHI2IB VDD VSS inv1
Xa2 PHI2 PHI2IB ARMN VDD VSS nand2
* bias
XMbn IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMbv VB IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMvb VB VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XCvb VB VDD cap_cmim w=20u l=20u m=1
* detector bias, 10 uA into its IBIAS pin
XMdb DETI VB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 m=1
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
* The preset is wide so that VOUT and B2 fall as fast as B1 rises, which
* keeps the VX excursion at the start of PHI2 short enough for the detector.
XMpre VOUT PHI2I VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1
* reference node W
Xw1 W VCM PHI2B PHI2 VDD VSS tg_big
Xw2 W VREFT PHI2 PHI2B VDD VSS tg_big
* cascode bias, 3 uA
XMcn1 VCN VCN VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1 m=1
XMcn2 VCN VB VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 m=1
XCvcn VCN VSS cap_cmim w=14u l=14u m=1
* control block and detector
Xccb VX W M PHI1E PHI1EB IBIAS VCM VCN VDD VSS ccb
Xdet VDD VSS VX W PHI1E PHI2I DETI OFF dzcd_pre_keep
* enable from the end of PHI2I to the trip
Xe1 ARMN OFF EN VDD VSS nor2
Xe2 EN ENB VDD VSS inv1
* S1 passes M to MI's gate, S2 holds MI off
Xs1 M MIG EN ENB VDD VSS tg_big
XMs2 MIG EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMi VOUT MIG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 m=1
.ends zcbc_stage

