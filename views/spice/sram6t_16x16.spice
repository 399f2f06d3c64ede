* sram6t_16x16, written by skysizer.netlist from the typed model

.subckt sram6t_cell BL BLB WL VDD_CELL VSS
XPDL Q QB VSS VSS sg13_lv_nmos w=0.220u l=0.130u ng=1
XPUL Q QB VDD_CELL VDD_CELL sg13_lv_pmos w=0.150u l=0.130u ng=1
XPGL BL WL Q VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XPDR QB Q VSS VSS sg13_lv_nmos w=0.220u l=0.130u ng=1
XPUR QB Q VDD_CELL VDD_CELL sg13_lv_pmos w=0.150u l=0.130u ng=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
.ends sram6t_cell

.subckt sram6t_precharge BL BLB PRE_N VDD
XPUL BL PRE_N VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
XPUR BLB PRE_N VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
.ends sram6t_precharge

.subckt sram6t_write_driver BL BLB D WE VDD VSS
XINVP DB D VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
XINVN DB D VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XWEL BL WE MIDL VSS sg13_lv_nmos w=0.360u l=0.130u ng=1
XDL MIDL DB VSS VSS sg13_lv_nmos w=0.360u l=0.130u ng=1
XDR VSS D MIDR VSS sg13_lv_nmos w=0.360u l=0.130u ng=1
XWER MIDR WE BLB VSS sg13_lv_nmos w=0.360u l=0.130u ng=1
.ends sram6t_write_driver

.subckt sram6t_sense_amp BL BLB PRE_N SAE Q VDD VSS
XMNL S SB TAIL VSS sg13_lv_nmos w=0.570u l=0.180u ng=1
XMNR SB S TAIL VSS sg13_lv_nmos w=0.570u l=0.180u ng=1
XMTL TAIL SAE VSS VSS sg13_lv_nmos w=0.570u l=0.130u ng=1
XMTR TAIL SAE VSS VSS sg13_lv_nmos w=0.570u l=0.130u ng=1
XMPL S SB VDD VDD sg13_lv_pmos w=0.490u l=0.130u ng=1
XMPR SB S VDD VDD sg13_lv_pmos w=0.490u l=0.130u ng=1
XMIL S SAE BL VDD sg13_lv_pmos w=0.490u l=0.130u ng=1
XMIR SB SAE BLB VDD sg13_lv_pmos w=0.490u l=0.130u ng=1
XMCL S PRE_N VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMCR SB PRE_N VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMBNL SN S VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMBPL SN S VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMBNR SBN SB VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMBPR SBN SB VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMSPA SETN SBN VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
XMSPB SETN SAE VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
XMSNA SETN SBN XS VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
XMSNB XS SAE VSS VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
XMRNA Q SN XR VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
XMRNB XR SAE VSS VSS sg13_lv_nmos w=0.420u l=0.130u ng=1
XMQPA0 Q SETN VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMQPA1 Q SETN VDD VDD sg13_lv_pmos w=0.420u l=0.130u ng=1
XMQPB Q QN XK VDD sg13_lv_pmos w=0.300u l=0.180u ng=1
XMQPC XK QN VDD VDD sg13_lv_pmos w=0.300u l=0.180u ng=1
XMQNA Q SETN XQ VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMQNB XQ QN VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMKN QN Q VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
XMKP QN Q VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
.ends sram6t_sense_amp

.subckt sram6t_row_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
Xa0_p0 A0B A0 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xa0_n0 A0B A0 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xa1_p0 A1B A1 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xa1_n0 A1B A1 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xa2_p0 A2B A2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xa2_n0 A2B A2 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xa3_p0 A3B A3 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xa3_n0 A3B A3 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl0_p0 pl0_n A1B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl0_n0 pl0_s1 A1B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl0_p1 pl0_n A0B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl0_n1 pl0_n A0B pl0_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl0_dp PL0 pl0_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xpl0_dn PL0 pl0_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xpl1_p0 pl1_n A1B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl1_n0 pl1_s1 A1B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl1_p1 pl1_n A0 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl1_n1 pl1_n A0 pl1_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl1_dp PL1 pl1_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xpl1_dn PL1 pl1_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xpl2_p0 pl2_n A1 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl2_n0 pl2_s1 A1 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl2_p1 pl2_n A0B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl2_n1 pl2_n A0B pl2_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl2_dp PL2 pl2_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xpl2_dn PL2 pl2_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xpl3_p0 pl3_n A1 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl3_n0 pl3_s1 A1 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl3_p1 pl3_n A0 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xpl3_n1 pl3_n A0 pl3_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xpl3_dp PL3 pl3_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xpl3_dn PL3 pl3_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xph0_p0 ph0_n A3B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph0_n0 ph0_s1 A3B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph0_p1 ph0_n A2B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph0_n1 ph0_s2 A2B ph0_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph0_p2 ph0_n WLEN VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph0_n2 ph0_n WLEN ph0_s2 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph0_dp PH0 ph0_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xph0_dn PH0 ph0_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xph1_p0 ph1_n A3B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph1_n0 ph1_s1 A3B VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph1_p1 ph1_n A2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph1_n1 ph1_s2 A2 ph1_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph1_p2 ph1_n WLEN VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph1_n2 ph1_n WLEN ph1_s2 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph1_dp PH1 ph1_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xph1_dn PH1 ph1_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xph2_p0 ph2_n A3 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph2_n0 ph2_s1 A3 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph2_p1 ph2_n A2B VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph2_n1 ph2_s2 A2B ph2_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph2_p2 ph2_n WLEN VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph2_n2 ph2_n WLEN ph2_s2 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph2_dp PH2 ph2_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xph2_dn PH2 ph2_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xph3_p0 ph3_n A3 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph3_n0 ph3_s1 A3 VSS VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph3_p1 ph3_n A2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph3_n1 ph3_s2 A2 ph3_s1 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph3_p2 ph3_n WLEN VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1
Xph3_n2 ph3_n WLEN ph3_s2 VSS sg13_lv_nmos w=0.300u l=0.130u ng=1
Xph3_dp PH3 ph3_n VDD VDD sg13_lv_pmos w=1.890u l=0.130u ng=1
Xph3_dn PH3 ph3_n VSS VSS sg13_lv_nmos w=1.890u l=0.130u ng=1
Xrow0_p0 row0_n PL0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow0_n0 row0_s1 PL0 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow0_p1 row0_n PH0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow0_n1 row0_n PH0 row0_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow0_dp WL0 row0_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow0_dn WL0 row0_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow1_p0 row1_n PL1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow1_n0 row1_s1 PL1 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow1_p1 row1_n PH0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow1_n1 row1_n PH0 row1_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow1_dp WL1 row1_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow1_dn WL1 row1_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow2_p0 row2_n PL2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow2_n0 row2_s1 PL2 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow2_p1 row2_n PH0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow2_n1 row2_n PH0 row2_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow2_dp WL2 row2_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow2_dn WL2 row2_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow3_p0 row3_n PL3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow3_n0 row3_s1 PL3 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow3_p1 row3_n PH0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow3_n1 row3_n PH0 row3_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow3_dp WL3 row3_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow3_dn WL3 row3_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow4_p0 row4_n PL0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow4_n0 row4_s1 PL0 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow4_p1 row4_n PH1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow4_n1 row4_n PH1 row4_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow4_dp WL4 row4_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow4_dn WL4 row4_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow5_p0 row5_n PL1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow5_n0 row5_s1 PL1 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow5_p1 row5_n PH1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow5_n1 row5_n PH1 row5_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow5_dp WL5 row5_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow5_dn WL5 row5_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow6_p0 row6_n PL2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow6_n0 row6_s1 PL2 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow6_p1 row6_n PH1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow6_n1 row6_n PH1 row6_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow6_dp WL6 row6_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow6_dn WL6 row6_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow7_p0 row7_n PL3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow7_n0 row7_s1 PL3 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow7_p1 row7_n PH1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow7_n1 row7_n PH1 row7_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow7_dp WL7 row7_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow7_dn WL7 row7_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow8_p0 row8_n PL0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow8_n0 row8_s1 PL0 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow8_p1 row8_n PH2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow8_n1 row8_n PH2 row8_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow8_dp WL8 row8_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow8_dn WL8 row8_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow9_p0 row9_n PL1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow9_n0 row9_s1 PL1 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow9_p1 row9_n PH2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow9_n1 row9_n PH2 row9_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow9_dp WL9 row9_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow9_dn WL9 row9_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow10_p0 row10_n PL2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow10_n0 row10_s1 PL2 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow10_p1 row10_n PH2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow10_n1 row10_n PH2 row10_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow10_dp WL10 row10_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow10_dn WL10 row10_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow11_p0 row11_n PL3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow11_n0 row11_s1 PL3 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow11_p1 row11_n PH2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow11_n1 row11_n PH2 row11_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow11_dp WL11 row11_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow11_dn WL11 row11_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow12_p0 row12_n PL0 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow12_n0 row12_s1 PL0 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow12_p1 row12_n PH3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow12_n1 row12_n PH3 row12_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow12_dp WL12 row12_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow12_dn WL12 row12_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow13_p0 row13_n PL1 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow13_n0 row13_s1 PL1 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow13_p1 row13_n PH3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow13_n1 row13_n PH3 row13_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow13_dp WL13 row13_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow13_dn WL13 row13_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow14_p0 row14_n PL2 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow14_n0 row14_s1 PL2 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow14_p1 row14_n PH3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow14_n1 row14_n PH3 row14_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow14_dp WL14 row14_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow14_dn WL14 row14_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
Xrow15_p0 row15_n PL3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow15_n0 row15_s1 PL3 VSS VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow15_p1 row15_n PH3 VDD VDD sg13_lv_pmos w=0.580u l=0.130u ng=1
Xrow15_n1 row15_n PH3 row15_s1 VSS sg13_lv_nmos w=0.620u l=0.130u ng=1
Xrow15_dp WL15 row15_n VDD VDD sg13_lv_pmos w=2.310u l=0.130u ng=1
Xrow15_dn WL15 row15_n VSS VSS sg13_lv_nmos w=1.240u l=0.130u ng=1
.ends sram6t_row_decoder

.subckt sram6t_16x16 A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PRE_N WLEN WE SAE VDD VDD_CELL VSS
Xr0c0 BL0 BLB0 WL0 VDD_CELL VSS sram6t_cell
Xr0c1 BL1 BLB1 WL0 VDD_CELL VSS sram6t_cell
Xr0c2 BL2 BLB2 WL0 VDD_CELL VSS sram6t_cell
Xr0c3 BL3 BLB3 WL0 VDD_CELL VSS sram6t_cell
Xr0c4 BL4 BLB4 WL0 VDD_CELL VSS sram6t_cell
Xr0c5 BL5 BLB5 WL0 VDD_CELL VSS sram6t_cell
Xr0c6 BL6 BLB6 WL0 VDD_CELL VSS sram6t_cell
Xr0c7 BL7 BLB7 WL0 VDD_CELL VSS sram6t_cell
Xr0c8 BL8 BLB8 WL0 VDD_CELL VSS sram6t_cell
Xr0c9 BL9 BLB9 WL0 VDD_CELL VSS sram6t_cell
Xr0c10 BL10 BLB10 WL0 VDD_CELL VSS sram6t_cell
Xr0c11 BL11 BLB11 WL0 VDD_CELL VSS sram6t_cell
Xr0c12 BL12 BLB12 WL0 VDD_CELL VSS sram6t_cell
Xr0c13 BL13 BLB13 WL0 VDD_CELL VSS sram6t_cell
Xr0c14 BL14 BLB14 WL0 VDD_CELL VSS sram6t_cell
Xr0c15 BL15 BLB15 WL0 VDD_CELL VSS sram6t_cell
Xr1c0 BL0 BLB0 WL1 VDD_CELL VSS sram6t_cell
Xr1c1 BL1 BLB1 WL1 VDD_CELL VSS sram6t_cell
Xr1c2 BL2 BLB2 WL1 VDD_CELL VSS sram6t_cell
Xr1c3 BL3 BLB3 WL1 VDD_CELL VSS sram6t_cell
Xr1c4 BL4 BLB4 WL1 VDD_CELL VSS sram6t_cell
Xr1c5 BL5 BLB5 WL1 VDD_CELL VSS sram6t_cell
Xr1c6 BL6 BLB6 WL1 VDD_CELL VSS sram6t_cell
Xr1c7 BL7 BLB7 WL1 VDD_CELL VSS sram6t_cell
Xr1c8 BL8 BLB8 WL1 VDD_CELL VSS sram6t_cell
Xr1c9 BL9 BLB9 WL1 VDD_CELL VSS sram6t_cell
Xr1c10 BL10 BLB10 WL1 VDD_CELL VSS sram6t_cell
Xr1c11 BL11 BLB11 WL1 VDD_CELL VSS sram6t_cell
Xr1c12 BL12 BLB12 WL1 VDD_CELL VSS sram6t_cell
Xr1c13 BL13 BLB13 WL1 VDD_CELL VSS sram6t_cell
Xr1c14 BL14 BLB14 WL1 VDD_CELL VSS sram6t_cell
Xr1c15 BL15 BLB15 WL1 VDD_CELL VSS sram6t_cell
Xr2c0 BL0 BLB0 WL2 VDD_CELL VSS sram6t_cell
Xr2c1 BL1 BLB1 WL2 VDD_CELL VSS sram6t_cell
Xr2c2 BL2 BLB2 WL2 VDD_CELL VSS sram6t_cell
Xr2c3 BL3 BLB3 WL2 VDD_CELL VSS sram6t_cell
Xr2c4 BL4 BLB4 WL2 VDD_CELL VSS sram6t_cell
Xr2c5 BL5 BLB5 WL2 VDD_CELL VSS sram6t_cell
Xr2c6 BL6 BLB6 WL2 VDD_CELL VSS sram6t_cell
Xr2c7 BL7 BLB7 WL2 VDD_CELL VSS sram6t_cell
Xr2c8 BL8 BLB8 WL2 VDD_CELL VSS sram6t_cell
Xr2c9 BL9 BLB9 WL2 VDD_CELL VSS sram6t_cell
Xr2c10 BL10 BLB10 WL2 VDD_CELL VSS sram6t_cell
Xr2c11 BL11 BLB11 WL2 VDD_CELL VSS sram6t_cell
Xr2c12 BL12 BLB12 WL2 VDD_CELL VSS sram6t_cell
Xr2c13 BL13 BLB13 WL2 VDD_CELL VSS sram6t_cell
Xr2c14 BL14 BLB14 WL2 VDD_CELL VSS sram6t_cell
Xr2c15 BL15 BLB15 WL2 VDD_CELL VSS sram6t_cell
Xr3c0 BL0 BLB0 WL3 VDD_CELL VSS sram6t_cell
Xr3c1 BL1 BLB1 WL3 VDD_CELL VSS sram6t_cell
Xr3c2 BL2 BLB2 WL3 VDD_CELL VSS sram6t_cell
Xr3c3 BL3 BLB3 WL3 VDD_CELL VSS sram6t_cell
Xr3c4 BL4 BLB4 WL3 VDD_CELL VSS sram6t_cell
Xr3c5 BL5 BLB5 WL3 VDD_CELL VSS sram6t_cell
Xr3c6 BL6 BLB6 WL3 VDD_CELL VSS sram6t_cell
Xr3c7 BL7 BLB7 WL3 VDD_CELL VSS sram6t_cell
Xr3c8 BL8 BLB8 WL3 VDD_CELL VSS sram6t_cell
Xr3c9 BL9 BLB9 WL3 VDD_CELL VSS sram6t_cell
Xr3c10 BL10 BLB10 WL3 VDD_CELL VSS sram6t_cell
Xr3c11 BL11 BLB11 WL3 VDD_CELL VSS sram6t_cell
Xr3c12 BL12 BLB12 WL3 VDD_CELL VSS sram6t_cell
Xr3c13 BL13 BLB13 WL3 VDD_CELL VSS sram6t_cell
Xr3c14 BL14 BLB14 WL3 VDD_CELL VSS sram6t_cell
Xr3c15 BL15 BLB15 WL3 VDD_CELL VSS sram6t_cell
Xr4c0 BL0 BLB0 WL4 VDD_CELL VSS sram6t_cell
Xr4c1 BL1 BLB1 WL4 VDD_CELL VSS sram6t_cell
Xr4c2 BL2 BLB2 WL4 VDD_CELL VSS sram6t_cell
Xr4c3 BL3 BLB3 WL4 VDD_CELL VSS sram6t_cell
Xr4c4 BL4 BLB4 WL4 VDD_CELL VSS sram6t_cell
Xr4c5 BL5 BLB5 WL4 VDD_CELL VSS sram6t_cell
Xr4c6 BL6 BLB6 WL4 VDD_CELL VSS sram6t_cell
Xr4c7 BL7 BLB7 WL4 VDD_CELL VSS sram6t_cell
Xr4c8 BL8 BLB8 WL4 VDD_CELL VSS sram6t_cell
Xr4c9 BL9 BLB9 WL4 VDD_CELL VSS sram6t_cell
Xr4c10 BL10 BLB10 WL4 VDD_CELL VSS sram6t_cell
Xr4c11 BL11 BLB11 WL4 VDD_CELL VSS sram6t_cell
Xr4c12 BL12 BLB12 WL4 VDD_CELL VSS sram6t_cell
Xr4c13 BL13 BLB13 WL4 VDD_CELL VSS sram6t_cell
Xr4c14 BL14 BLB14 WL4 VDD_CELL VSS sram6t_cell
Xr4c15 BL15 BLB15 WL4 VDD_CELL VSS sram6t_cell
Xr5c0 BL0 BLB0 WL5 VDD_CELL VSS sram6t_cell
Xr5c1 BL1 BLB1 WL5 VDD_CELL VSS sram6t_cell
Xr5c2 BL2 BLB2 WL5 VDD_CELL VSS sram6t_cell
Xr5c3 BL3 BLB3 WL5 VDD_CELL VSS sram6t_cell
Xr5c4 BL4 BLB4 WL5 VDD_CELL VSS sram6t_cell
Xr5c5 BL5 BLB5 WL5 VDD_CELL VSS sram6t_cell
Xr5c6 BL6 BLB6 WL5 VDD_CELL VSS sram6t_cell
Xr5c7 BL7 BLB7 WL5 VDD_CELL VSS sram6t_cell
Xr5c8 BL8 BLB8 WL5 VDD_CELL VSS sram6t_cell
Xr5c9 BL9 BLB9 WL5 VDD_CELL VSS sram6t_cell
Xr5c10 BL10 BLB10 WL5 VDD_CELL VSS sram6t_cell
Xr5c11 BL11 BLB11 WL5 VDD_CELL VSS sram6t_cell
Xr5c12 BL12 BLB12 WL5 VDD_CELL VSS sram6t_cell
Xr5c13 BL13 BLB13 WL5 VDD_CELL VSS sram6t_cell
Xr5c14 BL14 BLB14 WL5 VDD_CELL VSS sram6t_cell
Xr5c15 BL15 BLB15 WL5 VDD_CELL VSS sram6t_cell
Xr6c0 BL0 BLB0 WL6 VDD_CELL VSS sram6t_cell
Xr6c1 BL1 BLB1 WL6 VDD_CELL VSS sram6t_cell
Xr6c2 BL2 BLB2 WL6 VDD_CELL VSS sram6t_cell
Xr6c3 BL3 BLB3 WL6 VDD_CELL VSS sram6t_cell
Xr6c4 BL4 BLB4 WL6 VDD_CELL VSS sram6t_cell
Xr6c5 BL5 BLB5 WL6 VDD_CELL VSS sram6t_cell
Xr6c6 BL6 BLB6 WL6 VDD_CELL VSS sram6t_cell
Xr6c7 BL7 BLB7 WL6 VDD_CELL VSS sram6t_cell
Xr6c8 BL8 BLB8 WL6 VDD_CELL VSS sram6t_cell
Xr6c9 BL9 BLB9 WL6 VDD_CELL VSS sram6t_cell
Xr6c10 BL10 BLB10 WL6 VDD_CELL VSS sram6t_cell
Xr6c11 BL11 BLB11 WL6 VDD_CELL VSS sram6t_cell
Xr6c12 BL12 BLB12 WL6 VDD_CELL VSS sram6t_cell
Xr6c13 BL13 BLB13 WL6 VDD_CELL VSS sram6t_cell
Xr6c14 BL14 BLB14 WL6 VDD_CELL VSS sram6t_cell
Xr6c15 BL15 BLB15 WL6 VDD_CELL VSS sram6t_cell
Xr7c0 BL0 BLB0 WL7 VDD_CELL VSS sram6t_cell
Xr7c1 BL1 BLB1 WL7 VDD_CELL VSS sram6t_cell
Xr7c2 BL2 BLB2 WL7 VDD_CELL VSS sram6t_cell
Xr7c3 BL3 BLB3 WL7 VDD_CELL VSS sram6t_cell
Xr7c4 BL4 BLB4 WL7 VDD_CELL VSS sram6t_cell
Xr7c5 BL5 BLB5 WL7 VDD_CELL VSS sram6t_cell
Xr7c6 BL6 BLB6 WL7 VDD_CELL VSS sram6t_cell
Xr7c7 BL7 BLB7 WL7 VDD_CELL VSS sram6t_cell
Xr7c8 BL8 BLB8 WL7 VDD_CELL VSS sram6t_cell
Xr7c9 BL9 BLB9 WL7 VDD_CELL VSS sram6t_cell
Xr7c10 BL10 BLB10 WL7 VDD_CELL VSS sram6t_cell
Xr7c11 BL11 BLB11 WL7 VDD_CELL VSS sram6t_cell
Xr7c12 BL12 BLB12 WL7 VDD_CELL VSS sram6t_cell
Xr7c13 BL13 BLB13 WL7 VDD_CELL VSS sram6t_cell
Xr7c14 BL14 BLB14 WL7 VDD_CELL VSS sram6t_cell
Xr7c15 BL15 BLB15 WL7 VDD_CELL VSS sram6t_cell
Xr8c0 BL0 BLB0 WL8 VDD_CELL VSS sram6t_cell
Xr8c1 BL1 BLB1 WL8 VDD_CELL VSS sram6t_cell
Xr8c2 BL2 BLB2 WL8 VDD_CELL VSS sram6t_cell
Xr8c3 BL3 BLB3 WL8 VDD_CELL VSS sram6t_cell
Xr8c4 BL4 BLB4 WL8 VDD_CELL VSS sram6t_cell
Xr8c5 BL5 BLB5 WL8 VDD_CELL VSS sram6t_cell
Xr8c6 BL6 BLB6 WL8 VDD_CELL VSS sram6t_cell
Xr8c7 BL7 BLB7 WL8 VDD_CELL VSS sram6t_cell
Xr8c8 BL8 BLB8 WL8 VDD_CELL VSS sram6t_cell
Xr8c9 BL9 BLB9 WL8 VDD_CELL VSS sram6t_cell
Xr8c10 BL10 BLB10 WL8 VDD_CELL VSS sram6t_cell
Xr8c11 BL11 BLB11 WL8 VDD_CELL VSS sram6t_cell
Xr8c12 BL12 BLB12 WL8 VDD_CELL VSS sram6t_cell
Xr8c13 BL13 BLB13 WL8 VDD_CELL VSS sram6t_cell
Xr8c14 BL14 BLB14 WL8 VDD_CELL VSS sram6t_cell
Xr8c15 BL15 BLB15 WL8 VDD_CELL VSS sram6t_cell
Xr9c0 BL0 BLB0 WL9 VDD_CELL VSS sram6t_cell
Xr9c1 BL1 BLB1 WL9 VDD_CELL VSS sram6t_cell
Xr9c2 BL2 BLB2 WL9 VDD_CELL VSS sram6t_cell
Xr9c3 BL3 BLB3 WL9 VDD_CELL VSS sram6t_cell
Xr9c4 BL4 BLB4 WL9 VDD_CELL VSS sram6t_cell
Xr9c5 BL5 BLB5 WL9 VDD_CELL VSS sram6t_cell
Xr9c6 BL6 BLB6 WL9 VDD_CELL VSS sram6t_cell
Xr9c7 BL7 BLB7 WL9 VDD_CELL VSS sram6t_cell
Xr9c8 BL8 BLB8 WL9 VDD_CELL VSS sram6t_cell
Xr9c9 BL9 BLB9 WL9 VDD_CELL VSS sram6t_cell
Xr9c10 BL10 BLB10 WL9 VDD_CELL VSS sram6t_cell
Xr9c11 BL11 BLB11 WL9 VDD_CELL VSS sram6t_cell
Xr9c12 BL12 BLB12 WL9 VDD_CELL VSS sram6t_cell
Xr9c13 BL13 BLB13 WL9 VDD_CELL VSS sram6t_cell
Xr9c14 BL14 BLB14 WL9 VDD_CELL VSS sram6t_cell
Xr9c15 BL15 BLB15 WL9 VDD_CELL VSS sram6t_cell
Xr10c0 BL0 BLB0 WL10 VDD_CELL VSS sram6t_cell
Xr10c1 BL1 BLB1 WL10 VDD_CELL VSS sram6t_cell
Xr10c2 BL2 BLB2 WL10 VDD_CELL VSS sram6t_cell
Xr10c3 BL3 BLB3 WL10 VDD_CELL VSS sram6t_cell
Xr10c4 BL4 BLB4 WL10 VDD_CELL VSS sram6t_cell
Xr10c5 BL5 BLB5 WL10 VDD_CELL VSS sram6t_cell
Xr10c6 BL6 BLB6 WL10 VDD_CELL VSS sram6t_cell
Xr10c7 BL7 BLB7 WL10 VDD_CELL VSS sram6t_cell
Xr10c8 BL8 BLB8 WL10 VDD_CELL VSS sram6t_cell
Xr10c9 BL9 BLB9 WL10 VDD_CELL VSS sram6t_cell
Xr10c10 BL10 BLB10 WL10 VDD_CELL VSS sram6t_cell
Xr10c11 BL11 BLB11 WL10 VDD_CELL VSS sram6t_cell
Xr10c12 BL12 BLB12 WL10 VDD_CELL VSS sram6t_cell
Xr10c13 BL13 BLB13 WL10 VDD_CELL VSS sram6t_cell
Xr10c14 BL14 BLB14 WL10 VDD_CELL VSS sram6t_cell
Xr10c15 BL15 BLB15 WL10 VDD_CELL VSS sram6t_cell
Xr11c0 BL0 BLB0 WL11 VDD_CELL VSS sram6t_cell
Xr11c1 BL1 BLB1 WL11 VDD_CELL VSS sram6t_cell
Xr11c2 BL2 BLB2 WL11 VDD_CELL VSS sram6t_cell
Xr11c3 BL3 BLB3 WL11 VDD_CELL VSS sram6t_cell
Xr11c4 BL4 BLB4 WL11 VDD_CELL VSS sram6t_cell
Xr11c5 BL5 BLB5 WL11 VDD_CELL VSS sram6t_cell
Xr11c6 BL6 BLB6 WL11 VDD_CELL VSS sram6t_cell
Xr11c7 BL7 BLB7 WL11 VDD_CELL VSS sram6t_cell
Xr11c8 BL8 BLB8 WL11 VDD_CELL VSS sram6t_cell
Xr11c9 BL9 BLB9 WL11 VDD_CELL VSS sram6t_cell
Xr11c10 BL10 BLB10 WL11 VDD_CELL VSS sram6t_cell
Xr11c11 BL11 BLB11 WL11 VDD_CELL VSS sram6t_cell
Xr11c12 BL12 BLB12 WL11 VDD_CELL VSS sram6t_cell
Xr11c13 BL13 BLB13 WL11 VDD_CELL VSS sram6t_cell
Xr11c14 BL14 BLB14 WL11 VDD_CELL VSS sram6t_cell
Xr11c15 BL15 BLB15 WL11 VDD_CELL VSS sram6t_cell
Xr12c0 BL0 BLB0 WL12 VDD_CELL VSS sram6t_cell
Xr12c1 BL1 BLB1 WL12 VDD_CELL VSS sram6t_cell
Xr12c2 BL2 BLB2 WL12 VDD_CELL VSS sram6t_cell
Xr12c3 BL3 BLB3 WL12 VDD_CELL VSS sram6t_cell
Xr12c4 BL4 BLB4 WL12 VDD_CELL VSS sram6t_cell
Xr12c5 BL5 BLB5 WL12 VDD_CELL VSS sram6t_cell
Xr12c6 BL6 BLB6 WL12 VDD_CELL VSS sram6t_cell
Xr12c7 BL7 BLB7 WL12 VDD_CELL VSS sram6t_cell
Xr12c8 BL8 BLB8 WL12 VDD_CELL VSS sram6t_cell
Xr12c9 BL9 BLB9 WL12 VDD_CELL VSS sram6t_cell
Xr12c10 BL10 BLB10 WL12 VDD_CELL VSS sram6t_cell
Xr12c11 BL11 BLB11 WL12 VDD_CELL VSS sram6t_cell
Xr12c12 BL12 BLB12 WL12 VDD_CELL VSS sram6t_cell
Xr12c13 BL13 BLB13 WL12 VDD_CELL VSS sram6t_cell
Xr12c14 BL14 BLB14 WL12 VDD_CELL VSS sram6t_cell
Xr12c15 BL15 BLB15 WL12 VDD_CELL VSS sram6t_cell
Xr13c0 BL0 BLB0 WL13 VDD_CELL VSS sram6t_cell
Xr13c1 BL1 BLB1 WL13 VDD_CELL VSS sram6t_cell
Xr13c2 BL2 BLB2 WL13 VDD_CELL VSS sram6t_cell
Xr13c3 BL3 BLB3 WL13 VDD_CELL VSS sram6t_cell
Xr13c4 BL4 BLB4 WL13 VDD_CELL VSS sram6t_cell
Xr13c5 BL5 BLB5 WL13 VDD_CELL VSS sram6t_cell
Xr13c6 BL6 BLB6 WL13 VDD_CELL VSS sram6t_cell
Xr13c7 BL7 BLB7 WL13 VDD_CELL VSS sram6t_cell
Xr13c8 BL8 BLB8 WL13 VDD_CELL VSS sram6t_cell
Xr13c9 BL9 BLB9 WL13 VDD_CELL VSS sram6t_cell
Xr13c10 BL10 BLB10 WL13 VDD_CELL VSS sram6t_cell
Xr13c11 BL11 BLB11 WL13 VDD_CELL VSS sram6t_cell
Xr13c12 BL12 BLB12 WL13 VDD_CELL VSS sram6t_cell
Xr13c13 BL13 BLB13 WL13 VDD_CELL VSS sram6t_cell
Xr13c14 BL14 BLB14 WL13 VDD_CELL VSS sram6t_cell
Xr13c15 BL15 BLB15 WL13 VDD_CELL VSS sram6t_cell
Xr14c0 BL0 BLB0 WL14 VDD_CELL VSS sram6t_cell
Xr14c1 BL1 BLB1 WL14 VDD_CELL VSS sram6t_cell
Xr14c2 BL2 BLB2 WL14 VDD_CELL VSS sram6t_cell
Xr14c3 BL3 BLB3 WL14 VDD_CELL VSS sram6t_cell
Xr14c4 BL4 BLB4 WL14 VDD_CELL VSS sram6t_cell
Xr14c5 BL5 BLB5 WL14 VDD_CELL VSS sram6t_cell
Xr14c6 BL6 BLB6 WL14 VDD_CELL VSS sram6t_cell
Xr14c7 BL7 BLB7 WL14 VDD_CELL VSS sram6t_cell
Xr14c8 BL8 BLB8 WL14 VDD_CELL VSS sram6t_cell
Xr14c9 BL9 BLB9 WL14 VDD_CELL VSS sram6t_cell
Xr14c10 BL10 BLB10 WL14 VDD_CELL VSS sram6t_cell
Xr14c11 BL11 BLB11 WL14 VDD_CELL VSS sram6t_cell
Xr14c12 BL12 BLB12 WL14 VDD_CELL VSS sram6t_cell
Xr14c13 BL13 BLB13 WL14 VDD_CELL VSS sram6t_cell
Xr14c14 BL14 BLB14 WL14 VDD_CELL VSS sram6t_cell
Xr14c15 BL15 BLB15 WL14 VDD_CELL VSS sram6t_cell
Xr15c0 BL0 BLB0 WL15 VDD_CELL VSS sram6t_cell
Xr15c1 BL1 BLB1 WL15 VDD_CELL VSS sram6t_cell
Xr15c2 BL2 BLB2 WL15 VDD_CELL VSS sram6t_cell
Xr15c3 BL3 BLB3 WL15 VDD_CELL VSS sram6t_cell
Xr15c4 BL4 BLB4 WL15 VDD_CELL VSS sram6t_cell
Xr15c5 BL5 BLB5 WL15 VDD_CELL VSS sram6t_cell
Xr15c6 BL6 BLB6 WL15 VDD_CELL VSS sram6t_cell
Xr15c7 BL7 BLB7 WL15 VDD_CELL VSS sram6t_cell
Xr15c8 BL8 BLB8 WL15 VDD_CELL VSS sram6t_cell
Xr15c9 BL9 BLB9 WL15 VDD_CELL VSS sram6t_cell
Xr15c10 BL10 BLB10 WL15 VDD_CELL VSS sram6t_cell
Xr15c11 BL11 BLB11 WL15 VDD_CELL VSS sram6t_cell
Xr15c12 BL12 BLB12 WL15 VDD_CELL VSS sram6t_cell
Xr15c13 BL13 BLB13 WL15 VDD_CELL VSS sram6t_cell
Xr15c14 BL14 BLB14 WL15 VDD_CELL VSS sram6t_cell
Xr15c15 BL15 BLB15 WL15 VDD_CELL VSS sram6t_cell
Xpre0 BL0 BLB0 PRE_N VDD sram6t_precharge
Xwd0 BL0 BLB0 D0 WE VDD VSS sram6t_write_driver
Xsa0 BL0 BLB0 PRE_N SAE Q0 VDD VSS sram6t_sense_amp
Xpre1 BL1 BLB1 PRE_N VDD sram6t_precharge
Xwd1 BL1 BLB1 D1 WE VDD VSS sram6t_write_driver
Xsa1 BL1 BLB1 PRE_N SAE Q1 VDD VSS sram6t_sense_amp
Xpre2 BL2 BLB2 PRE_N VDD sram6t_precharge
Xwd2 BL2 BLB2 D2 WE VDD VSS sram6t_write_driver
Xsa2 BL2 BLB2 PRE_N SAE Q2 VDD VSS sram6t_sense_amp
Xpre3 BL3 BLB3 PRE_N VDD sram6t_precharge
Xwd3 BL3 BLB3 D3 WE VDD VSS sram6t_write_driver
Xsa3 BL3 BLB3 PRE_N SAE Q3 VDD VSS sram6t_sense_amp
Xpre4 BL4 BLB4 PRE_N VDD sram6t_precharge
Xwd4 BL4 BLB4 D4 WE VDD VSS sram6t_write_driver
Xsa4 BL4 BLB4 PRE_N SAE Q4 VDD VSS sram6t_sense_amp
Xpre5 BL5 BLB5 PRE_N VDD sram6t_precharge
Xwd5 BL5 BLB5 D5 WE VDD VSS sram6t_write_driver
Xsa5 BL5 BLB5 PRE_N SAE Q5 VDD VSS sram6t_sense_amp
Xpre6 BL6 BLB6 PRE_N VDD sram6t_precharge
Xwd6 BL6 BLB6 D6 WE VDD VSS sram6t_write_driver
Xsa6 BL6 BLB6 PRE_N SAE Q6 VDD VSS sram6t_sense_amp
Xpre7 BL7 BLB7 PRE_N VDD sram6t_precharge
Xwd7 BL7 BLB7 D7 WE VDD VSS sram6t_write_driver
Xsa7 BL7 BLB7 PRE_N SAE Q7 VDD VSS sram6t_sense_amp
Xpre8 BL8 BLB8 PRE_N VDD sram6t_precharge
Xwd8 BL8 BLB8 D8 WE VDD VSS sram6t_write_driver
Xsa8 BL8 BLB8 PRE_N SAE Q8 VDD VSS sram6t_sense_amp
Xpre9 BL9 BLB9 PRE_N VDD sram6t_precharge
Xwd9 BL9 BLB9 D9 WE VDD VSS sram6t_write_driver
Xsa9 BL9 BLB9 PRE_N SAE Q9 VDD VSS sram6t_sense_amp
Xpre10 BL10 BLB10 PRE_N VDD sram6t_precharge
Xwd10 BL10 BLB10 D10 WE VDD VSS sram6t_write_driver
Xsa10 BL10 BLB10 PRE_N SAE Q10 VDD VSS sram6t_sense_amp
Xpre11 BL11 BLB11 PRE_N VDD sram6t_precharge
Xwd11 BL11 BLB11 D11 WE VDD VSS sram6t_write_driver
Xsa11 BL11 BLB11 PRE_N SAE Q11 VDD VSS sram6t_sense_amp
Xpre12 BL12 BLB12 PRE_N VDD sram6t_precharge
Xwd12 BL12 BLB12 D12 WE VDD VSS sram6t_write_driver
Xsa12 BL12 BLB12 PRE_N SAE Q12 VDD VSS sram6t_sense_amp
Xpre13 BL13 BLB13 PRE_N VDD sram6t_precharge
Xwd13 BL13 BLB13 D13 WE VDD VSS sram6t_write_driver
Xsa13 BL13 BLB13 PRE_N SAE Q13 VDD VSS sram6t_sense_amp
Xpre14 BL14 BLB14 PRE_N VDD sram6t_precharge
Xwd14 BL14 BLB14 D14 WE VDD VSS sram6t_write_driver
Xsa14 BL14 BLB14 PRE_N SAE Q14 VDD VSS sram6t_sense_amp
Xpre15 BL15 BLB15 PRE_N VDD sram6t_precharge
Xwd15 BL15 BLB15 D15 WE VDD VSS sram6t_write_driver
Xsa15 BL15 BLB15 PRE_N SAE Q15 VDD VSS sram6t_sense_amp
Xdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS sram6t_row_decoder
.ends sram6t_16x16
