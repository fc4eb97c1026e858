v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1180 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -1180 -40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=RFIN}
C {opin.sym} -280 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} -260 -160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -240 -120 0 0 {name=p5 lab=MODE}
C {iopin.sym} -220 -80 0 0 {name=p6 lab=IGM}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=IEA}
C {lab_wire.sym} 0 80 0 0 {name=l1 lab=RFIN}
C {lab_wire.sym} 380 340 0 0 {name=l2 lab=vtail}
C {lab_wire.sym} 600 280 0 0 {name=l3 lab=tail_s}
C {lab_wire.sym} 1020 120 0 0 {name=l4 lab=RFP}
C {lab_wire.sym} 980 240 0 0 {name=l5 lab=gcg}
C {lab_wire.sym} 1800 160 0 0 {name=l6 lab=csn_g}
C {lab_wire.sym} 2000 200 0 0 {name=l7 lab=csp_g}
C {lab_wire.sym} 2380 140 0 0 {name=l8 lab=csn_d}
C {lab_wire.sym} 2780 100 0 0 {name=l9 lab=RFN}
C {lab_wire.sym} 2740 300 0 0 {name=l10 lab=vcasn}
C {lab_wire.sym} 2980 180 0 0 {name=l11 lab=csp_d}
C {lab_wire.sym} 2940 320 0 0 {name=l12 lab=vcasp}
C {lab_wire.sym} 3940 260 0 0 {name=l13 lab=load_s}
C {lab_wire.sym} 3900 220 0 0 {name=l14 lab=eap_g}
C {lab_wire.sym} 4720 60 0 0 {name=l15 lab=OUTP}
C {lab_wire.sym} 5520 40 0 0 {name=l16 lab=OUTN}
C {lab_wire.sym} 200 500 0 0 {name=l17 lab=vhold}
C {lab_wire.sym} 420 520 0 0 {name=l18 lab=tail_s}
C {lab_wire.sym} 1020 680 0 0 {name=l19 lab=RFIN}
C {lab_wire.sym} 1400 600 0 0 {name=l20 lab=csn_g}
C {lab_wire.sym} 1600 560 0 0 {name=l21 lab=csp_g}
C {lab_wire.sym} 2780 620 0 0 {name=l22 lab=csn_d}
C {lab_wire.sym} 2980 660 0 0 {name=l23 lab=RFN}
C {lab_wire.sym} 3380 580 0 0 {name=l24 lab=csp_d}
C {lab_wire.sym} 3940 640 0 0 {name=l25 lab=RFP}
C {lab_wire.sym} 4120 540 0 0 {name=l26 lab=load_s}
C {lab_wire.sym} 4320 460 0 0 {name=l27 lab=vretp}
C {lab_wire.sym} 4520 700 0 0 {name=l28 lab=OUTP}
C {lab_wire.sym} 5120 480 0 0 {name=l29 lab=vretn}
C {lab_wire.sym} 5320 720 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 0 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 600 430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 800 430 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1200 430 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1800 430 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2000 430 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2380 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2380 400 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2560 430 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2780 400 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2980 400 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 3160 430 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 3380 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 3380 400 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 3720 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3940 400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 4120 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 4720 430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 4920 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 5520 430 0 1 {name=l52 lab=VSS}
T {Input and common gate} -40 -20 0 0 0.4 0.4 {}
T {Common source} 2320 -20 0 0 0.4 0.4 {}
T {Loads and outputs} 3680 -20 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 1040 0 0 {name=l53 lab=IGM}
C {lab_wire.sym} 200 1180 0 0 {name=l54 lab=tail_rs}
C {lab_wire.sym} 600 1220 0 0 {name=l55 lab=vtail}
C {lab_wire.sym} 820 1140 0 0 {name=l56 lab=pb}
C {lab_wire.sym} 1000 1160 0 0 {name=l57 lab=sink_s}
C {lab_wire.sym} 1980 1100 0 0 {name=l58 lab=gcg_r}
C {lab_wire.sym} 2160 1200 0 0 {name=l59 lab=vhold}
C {lab_wire.sym} 2760 1080 0 0 {name=l60 lab=gcg}
C {lab_wire.sym} 2940 1060 0 0 {name=l61 lab=MODE}
C {lab_wire.sym} 3180 1120 0 0 {name=l62 lab=modeb}
C {lab_wire.sym} 20 1380 0 0 {name=l63 lab=tail_rs}
C {lab_wire.sym} 400 1340 0 0 {name=l64 lab=vtail}
C {lab_wire.sym} 820 1400 0 0 {name=l65 lab=sink_s}
C {lab_wire.sym} 1220 1420 0 0 {name=l66 lab=pb}
C {lab_wire.sym} 1400 1500 0 0 {name=l67 lab=csp_g}
C {lab_wire.sym} 1760 1460 0 0 {name=l68 lab=gcg_r}
C {lab_wire.sym} 1980 1360 0 0 {name=l69 lab=vhold}
C {lab_wire.sym} 2560 1480 0 0 {name=l70 lab=gcg}
C {lab_wire.sym} 2980 1440 0 0 {name=l71 lab=modeb}
C {lab_pin.sym} 20 1280 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 200 1310 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 600 1310 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 820 1280 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1000 1310 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1220 1280 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1760 1250 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1980 1280 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2160 1310 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2360 1310 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2760 1310 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2980 1250 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2980 1280 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3180 1310 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3180 1280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 3380 1310 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 3380 1280 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 3580 1310 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 3580 1280 0 1 {name=l91 lab=VSS}
T {Currents from IGM} -40 980 0 0 0.4 0.4 {}
T {CG gate and mode} 1720 980 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 1880 0 0 {name=l92 lab=ean_a}
C {lab_wire.sym} -20 1840 0 0 {name=l93 lab=RFN}
C {lab_wire.sym} 200 1920 0 0 {name=l94 lab=ean_sa}
C {lab_wire.sym} 420 1900 0 0 {name=l95 lab=ean_out}
C {lab_wire.sym} 380 2140 0 0 {name=l96 lab=vrefn}
C {lab_wire.sym} 600 1940 0 0 {name=l97 lab=ean_sb}
C {lab_wire.sym} 820 1960 0 0 {name=l98 lab=ean_t}
C {lab_wire.sym} 780 1820 0 0 {name=l99 lab=IEA}
C {lab_wire.sym} 1620 2100 0 0 {name=l100 lab=vbn_r}
C {lab_wire.sym} 2180 1980 0 0 {name=l101 lab=eap_a}
C {lab_wire.sym} 2140 1860 0 0 {name=l102 lab=RFP}
C {lab_wire.sym} 2380 2020 0 0 {name=l103 lab=eap_b}
C {lab_wire.sym} 2340 2120 0 0 {name=l104 lab=vref}
C {lab_wire.sym} 2580 2080 0 0 {name=l105 lab=eap_t}
C {lab_wire.sym} 2780 2000 0 0 {name=l106 lab=eap_as}
C {lab_wire.sym} 3180 2040 0 0 {name=l107 lab=eap_bs}
C {lab_wire.sym} 3760 2060 0 0 {name=l108 lab=eap_g}
C {lab_wire.sym} 20 2440 0 0 {name=l109 lab=ean_sa}
C {lab_wire.sym} 200 2400 0 0 {name=l110 lab=ean_t}
C {lab_wire.sym} 420 2420 0 0 {name=l111 lab=ean_sb}
C {lab_wire.sym} 1020 2480 0 0 {name=l112 lab=ean_a}
C {lab_wire.sym} 1220 2460 0 0 {name=l113 lab=ean_out}
C {lab_wire.sym} 1420 2260 0 0 {name=l114 lab=vbn_r}
C {lab_wire.sym} 1800 2500 0 0 {name=l115 lab=csn_g}
C {lab_wire.sym} 2180 2280 0 0 {name=l116 lab=eap_t}
C {lab_wire.sym} 2780 2380 0 0 {name=l117 lab=eap_a}
C {lab_wire.sym} 2960 2360 0 0 {name=l118 lab=eap_as}
C {lab_wire.sym} 3180 2340 0 0 {name=l119 lab=eap_b}
C {lab_wire.sym} 3360 2320 0 0 {name=l120 lab=eap_bs}
C {lab_wire.sym} 3560 2300 0 0 {name=l121 lab=eap_g}
C {lab_pin.sym} 20 2200 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 420 2200 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 820 2230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 820 2200 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1020 2170 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1020 2200 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1220 2170 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1420 2170 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1420 2200 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1620 2230 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1620 2200 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2180 2200 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2380 2200 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2580 2230 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 2580 2200 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2780 2200 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2960 2170 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 3180 2200 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 3360 2170 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3760 2230 0 1 {name=l142 lab=VDD}
T {RF- loop} -40 1760 0 0 0.4 0.4 {}
T {RF+ loop} 2120 1760 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 2820 0 0 {name=l143 lab=IEA}
C {lab_wire.sym} 220 2920 0 0 {name=l144 lab=vcasp}
C {lab_wire.sym} 420 2860 0 0 {name=l145 lab=casp_s}
C {lab_wire.sym} 1020 2880 0 0 {name=l146 lab=pe}
C {lab_wire.sym} 1620 2900 0 0 {name=l147 lab=vcasn}
C {lab_wire.sym} 1800 2840 0 0 {name=l148 lab=casn_s}
C {lab_wire.sym} 2400 2940 0 0 {name=l149 lab=vref}
C {lab_wire.sym} 2600 2960 0 0 {name=l150 lab=vrefn}
C {lab_wire.sym} 3400 3000 0 0 {name=l151 lab=vretp}
C {lab_wire.sym} 4000 2980 0 0 {name=l152 lab=vretn}
C {lab_wire.sym} 420 3200 0 0 {name=l153 lab=vcasp}
C {lab_wire.sym} 600 3260 0 0 {name=l154 lab=casp_s}
C {lab_wire.sym} 1220 3240 0 0 {name=l155 lab=pe}
C {lab_wire.sym} 1420 3220 0 0 {name=l156 lab=vcasn}
C {lab_wire.sym} 1620 3280 0 0 {name=l157 lab=casn_s}
C {lab_wire.sym} 2220 3180 0 0 {name=l158 lab=vref}
C {lab_wire.sym} 2400 3160 0 0 {name=l159 lab=vrefn}
C {lab_wire.sym} 3220 3120 0 0 {name=l160 lab=vretp}
C {lab_wire.sym} 3820 3140 0 0 {name=l161 lab=vretn}
C {lab_pin.sym} 20 3090 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 20 3060 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 220 3090 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 220 3060 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 420 3060 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 600 3030 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 800 3090 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1020 3090 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1020 3060 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1220 3030 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1220 3060 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1420 3030 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1420 3060 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 1620 3060 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1800 3090 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2000 3090 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2220 3030 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 2220 3060 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2600 3090 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 2800 3090 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 3000 3090 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 3220 3030 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 3220 3060 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 3400 3090 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 3600 3090 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 3820 3030 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 3820 3060 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 4000 3090 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 4200 3090 0 1 {name=l190 lab=VSS}
T {Cascode gates and references} -40 2760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C20 model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {holds RFIN above 20k when the CG is off} 230 436 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=1.0u w=45u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02e-11 ad=7.65e-12 ps=6.272e-05 pd=4.704e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 0.6 mA, long for low gm} 430 436 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=9u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.18 V, tail noise near 1/R} 630 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M1 l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X as=2.55e-11 ad=2.38e-11 ps=0.0001602 pd=0.0001495
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG 10 mS near weak inversion} 1030 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C27 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=C4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {bottom plate on the gate side} 1430 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=C5 model=cap_cmim w=44.0u l=44.0u m=1 spiceprefix=X}
T {bottom plate on the gate side} 1630 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=C25 model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=C26 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 400 0 0 {name=M14 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=3.57e-11 ad=3.4e-11 ps=0.0002243 pd=0.0002136
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS NMOS carries most of gm} 2390 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2560 400 0 0 {name=C28 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 400 0 0 {name=M15 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=3.57e-11 ad=3.4e-11 ps=0.0002243 pd=0.0002136
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode keeps Miller off RFIN} 2790 436 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 400 0 0 {name=M16 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X as=5.27e-11 ad=5.1e-11 ps=0.0003311 pd=0.0003204
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode} 2990 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3160 400 0 0 {name=C29 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 400 0 0 {name=M17 l=0.2u w=180u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X as=3.23e-11 ad=3.06e-11 ps=0.0002029 pd=0.0001922
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS sets the CS current, L 0.2 for lower gamma} 3390 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3720 400 0 0 {name=C21 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 400 0 0 {name=M25 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=2.21e-11 ad=2.04e-11 ps=0.0001388 pd=0.0001282
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {RF+ load, degenerated for low noise} 3950 436 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 4120 400 0 0 {name=R13 w=4u l=2.812u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4320 400 0 0 {name=R14 w=0.5u l=9.458u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF+} 4350 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4520 400 0 0 {name=C11 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 4550 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4720 400 0 0 {name=C23 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4920 400 0 0 {name=C22 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5120 400 0 0 {name=R18 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF-} 5150 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5320 400 0 0 {name=C12 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 5350 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5520 400 0 0 {name=C24 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M7 l=1.0u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.55e-12 ad=2.55e-12 ps=1.568e-05 pd=1.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail replica 1:6, same density} 30 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1280 0 0 {name=R3 w=1.5u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6x tail degeneration} 230 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 400 1280 0 0 {name=R4 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tail gate filter} 430 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 1280 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=M3 l=1.0u w=37.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=7.65e-12 ad=7.65e-12 ps=4.704e-05 pd=4.704e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {5x IGM into the PMOS replica} 830 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 1280 0 0 {name=R24 w=7.5u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5x tail replica degeneration} 1030 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=M5 l=0.2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=6.12e-12 ad=4.08e-12 ps=3.804e-05 pd=2.536e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS replica 1:7.5, large for matching} 1230 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 1280 0 0 {name=R8 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gate bias, high R for low shared noise} 1430 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1760 1280 0 0 {name=R25 w=2u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {wide resistor feeds the CG replica, matched far better than a small mirror} 1790 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1280 0 0 {name=M9 l=1.0u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG gate replica, L 1 um for a 20 um2 gate} 1990 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2160 1280 0 0 {name=R5 w=2u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets RFIN near 0.45 V} 2190 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2360 1280 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2560 1280 0 0 {name=R6 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CG gate filter} 2590 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2760 1280 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
T {CG gate AC ground} 2790 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1280 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 1280 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1280 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG off in high-Z mode} 3390 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 1280 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail off in high-Z mode} 3590 1316 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M31 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 200 2200 0 0 {name=R19 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=M32 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 600 2200 0 0 {name=R20 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail} 830 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=M34 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M35 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2200 0 0 {name=M41 l=0.13u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.556e-13 ad=4.556e-13 ps=3.36e-06 pd=3.36e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copies the RFN side current} 1430 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS NMOS replica, its current set by the loop} 1630 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 2200 0 0 {name=R7 w=0.5u l=972.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF- loop} 1830 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2200 0 0 {name=M26 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2200 0 0 {name=M27 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2200 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail 20 uA} 2590 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2200 0 0 {name=M29 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2960 2200 0 0 {name=R15 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 2200 0 0 {name=M30 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3360 2200 0 0 {name=R16 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3560 2200 0 0 {name=R17 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF+ loop} 3590 2236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3760 2200 0 0 {name=C10 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IEA diode} 30 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3060 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3060 0 0 {name=M38 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS cascode replica} 430 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 3060 0 0 {name=R10 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS PMOS drop} 630 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 3060 0 0 {name=C7 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3060 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3060 0 0 {name=M23 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3060 0 0 {name=M24 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3060 0 0 {name=M39 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS cascode replica} 1630 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 3060 0 0 {name=R11 w=0.5u l=26.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS NMOS drain} 1830 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3060 0 0 {name=C8 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3060 0 0 {name=M40 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2400 3060 0 0 {name=R12 w=0.5u l=4.593u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 3060 0 0 {name=R22 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RF+ and RF- references} 2630 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3060 0 0 {name=C9 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 3060 0 0 {name=C14 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3060 0 0 {name=M36 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3400 3060 0 0 {name=R21 w=0.5u l=58.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {return for the output DC paths} 3430 3096 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3600 3060 0 0 {name=C13 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3060 0 0 {name=M37 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4000 3060 0 0 {name=R23 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4200 3060 0 0 {name=C15 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
N -300 80 1600 80 {lab=RFIN}
N 0 370 0 80 {lab=RFIN}
N 200 370 200 80 {lab=RFIN}
N 420 370 420 80 {lab=RFIN}
N 1400 370 1400 80 {lab=RFIN}
N 1600 370 1600 80 {lab=RFIN}
N -1040 340 800 340 {lab=vtail}
N 380 400 380 340 {lab=vtail}
N 800 370 800 340 {lab=vtail}
N -860 280 600 280 {lab=tail_s}
N 600 370 600 280 {lab=tail_s}
N -340 120 4520 120 {lab=RFP}
N 1020 370 1020 120 {lab=RFP}
N 3720 370 3720 120 {lab=RFP}
N 4320 370 4320 120 {lab=RFP}
N 4520 370 4520 120 {lab=RFP}
N -700 240 1200 240 {lab=gcg}
N 980 400 980 240 {lab=gcg}
N 1200 370 1200 240 {lab=gcg}
N -420 160 2340 160 {lab=csn_g}
N 1800 370 1800 160 {lab=csn_g}
N 2340 400 2340 160 {lab=csn_g}
N -460 200 3340 200 {lab=csp_g}
N 2000 370 2000 200 {lab=csp_g}
N 3340 400 3340 200 {lab=csp_g}
N -400 140 2560 140 {lab=csn_d}
N 2380 370 2380 140 {lab=csn_d}
N 2560 370 2560 140 {lab=csn_d}
N -320 100 5320 100 {lab=RFN}
N 2780 370 2780 100 {lab=RFN}
N 4920 370 4920 100 {lab=RFN}
N 5120 370 5120 100 {lab=RFN}
N 5320 370 5320 100 {lab=RFN}
N -900 300 2740 300 {lab=vcasn}
N 2740 400 2740 300 {lab=vcasn}
N -440 180 3160 180 {lab=csp_d}
N 2980 370 2980 180 {lab=csp_d}
N 3160 370 3160 180 {lab=csp_d}
N -920 320 2940 320 {lab=vcasp}
N 2940 400 2940 320 {lab=vcasp}
N -740 260 3940 260 {lab=load_s}
N 3940 370 3940 260 {lab=load_s}
N -660 220 3900 220 {lab=eap_g}
N 3900 400 3900 220 {lab=eap_g}
N -280 60 4720 60 {lab=OUTP}
N 4720 370 4720 60 {lab=OUTP}
N -260 40 5520 40 {lab=OUTN}
N 5520 370 5520 40 {lab=OUTN}
N -940 500 200 500 {lab=vhold}
N 200 430 200 500 {lab=vhold}
N -860 520 420 520 {lab=tail_s}
N 420 430 420 520 {lab=tail_s}
N -300 680 1020 680 {lab=RFIN}
N 1020 430 1020 680 {lab=RFIN}
N -420 600 1400 600 {lab=csn_g}
N 1400 430 1400 600 {lab=csn_g}
N -460 560 1600 560 {lab=csp_g}
N 1600 430 1600 560 {lab=csp_g}
N -400 620 2780 620 {lab=csn_d}
N 2780 430 2780 620 {lab=csn_d}
N -320 660 2980 660 {lab=RFN}
N 2980 430 2980 660 {lab=RFN}
N -440 580 3380 580 {lab=csp_d}
N 3380 430 3380 580 {lab=csp_d}
N -340 640 3940 640 {lab=RFP}
N 3940 430 3940 640 {lab=RFP}
N -740 540 4120 540 {lab=load_s}
N 4120 430 4120 540 {lab=load_s}
N -1020 460 4320 460 {lab=vretp}
N 4320 430 4320 460 {lab=vretp}
N -280 700 4520 700 {lab=OUTP}
N 4520 430 4520 700 {lab=OUTP}
N -1000 480 5120 480 {lab=vretn}
N 5120 430 5120 480 {lab=vretn}
N -260 720 5320 720 {lab=OUTN}
N 5320 430 5320 720 {lab=OUTN}
N -220 1040 780 1040 {lab=IGM}
N 20 1250 20 1040 {lab=IGM}
N -20 1280 -20 1040 {lab=IGM}
N 400 1250 400 1040 {lab=IGM}
N 780 1280 780 1040 {lab=IGM}
N -840 1180 200 1180 {lab=tail_rs}
N 200 1250 200 1180 {lab=tail_rs}
N -1040 1220 3580 1220 {lab=vtail}
N 600 1250 600 1220 {lab=vtail}
N 3580 1250 3580 1220 {lab=vtail}
N -780 1140 1400 1140 {lab=pb}
N 820 1250 820 1140 {lab=pb}
N 1180 1280 1180 1140 {lab=pb}
N 1400 1250 1400 1140 {lab=pb}
N -820 1160 1000 1160 {lab=sink_s}
N 1000 1250 1000 1160 {lab=sink_s}
N -720 1100 2560 1100 {lab=gcg_r}
N 1980 1250 1980 1100 {lab=gcg_r}
N 1940 1280 1940 1100 {lab=gcg_r}
N 2560 1250 2560 1100 {lab=gcg_r}
N -940 1200 2360 1200 {lab=vhold}
N 2160 1250 2160 1200 {lab=vhold}
N 2360 1250 2360 1200 {lab=vhold}
N -700 1080 3380 1080 {lab=gcg}
N 2760 1250 2760 1080 {lab=gcg}
N 3380 1250 3380 1080 {lab=gcg}
N -240 1060 3140 1060 {lab=MODE}
N 2940 1280 2940 1060 {lab=MODE}
N 3140 1280 3140 1060 {lab=MODE}
N -760 1120 3540 1120 {lab=modeb}
N 3180 1250 3180 1120 {lab=modeb}
N 3340 1280 3340 1120 {lab=modeb}
N 3540 1280 3540 1120 {lab=modeb}
N -840 1380 20 1380 {lab=tail_rs}
N 20 1310 20 1380 {lab=tail_rs}
N -1040 1340 400 1340 {lab=vtail}
N 400 1310 400 1340 {lab=vtail}
N -820 1400 820 1400 {lab=sink_s}
N 820 1310 820 1400 {lab=sink_s}
N -780 1420 1220 1420 {lab=pb}
N 1220 1310 1220 1420 {lab=pb}
N -460 1500 1400 1500 {lab=csp_g}
N 1400 1310 1400 1500 {lab=csp_g}
N -720 1460 1760 1460 {lab=gcg_r}
N 1760 1310 1760 1460 {lab=gcg_r}
N -940 1360 1980 1360 {lab=vhold}
N 1980 1310 1980 1360 {lab=vhold}
N -700 1480 2560 1480 {lab=gcg}
N 2560 1310 2560 1480 {lab=gcg}
N -760 1440 2980 1440 {lab=modeb}
N 2980 1310 2980 1440 {lab=modeb}
N -480 1880 1380 1880 {lab=ean_a}
N 20 2170 20 1880 {lab=ean_a}
N 980 2200 980 1880 {lab=ean_a}
N 1380 2200 1380 1880 {lab=ean_a}
N -320 1840 -20 1840 {lab=RFN}
N -20 2200 -20 1840 {lab=RFN}
N -520 1920 200 1920 {lab=ean_sa}
N 200 2170 200 1920 {lab=ean_sa}
N -500 1900 1180 1900 {lab=ean_out}
N 420 2170 420 1900 {lab=ean_out}
N 1180 2200 1180 1900 {lab=ean_out}
N -980 2140 380 2140 {lab=vrefn}
N 380 2200 380 2140 {lab=vrefn}
N -540 1940 600 1940 {lab=ean_sb}
N 600 2170 600 1940 {lab=ean_sb}
N -560 1960 820 1960 {lab=ean_t}
N 820 2170 820 1960 {lab=ean_t}
N -200 1820 2540 1820 {lab=IEA}
N 780 2200 780 1820 {lab=IEA}
N 2540 2200 2540 1820 {lab=IEA}
N -880 2100 1800 2100 {lab=vbn_r}
N 1620 2170 1620 2100 {lab=vbn_r}
N 1580 2200 1580 2100 {lab=vbn_r}
N 1800 2170 1800 2100 {lab=vbn_r}
N -580 1980 2740 1980 {lab=eap_a}
N 2180 2170 2180 1980 {lab=eap_a}
N 2740 2200 2740 1980 {lab=eap_a}
N -340 1860 2140 1860 {lab=RFP}
N 2140 2200 2140 1860 {lab=RFP}
N -620 2020 3560 2020 {lab=eap_b}
N 2380 2170 2380 2020 {lab=eap_b}
N 3140 2200 3140 2020 {lab=eap_b}
N 3560 2170 3560 2020 {lab=eap_b}
N -960 2120 2340 2120 {lab=vref}
N 2340 2200 2340 2120 {lab=vref}
N -680 2080 2580 2080 {lab=eap_t}
N 2580 2170 2580 2080 {lab=eap_t}
N -600 2000 2780 2000 {lab=eap_as}
N 2780 2170 2780 2000 {lab=eap_as}
N -640 2040 3180 2040 {lab=eap_bs}
N 3180 2170 3180 2040 {lab=eap_bs}
N -660 2060 3760 2060 {lab=eap_g}
N 3760 2170 3760 2060 {lab=eap_g}
N -520 2440 20 2440 {lab=ean_sa}
N 20 2230 20 2440 {lab=ean_sa}
N -560 2400 600 2400 {lab=ean_t}
N 200 2230 200 2400 {lab=ean_t}
N 600 2230 600 2400 {lab=ean_t}
N -540 2420 420 2420 {lab=ean_sb}
N 420 2230 420 2420 {lab=ean_sb}
N -480 2480 1020 2480 {lab=ean_a}
N 1020 2230 1020 2480 {lab=ean_a}
N -500 2460 1220 2460 {lab=ean_out}
N 1220 2230 1220 2460 {lab=ean_out}
N -880 2260 1420 2260 {lab=vbn_r}
N 1420 2230 1420 2260 {lab=vbn_r}
N -420 2500 1800 2500 {lab=csn_g}
N 1800 2230 1800 2500 {lab=csn_g}
N -680 2280 2380 2280 {lab=eap_t}
N 2180 2230 2180 2280 {lab=eap_t}
N 2380 2230 2380 2280 {lab=eap_t}
N -580 2380 2780 2380 {lab=eap_a}
N 2780 2230 2780 2380 {lab=eap_a}
N -600 2360 2960 2360 {lab=eap_as}
N 2960 2230 2960 2360 {lab=eap_as}
N -620 2340 3180 2340 {lab=eap_b}
N 3180 2230 3180 2340 {lab=eap_b}
N -640 2320 3360 2320 {lab=eap_bs}
N 3360 2230 3360 2320 {lab=eap_bs}
N -660 2300 3560 2300 {lab=eap_g}
N 3560 2230 3560 2300 {lab=eap_g}
N -200 2820 980 2820 {lab=IEA}
N 20 3030 20 2820 {lab=IEA}
N -20 3060 -20 2820 {lab=IEA}
N 180 3060 180 2820 {lab=IEA}
N 980 3060 980 2820 {lab=IEA}
N -920 2920 800 2920 {lab=vcasp}
N 220 3030 220 2920 {lab=vcasp}
N 380 3060 380 2920 {lab=vcasp}
N 800 3030 800 2920 {lab=vcasp}
N -380 2860 420 2860 {lab=casp_s}
N 420 3030 420 2860 {lab=casp_s}
N -800 2880 3780 2880 {lab=pe}
N 1020 3030 1020 2880 {lab=pe}
N 1180 3060 1180 2880 {lab=pe}
N 1380 3060 1380 2880 {lab=pe}
N 2180 3060 2180 2880 {lab=pe}
N 3180 3060 3180 2880 {lab=pe}
N 3780 3060 3780 2880 {lab=pe}
N -900 2900 2000 2900 {lab=vcasn}
N 1620 3030 1620 2900 {lab=vcasn}
N 1580 3060 1580 2900 {lab=vcasn}
N 2000 3030 2000 2900 {lab=vcasn}
N -360 2840 1800 2840 {lab=casn_s}
N 1800 3030 1800 2840 {lab=casn_s}
N -960 2940 2800 2940 {lab=vref}
N 2400 3030 2400 2940 {lab=vref}
N 2800 3030 2800 2940 {lab=vref}
N -980 2960 3000 2960 {lab=vrefn}
N 2600 3030 2600 2960 {lab=vrefn}
N 3000 3030 3000 2960 {lab=vrefn}
N -1020 3000 3600 3000 {lab=vretp}
N 3400 3030 3400 3000 {lab=vretp}
N 3600 3030 3600 3000 {lab=vretp}
N -1000 2980 4200 2980 {lab=vretn}
N 4000 3030 4000 2980 {lab=vretn}
N 4200 3030 4200 2980 {lab=vretn}
N -920 3200 420 3200 {lab=vcasp}
N 420 3090 420 3200 {lab=vcasp}
N -380 3260 600 3260 {lab=casp_s}
N 600 3090 600 3260 {lab=casp_s}
N -800 3240 1220 3240 {lab=pe}
N 1220 3090 1220 3240 {lab=pe}
N -900 3220 1420 3220 {lab=vcasn}
N 1420 3090 1420 3220 {lab=vcasn}
N -360 3280 1620 3280 {lab=casn_s}
N 1620 3090 1620 3280 {lab=casn_s}
N -960 3180 2220 3180 {lab=vref}
N 2220 3090 2220 3180 {lab=vref}
N -980 3160 2400 3160 {lab=vrefn}
N 2400 3090 2400 3160 {lab=vrefn}
N -1020 3120 3220 3120 {lab=vretp}
N 3220 3090 3220 3120 {lab=vretp}
N -1000 3140 3820 3140 {lab=vretn}
N 3820 3090 3820 3140 {lab=vretn}
N -200 -40 -200 2820 {lab=IEA}
N -220 -80 -220 1040 {lab=IGM}
N -240 -120 -240 1060 {lab=MODE}
N -260 -160 -260 720 {lab=OUTN}
N -280 -200 -280 700 {lab=OUTP}
N -300 -240 -300 680 {lab=RFIN}
N -320 100 -320 1840 {lab=RFN}
N -340 120 -340 1860 {lab=RFP}
N -360 2840 -360 3280 {lab=casn_s}
N -380 2860 -380 3260 {lab=casp_s}
N -400 140 -400 620 {lab=csn_d}
N -420 160 -420 2500 {lab=csn_g}
N -440 180 -440 580 {lab=csp_d}
N -460 200 -460 1500 {lab=csp_g}
N -480 1880 -480 2480 {lab=ean_a}
N -500 1900 -500 2460 {lab=ean_out}
N -520 1920 -520 2440 {lab=ean_sa}
N -540 1940 -540 2420 {lab=ean_sb}
N -560 1960 -560 2400 {lab=ean_t}
N -580 1980 -580 2380 {lab=eap_a}
N -600 2000 -600 2360 {lab=eap_as}
N -620 2020 -620 2340 {lab=eap_b}
N -640 2040 -640 2320 {lab=eap_bs}
N -660 220 -660 2300 {lab=eap_g}
N -680 2080 -680 2280 {lab=eap_t}
N -700 240 -700 1480 {lab=gcg}
N -720 1100 -720 1460 {lab=gcg_r}
N -740 260 -740 540 {lab=load_s}
N -760 1120 -760 1440 {lab=modeb}
N -780 1140 -780 1420 {lab=pb}
N -800 2880 -800 3240 {lab=pe}
N -820 1160 -820 1400 {lab=sink_s}
N -840 1180 -840 1380 {lab=tail_rs}
N -860 280 -860 520 {lab=tail_s}
N -880 2100 -880 2260 {lab=vbn_r}
N -900 300 -900 3220 {lab=vcasn}
N -920 320 -920 3200 {lab=vcasp}
N -940 500 -940 1360 {lab=vhold}
N -960 2120 -960 3180 {lab=vref}
N -980 2140 -980 3160 {lab=vrefn}
N -1000 480 -1000 3140 {lab=vretn}
N -1020 460 -1020 3120 {lab=vretp}
N -1040 340 -1040 1340 {lab=vtail}
