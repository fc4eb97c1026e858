v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 180 0 0 {name=p2 lab=RFIN}
C {opin.sym} -200 220 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 260 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 300 0 0 {name=p5 lab=MODE}
C {iopin.sym} -200 340 0 0 {name=p6 lab=IGM}
C {iopin.sym} -200 380 0 0 {name=p7 lab=IEA}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X as=2.05e-11 ad=1.9e-11 ps=0.0001182 pd=0.0001076
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l8 lab=RFP}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=gcg}
C {lab_pin.sym} 220 230 0 0 {name=l10 lab=RFIN}
C {lab_pin.sym} 220 200 0 0 {name=l11 lab=VSS}
T {CG 20 units at half unit density, 100 ohm} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 170 0 0 {name=l12 lab=RFIN}
C {lab_pin.sym} 440 200 0 0 {name=l13 lab=vtail}
C {lab_pin.sym} 480 230 0 0 {name=l14 lab=tail_s}
C {lab_pin.sym} 480 200 0 0 {name=l15 lab=VSS}
T {tail, low gm/ID for low noise} 500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R1 w=4u l=5.123u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l16 lab=tail_s}
C {lab_pin.sym} 720 230 0 0 {name=l17 lab=VSS}
T {tail degeneration 0.18 V} 760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R2 w=0.5u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l18 lab=RFIN}
C {lab_pin.sym} 980 230 0 0 {name=l19 lab=vhold}
T {RFIN hold when CG off} 1020 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 170 0 0 {name=l20 lab=IGM}
C {lab_pin.sym} 1220 200 0 0 {name=l21 lab=IGM}
C {lab_pin.sym} 1260 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1260 200 0 0 {name=l23 lab=VSS}
T {unit diode, gm tracks 1/R} 1280 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 1480 200 0 0 {name=l25 lab=IGM}
C {lab_pin.sym} 1520 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M5 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 230 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 1740 200 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1780 170 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l31 lab=VDD}
T {PMOS mirror, weak inversion for headroom} 1800 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M6 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 230 0 0 {name=l32 lab=vtail_r}
C {lab_pin.sym} 2000 200 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 2040 170 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2040 200 0 0 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 390 0 0 {name=l36 lab=vtail_r}
C {lab_pin.sym} 180 420 0 0 {name=l37 lab=vtail_r}
C {lab_pin.sym} 220 450 0 0 {name=l38 lab=tail_rs}
C {lab_pin.sym} 220 420 0 0 {name=l39 lab=VSS}
T {tail replica 1:10} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 420 0 0 {name=R3 w=0.5u l=6.539u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 390 0 0 {name=l40 lab=tail_rs}
C {lab_pin.sym} 460 450 0 0 {name=l41 lab=VSS}
T {10x tail degeneration} 500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 420 0 0 {name=R4 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 390 0 0 {name=l42 lab=vtail_r}
C {lab_pin.sym} 720 450 0 0 {name=l43 lab=vtail}
C {sg13g2_pr/cap_cmim.sym} 980 420 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 980 390 0 0 {name=l44 lab=vtail}
C {lab_pin.sym} 980 450 0 0 {name=l45 lab=VSS}
T {tail gate filter} 1020 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 420 0 0 {name=M8 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 450 0 0 {name=l46 lab=gcg_r}
C {lab_pin.sym} 1220 420 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 1260 390 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1260 420 0 0 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=M9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 390 0 0 {name=l50 lab=gcg_r}
C {lab_pin.sym} 1480 420 0 0 {name=l51 lab=gcg_r}
C {lab_pin.sym} 1520 450 0 0 {name=l52 lab=vhold}
C {lab_pin.sym} 1520 420 0 0 {name=l53 lab=VSS}
T {CG replica unit at 25 uA} 1540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 420 0 0 {name=R5 w=0.5u l=34.76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 390 0 0 {name=l54 lab=vhold}
C {lab_pin.sym} 1760 450 0 0 {name=l55 lab=VSS}
T {sets RFIN near 0.45 V} 1800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2020 420 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 0 {name=l56 lab=vhold}
C {lab_pin.sym} 2020 450 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=R6 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 610 0 0 {name=l58 lab=gcg_r}
C {lab_pin.sym} 200 670 0 0 {name=l59 lab=gcg}
C {sg13g2_pr/cap_cmim.sym} 460 640 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 460 610 0 0 {name=l60 lab=gcg}
C {lab_pin.sym} 460 670 0 0 {name=l61 lab=VSS}
T {CG gate filter and AC ground} 500 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 670 0 0 {name=l62 lab=modeb}
C {lab_pin.sym} 700 640 0 0 {name=l63 lab=MODE}
C {lab_pin.sym} 740 610 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 740 640 0 0 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 640 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 610 0 0 {name=l66 lab=modeb}
C {lab_pin.sym} 960 640 0 0 {name=l67 lab=MODE}
C {lab_pin.sym} 1000 670 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1000 640 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 640 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 610 0 0 {name=l70 lab=gcg}
C {lab_pin.sym} 1220 640 0 0 {name=l71 lab=modeb}
C {lab_pin.sym} 1260 670 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1260 640 0 0 {name=l73 lab=VSS}
T {CG off in high-Z mode} 1280 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 610 0 0 {name=l74 lab=vtail}
C {lab_pin.sym} 1480 640 0 0 {name=l75 lab=modeb}
C {lab_pin.sym} 1520 670 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1520 640 0 0 {name=l77 lab=VSS}
T {tail off in high-Z mode} 1540 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 640 0 0 {name=M14 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=2.43e-11 ad=2.28e-11 ps=0.0001397 pd=0.0001291
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 610 0 0 {name=l78 lab=csn_d}
C {lab_pin.sym} 1740 640 0 0 {name=l79 lab=csn_g}
C {lab_pin.sym} 1780 670 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1780 640 0 0 {name=l81 lab=VSS}
T {CS NMOS gm/ID 10 at 2.75 mA} 1800 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 640 0 0 {name=M15 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X as=4.71e-11 ad=4.56e-11 ps=0.0002688 pd=0.0002582
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 610 0 0 {name=l82 lab=RFN}
C {lab_pin.sym} 2000 640 0 0 {name=l83 lab=vcasn}
C {lab_pin.sym} 2040 670 0 0 {name=l84 lab=csn_d}
C {lab_pin.sym} 2040 640 0 0 {name=l85 lab=VSS}
T {cascode keeps Miller off RFIN} 2060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=M16 l=0.13u w=480u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X as=9.27e-11 ad=9.12e-11 ps=0.0005271 pd=0.0005165
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 890 0 0 {name=l86 lab=RFN}
C {lab_pin.sym} 180 860 0 0 {name=l87 lab=vcasp}
C {lab_pin.sym} 220 830 0 0 {name=l88 lab=csp_d}
C {lab_pin.sym} 220 860 0 0 {name=l89 lab=VDD}
T {cascode} 240 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 860 0 0 {name=M17 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X as=4.71e-11 ad=4.56e-11 ps=0.0002688 pd=0.0002582
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 890 0 0 {name=l90 lab=csp_d}
C {lab_pin.sym} 440 860 0 0 {name=l91 lab=csp_g}
C {lab_pin.sym} 480 830 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 480 860 0 0 {name=l93 lab=VDD}
T {CS PMOS, also RF- current source} 500 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 860 0 0 {name=C4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l94 lab=RFIN}
C {lab_pin.sym} 720 890 0 0 {name=l95 lab=csn_g}
T {bottom plate on gate side} 760 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 860 0 0 {name=C5 model=cap_cmim w=51.59u l=51.59u m=1 spiceprefix=X}
C {lab_pin.sym} 980 830 0 0 {name=l96 lab=RFIN}
C {lab_pin.sym} 980 890 0 0 {name=l97 lab=csp_g}
T {bottom plate on gate side} 1020 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 860 0 0 {name=R7 w=0.5u l=972.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 830 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1240 890 0 0 {name=l99 lab=csn_g}
T {gate bias, high R for low shared noise} 1280 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 860 0 0 {name=R8 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 830 0 0 {name=l100 lab=ean_out}
C {lab_pin.sym} 1500 890 0 0 {name=l101 lab=csp_g}
T {gate bias, dominant pole of RF- loop} 1540 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 860 0 0 {name=M18 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 890 0 0 {name=l102 lab=vbn_r}
C {lab_pin.sym} 1740 860 0 0 {name=l103 lab=pb}
C {lab_pin.sym} 1780 830 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1780 860 0 0 {name=l105 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 860 0 0 {name=M19 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 830 0 0 {name=l106 lab=vbn_r}
C {lab_pin.sym} 2000 860 0 0 {name=l107 lab=vbn_r}
C {lab_pin.sym} 2040 890 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 2040 860 0 0 {name=l109 lab=VSS}
T {CS NMOS replica 1:48} 2060 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1080 0 0 {name=R9 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1050 0 0 {name=l110 lab=vbn_r}
C {lab_pin.sym} 200 1110 0 0 {name=l111 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 460 1080 0 0 {name=C6 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1050 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 460 1110 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1080 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1050 0 0 {name=l114 lab=IEA}
C {lab_pin.sym} 700 1080 0 0 {name=l115 lab=IEA}
C {lab_pin.sym} 740 1110 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 740 1080 0 0 {name=l117 lab=VSS}
T {IEA diode} 760 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1080 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1050 0 0 {name=l118 lab=vcasp}
C {lab_pin.sym} 960 1080 0 0 {name=l119 lab=IEA}
C {lab_pin.sym} 1000 1110 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1000 1080 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1080 0 0 {name=M38 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1110 0 0 {name=l122 lab=vcasp}
C {lab_pin.sym} 1220 1080 0 0 {name=l123 lab=vcasp}
C {lab_pin.sym} 1260 1050 0 0 {name=l124 lab=casp_s}
C {lab_pin.sym} 1260 1080 0 0 {name=l125 lab=VDD}
T {PMOS cascode replica 1:137} 1280 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1080 0 0 {name=R10 w=0.5u l=24.05u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1050 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1500 1110 0 0 {name=l127 lab=casp_s}
T {CS PMOS drop 0.25 V} 1540 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1080 0 0 {name=C7 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1050 0 0 {name=l128 lab=vcasp}
C {lab_pin.sym} 1760 1110 0 0 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1080 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1050 0 0 {name=l130 lab=pe}
C {lab_pin.sym} 2000 1080 0 0 {name=l131 lab=IEA}
C {lab_pin.sym} 2040 1110 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 2040 1080 0 0 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M23 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1330 0 0 {name=l134 lab=pe}
C {lab_pin.sym} 180 1300 0 0 {name=l135 lab=pe}
C {lab_pin.sym} 220 1270 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 220 1300 0 0 {name=l137 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=M24 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 1330 0 0 {name=l138 lab=vcasn}
C {lab_pin.sym} 440 1300 0 0 {name=l139 lab=pe}
C {lab_pin.sym} 480 1270 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 480 1300 0 0 {name=l141 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M39 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1270 0 0 {name=l142 lab=vcasn}
C {lab_pin.sym} 700 1300 0 0 {name=l143 lab=vcasn}
C {lab_pin.sym} 740 1330 0 0 {name=l144 lab=casn_s}
C {lab_pin.sym} 740 1300 0 0 {name=l145 lab=VSS}
T {NMOS cascode replica 1:137} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1300 0 0 {name=R11 w=0.5u l=26.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1270 0 0 {name=l146 lab=casn_s}
C {lab_pin.sym} 980 1330 0 0 {name=l147 lab=VSS}
T {CS NMOS drain 0.28 V} 1020 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1300 0 0 {name=C8 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1270 0 0 {name=l148 lab=vcasn}
C {lab_pin.sym} 1240 1330 0 0 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M40 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1330 0 0 {name=l150 lab=vref}
C {lab_pin.sym} 1480 1300 0 0 {name=l151 lab=pe}
C {lab_pin.sym} 1520 1270 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1520 1300 0 0 {name=l153 lab=VDD}
C {sg13g2_pr/rppd.sym} 1760 1300 0 0 {name=R12 w=0.5u l=4.593u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1270 0 0 {name=l154 lab=vref}
C {lab_pin.sym} 1760 1330 0 0 {name=l155 lab=vrefn}
T {RF+ reference 0.6 V} 1800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1300 0 0 {name=R22 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1270 0 0 {name=l156 lab=vrefn}
C {lab_pin.sym} 2020 1330 0 0 {name=l157 lab=VSS}
T {RF- reference 0.55 V} 2060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1520 0 0 {name=C9 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1490 0 0 {name=l158 lab=vref}
C {lab_pin.sym} 200 1550 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 1520 0 0 {name=C14 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1490 0 0 {name=l160 lab=vrefn}
C {lab_pin.sym} 460 1550 0 0 {name=l161 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1520 0 0 {name=M36 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 1550 0 0 {name=l162 lab=vretp}
C {lab_pin.sym} 700 1520 0 0 {name=l163 lab=pe}
C {lab_pin.sym} 740 1490 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 740 1520 0 0 {name=l165 lab=VDD}
T {return for output DC paths, keeps vref unloaded} 760 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 1520 0 0 {name=R21 w=0.5u l=58.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1490 0 0 {name=l166 lab=vretp}
C {lab_pin.sym} 980 1550 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 1520 0 0 {name=C13 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1490 0 0 {name=l168 lab=vretp}
C {lab_pin.sym} 1240 1550 0 0 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1520 0 0 {name=M37 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1550 0 0 {name=l170 lab=vretn}
C {lab_pin.sym} 1480 1520 0 0 {name=l171 lab=pe}
C {lab_pin.sym} 1520 1490 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1520 1520 0 0 {name=l173 lab=VDD}
C {sg13g2_pr/rppd.sym} 1760 1520 0 0 {name=R23 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1490 0 0 {name=l174 lab=vretn}
C {lab_pin.sym} 1760 1550 0 0 {name=l175 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2020 1520 0 0 {name=C15 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1490 0 0 {name=l176 lab=vretn}
C {lab_pin.sym} 2020 1550 0 0 {name=l177 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1740 0 0 {name=M25 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=2.43e-11 ad=2.28e-11 ps=0.0001397 pd=0.0001291
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 0 0 {name=l178 lab=RFP}
C {lab_pin.sym} 180 1740 0 0 {name=l179 lab=eap_g}
C {lab_pin.sym} 220 1710 0 0 {name=l180 lab=load_s}
C {lab_pin.sym} 220 1740 0 0 {name=l181 lab=VDD}
T {RF+ load, degenerated for low noise} 240 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1740 0 0 {name=R13 w=4u l=2.812u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1710 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 460 1770 0 0 {name=l183 lab=load_s}
C {sg13g2_pr/rppd.sym} 720 1740 0 0 {name=R14 w=0.5u l=9.458u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1710 0 0 {name=l184 lab=RFP}
C {lab_pin.sym} 720 1770 0 0 {name=l185 lab=vretp}
T {DC path sets loop pole at RF+} 760 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1740 0 0 {name=M26 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 1710 0 0 {name=l186 lab=eap_a}
C {lab_pin.sym} 960 1740 0 0 {name=l187 lab=RFP}
C {lab_pin.sym} 1000 1770 0 0 {name=l188 lab=eap_t}
C {lab_pin.sym} 1000 1740 0 0 {name=l189 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1740 0 0 {name=M27 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.9e-12 ps=2.136e-05 pd=1.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1710 0 0 {name=l190 lab=eap_b}
C {lab_pin.sym} 1220 1740 0 0 {name=l191 lab=vref}
C {lab_pin.sym} 1260 1770 0 0 {name=l192 lab=eap_t}
C {lab_pin.sym} 1260 1740 0 0 {name=l193 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1740 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1710 0 0 {name=l194 lab=eap_t}
C {lab_pin.sym} 1480 1740 0 0 {name=l195 lab=IEA}
C {lab_pin.sym} 1520 1770 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1520 1740 0 0 {name=l197 lab=VSS}
T {EA tail 20 uA} 1540 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1740 0 0 {name=M29 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1770 0 0 {name=l198 lab=eap_a}
C {lab_pin.sym} 1740 1740 0 0 {name=l199 lab=eap_a}
C {lab_pin.sym} 1780 1710 0 0 {name=l200 lab=eap_as}
C {lab_pin.sym} 1780 1740 0 0 {name=l201 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1740 0 0 {name=M30 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 1770 0 0 {name=l202 lab=eap_b}
C {lab_pin.sym} 2000 1740 0 0 {name=l203 lab=eap_b}
C {lab_pin.sym} 2040 1710 0 0 {name=l204 lab=eap_bs}
C {lab_pin.sym} 2040 1740 0 0 {name=l205 lab=VDD}
T {1:56 to load} 2060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1960 0 0 {name=R15 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1930 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 200 1990 0 0 {name=l207 lab=eap_as}
C {sg13g2_pr/rppd.sym} 460 1960 0 0 {name=R16 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1930 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 460 1990 0 0 {name=l209 lab=eap_bs}
C {sg13g2_pr/rppd.sym} 720 1960 0 0 {name=R17 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1930 0 0 {name=l210 lab=eap_b}
C {lab_pin.sym} 720 1990 0 0 {name=l211 lab=eap_g}
T {dominant pole of RF+ loop} 760 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 1960 0 0 {name=C10 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l212 lab=eap_g}
C {lab_pin.sym} 980 1990 0 0 {name=l213 lab=VDD}
C {sg13g2_pr/rppd.sym} 1240 1960 0 0 {name=R18 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1930 0 0 {name=l214 lab=RFN}
C {lab_pin.sym} 1240 1990 0 0 {name=l215 lab=vretn}
T {DC path sets loop pole at RF-} 1280 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1960 0 0 {name=M31 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1930 0 0 {name=l216 lab=ean_a}
C {lab_pin.sym} 1480 1960 0 0 {name=l217 lab=RFN}
C {lab_pin.sym} 1520 1990 0 0 {name=l218 lab=ean_sa}
C {lab_pin.sym} 1520 1960 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1960 0 0 {name=M32 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 1930 0 0 {name=l220 lab=ean_out}
C {lab_pin.sym} 1740 1960 0 0 {name=l221 lab=vrefn}
C {lab_pin.sym} 1780 1990 0 0 {name=l222 lab=ean_sb}
C {lab_pin.sym} 1780 1960 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/rppd.sym} 2020 1960 0 0 {name=R19 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1930 0 0 {name=l224 lab=ean_sa}
C {lab_pin.sym} 2020 1990 0 0 {name=l225 lab=ean_t}
C {sg13g2_pr/rppd.sym} 200 2180 0 0 {name=R20 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2150 0 0 {name=l226 lab=ean_sb}
C {lab_pin.sym} 200 2210 0 0 {name=l227 lab=ean_t}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2180 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 2150 0 0 {name=l228 lab=ean_t}
C {lab_pin.sym} 440 2180 0 0 {name=l229 lab=IEA}
C {lab_pin.sym} 480 2210 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 480 2180 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2180 0 0 {name=M34 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 2210 0 0 {name=l232 lab=ean_a}
C {lab_pin.sym} 700 2180 0 0 {name=l233 lab=ean_a}
C {lab_pin.sym} 740 2150 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 740 2180 0 0 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2180 0 0 {name=M35 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 2210 0 0 {name=l236 lab=ean_out}
C {lab_pin.sym} 960 2180 0 0 {name=l237 lab=ean_out}
C {lab_pin.sym} 1000 2150 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 1000 2180 0 0 {name=l239 lab=VDD}
T {CS PMOS replica 1:360} 1020 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2180 0 0 {name=C11 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2150 0 0 {name=l240 lab=RFP}
C {lab_pin.sym} 1240 2210 0 0 {name=l241 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1500 2180 0 0 {name=C12 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2150 0 0 {name=l242 lab=RFN}
C {lab_pin.sym} 1500 2210 0 0 {name=l243 lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 1760 2180 0 0 {name=C20 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1760 2150 0 0 {name=l244 lab=RFIN}
C {lab_pin.sym} 1760 2210 0 0 {name=l245 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 2180 0 0 {name=C21 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2020 2150 0 0 {name=l246 lab=RFP}
C {lab_pin.sym} 2020 2210 0 0 {name=l247 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=C22 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l248 lab=RFN}
C {lab_pin.sym} 200 2430 0 0 {name=l249 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 2400 0 0 {name=C23 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l250 lab=OUTP}
C {lab_pin.sym} 460 2430 0 0 {name=l251 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 2400 0 0 {name=C24 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l252 lab=OUTN}
C {lab_pin.sym} 720 2430 0 0 {name=l253 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 2400 0 0 {name=C25 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l254 lab=csn_g}
C {lab_pin.sym} 980 2430 0 0 {name=l255 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 2400 0 0 {name=C26 model=cparasitic C=35f spiceprefix=X}
C {lab_pin.sym} 1240 2370 0 0 {name=l256 lab=csp_g}
C {lab_pin.sym} 1240 2430 0 0 {name=l257 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=C27 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l258 lab=gcg}
C {lab_pin.sym} 1500 2430 0 0 {name=l259 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1760 2400 0 0 {name=C28 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 2370 0 0 {name=l260 lab=csn_d}
C {lab_pin.sym} 1760 2430 0 0 {name=l261 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2020 2400 0 0 {name=C29 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l262 lab=csp_d}
C {lab_pin.sym} 2020 2430 0 0 {name=l263 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2620 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 2590 0 0 {name=l264 lab=vtail}
C {lab_pin.sym} 200 2650 0 0 {name=l265 lab=VSS}
