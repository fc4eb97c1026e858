v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -660 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -660 -40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=IBIAS}
C {opin.sym} -260 -160 0 0 {name=p3 lab=IGM1}
C {opin.sym} -280 -200 0 0 {name=p4 lab=IGM2}
C {opin.sym} -220 -80 0 0 {name=p5 lab=IEA1}
C {opin.sym} -240 -120 0 0 {name=p6 lab=IEA2}
C {opin.sym} -300 -240 0 0 {name=p7 lab=ITIA1I}
C {opin.sym} -320 -280 0 0 {name=p8 lab=ITIA1Q}
C {opin.sym} -340 -320 0 0 {name=p9 lab=ITIA2I}
C {opin.sym} -360 -360 0 0 {name=p10 lab=ITIA2Q}
C {lab_wire.sym} 0 40 0 0 {name=l1 lab=IBIAS}
C {lab_wire.sym} 420 60 0 0 {name=l2 lab=ITIA1I}
C {lab_wire.sym} 620 80 0 0 {name=l3 lab=ITIA1Q}
C {lab_wire.sym} 820 100 0 0 {name=l4 lab=ITIA2I}
C {lab_wire.sym} 1020 120 0 0 {name=l5 lab=ITIA2Q}
C {lab_wire.sym} 1220 140 0 0 {name=l6 lab=pea}
C {lab_wire.sym} 2000 160 0 0 {name=l7 lab=pea_f}
C {lab_wire.sym} 1620 300 0 0 {name=l8 lab=pea}
C {lab_wire.sym} 1800 280 0 0 {name=l9 lab=pea_f}
C {lab_wire.sym} 2220 340 0 0 {name=l10 lab=IEA1}
C {lab_wire.sym} 2420 320 0 0 {name=l11 lab=IEA2}
C {lab_pin.sym} 0 250 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 220 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1400 250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1620 190 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1620 220 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2000 250 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2220 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2220 220 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2420 190 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2420 220 0 1 {name=l32 lab=VDD}
T {IBIAS mirrors} -40 -20 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 720 0 0 {name=l33 lab=vn}
C {lab_wire.sym} 420 740 0 0 {name=l34 lab=vpg}
C {lab_wire.sym} 600 760 0 0 {name=l35 lab=vr}
C {lab_wire.sym} 1820 700 0 0 {name=l36 lab=su}
C {lab_wire.sym} 2760 660 0 0 {name=l37 lab=pg1}
C {lab_wire.sym} 3360 680 0 0 {name=l38 lab=pg2}
C {lab_wire.sym} 420 880 0 0 {name=l39 lab=vr}
C {lab_wire.sym} 1020 920 0 0 {name=l40 lab=vn}
C {lab_wire.sym} 1220 900 0 0 {name=l41 lab=vpg}
C {lab_wire.sym} 1620 940 0 0 {name=l42 lab=su}
C {lab_wire.sym} 2560 980 0 0 {name=l43 lab=pg1}
C {lab_wire.sym} 2980 1020 0 0 {name=l44 lab=IGM1}
C {lab_wire.sym} 3160 960 0 0 {name=l45 lab=pg2}
C {lab_wire.sym} 3580 1000 0 0 {name=l46 lab=IGM2}
C {lab_pin.sym} 20 850 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 200 850 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 420 820 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 600 850 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 800 850 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1020 790 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 820 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 790 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 820 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1400 850 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1620 790 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1580 820 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 820 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1820 850 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 820 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 850 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 820 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2200 850 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2760 850 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2980 790 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2980 820 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 3360 850 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3580 790 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 3580 820 0 1 {name=l71 lab=VDD}
T {Constant-gm loop} -40 600 0 0 0.4 0.4 {}
T {Filtered IGM sources} 2520 600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=Nref l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {50 uA reference, long for matching} 230 256 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=Nt0 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {TIA sinks, long for low output conductance} 430 256 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=Nt1 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=Nt2 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=Nt3 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=Nea l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cpara.sym} 1400 220 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=Pea l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS diode} 1630 256 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 220 0 0 {name=Rfea w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm gate filter} 1830 256 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 220 0 0 {name=Cfea model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.4 pF} 2030 256 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 220 0 0 {name=Pe1 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IEA1 source} 2230 256 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=Pe2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IEA2 source} 2430 256 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=Ng1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {unit, same as the LNTA CG finger} 30 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 200 820 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=Ng2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=1.53e-11 ad=1.36e-11 ps=9.612e-05 pd=8.544e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {16 units, the large IR drop keeps its DIBL error small} 430 856 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 820 0 0 {name=Rgm w=2u l=20.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.6 kohm sets 50 uA} 630 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 800 820 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 820 0 0 {name=Pg1 l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224e-11 ad=1.088e-11 ps=7.812e-05 pd=6.944e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long PMOS mirror, large for matching} 1030 856 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 820 0 0 {name=Pg2 l=4u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.224e-11 ad=1.088e-11 ps=7.812e-05 pd=6.944e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS diode} 1230 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1400 820 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 820 0 0 {name=Ps1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak pull-up} 1630 856 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 820 0 0 {name=Ns2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {senses a running loop} 1830 856 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 820 0 0 {name=Ns3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {kick, off once running} 2030 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2200 820 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2560 820 0 0 {name=Rfg1 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm, pole near 2 MHz} 2590 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2760 820 0 0 {name=Cfg1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.4 pF} 2790 856 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 820 0 0 {name=Pgo1 l=4u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=4.488e-11 ad=4.352e-11 ps=0.0002864 pd=0.0002778
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IGM1, four times Pg2, 1024 um2 for matching} 2990 856 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3160 820 0 0 {name=Rfg2 w=0.5u l=96u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm, pole near 2 MHz} 3190 856 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3360 820 0 0 {name=Cfg2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.4 pF} 3390 856 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 820 0 0 {name=Pgo2 l=4u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X as=4.488e-11 ad=4.352e-11 ps=0.0002864 pd=0.0002778
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IGM2, four times Pg2} 3590 856 0 0 0.18 0.18 {}
N -200 40 1180 40 {lab=IBIAS}
N 0 190 0 40 {lab=IBIAS}
N 220 190 220 40 {lab=IBIAS}
N 180 220 180 40 {lab=IBIAS}
N 380 220 380 40 {lab=IBIAS}
N 580 220 580 40 {lab=IBIAS}
N 780 220 780 40 {lab=IBIAS}
N 980 220 980 40 {lab=IBIAS}
N 1180 220 1180 40 {lab=IBIAS}
N -300 60 420 60 {lab=ITIA1I}
N 420 190 420 60 {lab=ITIA1I}
N -320 80 620 80 {lab=ITIA1Q}
N 620 190 620 80 {lab=ITIA1Q}
N -340 100 820 100 {lab=ITIA2I}
N 820 190 820 100 {lab=ITIA2I}
N -360 120 1020 120 {lab=ITIA2Q}
N 1020 190 1020 120 {lab=ITIA2Q}
N -380 140 1800 140 {lab=pea}
N 1220 190 1220 140 {lab=pea}
N 1400 190 1400 140 {lab=pea}
N 1580 220 1580 140 {lab=pea}
N 1800 190 1800 140 {lab=pea}
N -400 160 2380 160 {lab=pea_f}
N 2000 190 2000 160 {lab=pea_f}
N 2180 220 2180 160 {lab=pea_f}
N 2380 220 2380 160 {lab=pea_f}
N -380 300 1620 300 {lab=pea}
N 1620 250 1620 300 {lab=pea}
N -400 280 1800 280 {lab=pea_f}
N 1800 250 1800 280 {lab=pea_f}
N -220 340 2220 340 {lab=IEA1}
N 2220 250 2220 340 {lab=IEA1}
N -240 320 2420 320 {lab=IEA2}
N 2420 250 2420 320 {lab=IEA2}
N -480 720 1780 720 {lab=vn}
N 20 790 20 720 {lab=vn}
N -20 820 -20 720 {lab=vn}
N 200 790 200 720 {lab=vn}
N 380 820 380 720 {lab=vn}
N 1780 820 1780 720 {lab=vn}
N -500 740 3160 740 {lab=vpg}
N 420 790 420 740 {lab=vpg}
N 980 820 980 740 {lab=vpg}
N 1180 820 1180 740 {lab=vpg}
N 1400 790 1400 740 {lab=vpg}
N 2020 790 2020 740 {lab=vpg}
N 2560 790 2560 740 {lab=vpg}
N 3160 790 3160 740 {lab=vpg}
N -520 760 800 760 {lab=vr}
N 600 790 600 760 {lab=vr}
N 800 790 800 760 {lab=vr}
N -460 700 2200 700 {lab=su}
N 1820 790 1820 700 {lab=su}
N 1980 820 1980 700 {lab=su}
N 2200 790 2200 700 {lab=su}
N -420 660 2940 660 {lab=pg1}
N 2760 790 2760 660 {lab=pg1}
N 2940 820 2940 660 {lab=pg1}
N -440 680 3540 680 {lab=pg2}
N 3360 790 3360 680 {lab=pg2}
N 3540 820 3540 680 {lab=pg2}
N -520 880 420 880 {lab=vr}
N 420 850 420 880 {lab=vr}
N -480 920 1020 920 {lab=vn}
N 1020 850 1020 920 {lab=vn}
N -500 900 1220 900 {lab=vpg}
N 1220 850 1220 900 {lab=vpg}
N -460 940 1620 940 {lab=su}
N 1620 850 1620 940 {lab=su}
N -420 980 2560 980 {lab=pg1}
N 2560 850 2560 980 {lab=pg1}
N -260 1020 2980 1020 {lab=IGM1}
N 2980 850 2980 1020 {lab=IGM1}
N -440 960 3160 960 {lab=pg2}
N 3160 850 3160 960 {lab=pg2}
N -280 1000 3580 1000 {lab=IGM2}
N 3580 850 3580 1000 {lab=IGM2}
N -200 -40 -200 40 {lab=IBIAS}
N -220 -80 -220 340 {lab=IEA1}
N -240 -120 -240 320 {lab=IEA2}
N -260 -160 -260 1020 {lab=IGM1}
N -280 -200 -280 1000 {lab=IGM2}
N -300 -240 -300 60 {lab=ITIA1I}
N -320 -280 -320 80 {lab=ITIA1Q}
N -340 -320 -340 100 {lab=ITIA2I}
N -360 -360 -360 120 {lab=ITIA2Q}
N -380 140 -380 300 {lab=pea}
N -400 160 -400 280 {lab=pea_f}
N -420 660 -420 980 {lab=pg1}
N -440 680 -440 960 {lab=pg2}
N -460 700 -460 940 {lab=su}
N -480 720 -480 920 {lab=vn}
N -500 740 -500 900 {lab=vpg}
N -520 760 -520 880 {lab=vr}
