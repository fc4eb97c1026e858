v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 40 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -400 80 0 0 {name=pIBIAS lab=IBIAS}
C {opin.sym} -400 120 0 0 {name=pIGM1 lab=IGM1}
C {opin.sym} -400 160 0 0 {name=pIGM2 lab=IGM2}
C {opin.sym} -400 200 0 0 {name=pIEA1 lab=IEA1}
C {opin.sym} -400 240 0 0 {name=pIEA2 lab=IEA2}
C {opin.sym} -400 280 0 0 {name=pITIA1I lab=ITIA1I}
C {opin.sym} -400 320 0 0 {name=pITIA1Q lab=ITIA1Q}
C {opin.sym} -400 360 0 0 {name=pITIA2I lab=ITIA2I}
C {opin.sym} -400 400 0 0 {name=pITIA2Q lab=ITIA2Q}
T {IBIAS mirrors} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Nref
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 20 260 0 0 {name=l17 lab=VSS}
T {50 uA reference, long for matching} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=Nt0
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 230 0 0 {name=l20 lab=ITIA1I}
C {lab_pin.sym} 340 290 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 340 260 0 0 {name=l23 lab=VSS}
T {TIA sink, long for low output conductance} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=Nt1
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 230 0 0 {name=l26 lab=ITIA1Q}
C {lab_pin.sym} 660 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 660 260 0 0 {name=l29 lab=VSS}
T {TIA sink, long for low output conductance} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=Nt2
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 230 0 0 {name=l32 lab=ITIA2I}
C {lab_pin.sym} 980 290 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 980 260 0 0 {name=l35 lab=VSS}
T {TIA sink, long for low output conductance} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=Nt3
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=ITIA2Q}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1260 260 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} 1300 260 0 0 {name=l41 lab=VSS}
T {TIA sink, long for low output conductance} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=Nea
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 230 0 0 {name=l44 lab=pea}
C {lab_pin.sym} 1620 290 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 1620 260 0 0 {name=l47 lab=VSS}
T {feeds the PMOS diode} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=Pea
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 290 0 0 {name=l50 lab=pea}
C {lab_pin.sym} 1940 230 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1900 260 0 0 {name=l52 lab=pea}
C {lab_pin.sym} 1940 260 0 0 {name=l53 lab=VDD}
T {PMOS diode} 1860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=Rfea
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2240 230 0 0 {name=l56 lab=pea}
C {lab_pin.sym} 2240 290 0 0 {name=l57 lab=pea_f}
T {50 kohm gate filter} 2180 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cfea
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l60 lab=pea_f}
C {lab_pin.sym} 0 550 0 0 {name=l61 lab=VDD}
T {1.4 pF gate filter} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=Pe1
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 550 0 0 {name=l64 lab=IEA1}
C {lab_pin.sym} 340 490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l66 lab=pea_f}
C {lab_pin.sym} 340 520 0 0 {name=l67 lab=VDD}
T {IEA1 source} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=Pe2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 550 0 0 {name=l70 lab=IEA2}
C {lab_pin.sym} 660 490 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 620 520 0 0 {name=l72 lab=pea_f}
C {lab_pin.sym} 660 520 0 0 {name=l73 lab=VDD}
T {IEA2 source} 580 570 0 0 0.2 0.2 {}
T {Constant-gm loop} -60 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Ng1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.7e-12 ad=1.7e-12 ps=10.68u pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=vn}
C {lab_pin.sym} 20 1070 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l79 lab=vn}
C {lab_pin.sym} 20 1040 0 0 {name=l80 lab=VSS}
T {same as the LNTA unit, 5/0.13} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=Ng2
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=16.7e-12 ad=15.2e-12 ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1010 0 0 {name=l83 lab=vpg}
C {lab_pin.sym} 340 1070 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 300 1040 0 0 {name=l85 lab=vn}
C {lab_pin.sym} 340 1040 0 0 {name=l86 lab=VSS}
T {16 units, the large IR drop keeps its DIBL error small} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1040 0 0 {name=Rgm
w=2u
l=20.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 640 1010 0 0 {name=l89 lab=vr}
C {lab_pin.sym} 640 1070 0 0 {name=l90 lab=VSS}
T {2.6 kohm sets 50 uA, unit gm near 0.65 mS} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=Pg1
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1070 0 0 {name=l93 lab=vn}
C {lab_pin.sym} 980 1010 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 940 1040 0 0 {name=l95 lab=vpg}
C {lab_pin.sym} 980 1040 0 0 {name=l96 lab=VDD}
T {long PMOS mirror, low VSG for headroom at 1.08 V} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=Pg2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1070 0 0 {name=l99 lab=vpg}
C {lab_pin.sym} 1300 1010 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1260 1040 0 0 {name=l101 lab=vpg}
C {lab_pin.sym} 1300 1040 0 0 {name=l102 lab=VDD}
T {long PMOS mirror, low VSG for headroom at 1.08 V} 1220 1090 0 0 0.2 0.2 {}
T {Start-up} -60 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Ps1
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1590 0 0 {name=l106 lab=su}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l109 lab=VDD}
T {weak pull-up, about 2 uA} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=Ns2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1530 0 0 {name=l112 lab=su}
C {lab_pin.sym} 340 1590 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 300 1560 0 0 {name=l114 lab=vn}
C {lab_pin.sym} 340 1560 0 0 {name=l115 lab=VSS}
T {senses a running loop} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=Ns3
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1530 0 0 {name=l118 lab=vpg}
C {lab_pin.sym} 660 1590 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l120 lab=su}
C {lab_pin.sym} 660 1560 0 0 {name=l121 lab=VSS}
T {kick, off once running} 580 1610 0 0 0.2 0.2 {}
T {Filtered IGM sources} -60 1820 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=Rfg1
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l125 lab=vpg}
C {lab_pin.sym} 0 2110 0 0 {name=l126 lab=pg1}
T {50 kohm, pole near 2 MHz} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2080 0 0 {name=Cfg1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l129 lab=pg1}
C {lab_pin.sym} 320 2110 0 0 {name=l130 lab=VDD}
T {1.4 pF} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=Pgo1
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2110 0 0 {name=l133 lab=IGM1}
C {lab_pin.sym} 660 2050 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 620 2080 0 0 {name=l135 lab=pg1}
C {lab_pin.sym} 660 2080 0 0 {name=l136 lab=VDD}
T {IGM source, same as Pg1} 580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2080 0 0 {name=Rfg2
w=0.5u
l=96u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 2050 0 0 {name=l139 lab=vpg}
C {lab_pin.sym} 960 2110 0 0 {name=l140 lab=pg2}
T {50 kohm, pole near 2 MHz} 900 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 2080 0 0 {name=Cfg2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l143 lab=pg2}
C {lab_pin.sym} 1280 2110 0 0 {name=l144 lab=VDD}
T {1.4 pF} 1220 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=Pgo2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=7.28e-12 ad=6.08e-12 ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2110 0 0 {name=l147 lab=IGM2}
C {lab_pin.sym} 1620 2050 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=l149 lab=pg2}
C {lab_pin.sym} 1620 2080 0 0 {name=l150 lab=VDD}
T {IGM source, same as Pg1} 1540 2130 0 0 0.2 0.2 {}
T {Estimated wiring} -60 2340 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cwvn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l154 lab=vn}
C {lab_pin.sym} 0 2630 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 2600 0 0 {name=Cwvpg model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l157 lab=vpg}
C {lab_pin.sym} 320 2630 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 2600 0 0 {name=Cwvr model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 2570 0 0 {name=l160 lab=vr}
C {lab_pin.sym} 640 2630 0 0 {name=l161 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 2600 0 0 {name=Cwpea model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l163 lab=pea}
C {lab_pin.sym} 960 2630 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 2600 0 0 {name=CwIBIAS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l166 lab=IBIAS}
C {lab_pin.sym} 1280 2630 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2600 0 0 {name=Cwsu model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2570 0 0 {name=l169 lab=su}
C {lab_pin.sym} 1600 2630 0 0 {name=l170 lab=VSS}
