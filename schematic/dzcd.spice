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
