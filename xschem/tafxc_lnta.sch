v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1240 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -1240 -40 0 0 {name=p1 lab=VSS}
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
C {lab_wire.sym} 5340 260 0 0 {name=l13 lab=load_s}
C {lab_wire.sym} 5300 220 0 0 {name=l14 lab=eap_g}
C {lab_wire.sym} 6120 60 0 0 {name=l15 lab=OUTP}
C {lab_wire.sym} 6920 40 0 0 {name=l16 lab=OUTN}
C {lab_wire.sym} 200 500 0 0 {name=l17 lab=vhold}
C {lab_wire.sym} 420 520 0 0 {name=l18 lab=tail_s}
C {lab_wire.sym} 1020 680 0 0 {name=l19 lab=RFIN}
C {lab_wire.sym} 1400 600 0 0 {name=l20 lab=csn_g}
C {lab_wire.sym} 1600 560 0 0 {name=l21 lab=csp_g}
C {lab_wire.sym} 2780 620 0 0 {name=l22 lab=csn_d}
C {lab_wire.sym} 2980 660 0 0 {name=l23 lab=RFN}
C {lab_wire.sym} 3380 580 0 0 {name=l24 lab=csp_d}
C {lab_wire.sym} 5340 640 0 0 {name=l25 lab=RFP}
C {lab_wire.sym} 5520 540 0 0 {name=l26 lab=load_s}
C {lab_wire.sym} 5720 460 0 0 {name=l27 lab=vretp}
C {lab_wire.sym} 5920 700 0 0 {name=l28 lab=OUTP}
C {lab_wire.sym} 6520 480 0 0 {name=l29 lab=vretn}
C {lab_wire.sym} 6720 720 0 0 {name=l30 lab=OUTN}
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
C {lab_pin.sym} 3580 370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 3580 400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 3780 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3780 400 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 3980 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 3980 400 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 4180 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 4180 400 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 4380 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 4380 400 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 4580 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 4580 400 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 4780 370 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 4780 400 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 5120 430 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 5340 400 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 5520 370 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 6120 430 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 6320 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 6920 430 0 1 {name=l66 lab=VSS}
T {Input and common gate} -40 -20 0 0 0.4 0.4 {}
T {Common source} 2320 -20 0 0 0.4 0.4 {}
T {Loads and outputs} 5080 -20 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 1040 0 0 {name=l67 lab=IGM}
C {lab_wire.sym} 200 1120 0 0 {name=l68 lab=igm_s}
C {lab_wire.sym} 400 1300 0 0 {name=l69 lab=vtail_r}
C {lab_wire.sym} 600 1280 0 0 {name=l70 lab=vtail}
C {lab_wire.sym} 820 1160 0 0 {name=l71 lab=pb}
C {lab_wire.sym} 1000 1200 0 0 {name=l72 lab=sink_s}
C {lab_wire.sym} 1620 1180 0 0 {name=l73 lab=pb_c}
C {lab_wire.sym} 1580 1240 0 0 {name=l74 lab=vcasp}
C {lab_wire.sym} 2400 1220 0 0 {name=l75 lab=tail_rs}
C {lab_wire.sym} 2980 1100 0 0 {name=l76 lab=gcg_r}
C {lab_wire.sym} 3160 1260 0 0 {name=l77 lab=vhold}
C {lab_wire.sym} 3760 1080 0 0 {name=l78 lab=gcg}
C {lab_wire.sym} 3940 1060 0 0 {name=l79 lab=MODE}
C {lab_wire.sym} 4180 1140 0 0 {name=l80 lab=modeb}
C {lab_wire.sym} 20 1580 0 0 {name=l81 lab=igm_s}
C {lab_wire.sym} 400 1440 0 0 {name=l82 lab=vtail}
C {lab_wire.sym} 820 1500 0 0 {name=l83 lab=sink_s}
C {lab_wire.sym} 1220 1520 0 0 {name=l84 lab=pb_c}
C {lab_wire.sym} 1620 1540 0 0 {name=l85 lab=pb}
C {lab_wire.sym} 1800 1640 0 0 {name=l86 lab=csp_g}
C {lab_wire.sym} 2020 1420 0 0 {name=l87 lab=vtail_r}
C {lab_wire.sym} 2220 1480 0 0 {name=l88 lab=tail_rs}
C {lab_wire.sym} 2760 1600 0 0 {name=l89 lab=gcg_r}
C {lab_wire.sym} 2980 1460 0 0 {name=l90 lab=vhold}
C {lab_wire.sym} 3560 1620 0 0 {name=l91 lab=gcg}
C {lab_wire.sym} 3980 1560 0 0 {name=l92 lab=modeb}
C {lab_pin.sym} 20 1360 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 200 1390 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 600 1390 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 1360 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1000 1390 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 1330 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 1360 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1420 1330 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1420 1360 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1620 1360 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2020 1330 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2020 1360 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 2220 1360 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2400 1390 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2760 1330 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2980 1360 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 3160 1390 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3360 1390 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3760 1390 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3980 1330 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 3980 1360 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 4180 1390 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 4180 1360 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 4380 1390 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 4380 1360 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 4580 1390 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 4580 1360 0 1 {name=l119 lab=VSS}
T {Currents from IGM} -40 980 0 0 0.4 0.4 {}
T {CG gate and mode} 2720 980 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 2020 0 0 {name=l120 lab=ean_a}
C {lab_wire.sym} -20 1980 0 0 {name=l121 lab=RFN}
C {lab_wire.sym} 200 2060 0 0 {name=l122 lab=ean_sa}
C {lab_wire.sym} 420 2040 0 0 {name=l123 lab=ean_out}
C {lab_wire.sym} 380 2280 0 0 {name=l124 lab=vrefn}
C {lab_wire.sym} 600 2080 0 0 {name=l125 lab=ean_sb}
C {lab_wire.sym} 820 2100 0 0 {name=l126 lab=ean_t}
C {lab_wire.sym} 780 1960 0 0 {name=l127 lab=IEA}
C {lab_wire.sym} 1620 2240 0 0 {name=l128 lab=vbn_r}
C {lab_wire.sym} 2180 2120 0 0 {name=l129 lab=eap_a}
C {lab_wire.sym} 2140 2000 0 0 {name=l130 lab=RFP}
C {lab_wire.sym} 2380 2160 0 0 {name=l131 lab=eap_b}
C {lab_wire.sym} 2340 2260 0 0 {name=l132 lab=vref}
C {lab_wire.sym} 2580 2220 0 0 {name=l133 lab=eap_t}
C {lab_wire.sym} 2780 2140 0 0 {name=l134 lab=eap_as}
C {lab_wire.sym} 3180 2180 0 0 {name=l135 lab=eap_bs}
C {lab_wire.sym} 3760 2200 0 0 {name=l136 lab=eap_g}
C {lab_wire.sym} 20 2580 0 0 {name=l137 lab=ean_sa}
C {lab_wire.sym} 200 2540 0 0 {name=l138 lab=ean_t}
C {lab_wire.sym} 420 2560 0 0 {name=l139 lab=ean_sb}
C {lab_wire.sym} 1020 2620 0 0 {name=l140 lab=ean_a}
C {lab_wire.sym} 1220 2600 0 0 {name=l141 lab=ean_out}
C {lab_wire.sym} 1420 2400 0 0 {name=l142 lab=vbn_r}
C {lab_wire.sym} 1800 2640 0 0 {name=l143 lab=csn_g}
C {lab_wire.sym} 2180 2420 0 0 {name=l144 lab=eap_t}
C {lab_wire.sym} 2780 2520 0 0 {name=l145 lab=eap_a}
C {lab_wire.sym} 2960 2500 0 0 {name=l146 lab=eap_as}
C {lab_wire.sym} 3180 2480 0 0 {name=l147 lab=eap_b}
C {lab_wire.sym} 3360 2460 0 0 {name=l148 lab=eap_bs}
C {lab_wire.sym} 3560 2440 0 0 {name=l149 lab=eap_g}
C {lab_pin.sym} 20 2340 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 420 2340 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 820 2370 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 820 2340 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1020 2310 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1020 2340 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 2310 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1220 2340 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1420 2310 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1420 2340 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1620 2370 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 1620 2340 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2180 2340 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2380 2340 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2580 2370 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2580 2340 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2780 2340 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 2960 2310 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3180 2340 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 3360 2310 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 3760 2370 0 1 {name=l170 lab=VDD}
T {RF- loop} -40 1900 0 0 0.4 0.4 {}
T {RF+ loop} 2120 1900 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 2960 0 0 {name=l171 lab=IEA}
C {lab_wire.sym} 220 3060 0 0 {name=l172 lab=vcasp}
C {lab_wire.sym} 420 3000 0 0 {name=l173 lab=casp_s}
C {lab_wire.sym} 1020 3020 0 0 {name=l174 lab=pe}
C {lab_wire.sym} 1620 3040 0 0 {name=l175 lab=vcasn}
C {lab_wire.sym} 1800 2980 0 0 {name=l176 lab=casn_s}
C {lab_wire.sym} 2400 3080 0 0 {name=l177 lab=vref}
C {lab_wire.sym} 2600 3100 0 0 {name=l178 lab=vrefn}
C {lab_wire.sym} 3400 3140 0 0 {name=l179 lab=vretp}
C {lab_wire.sym} 4000 3120 0 0 {name=l180 lab=vretn}
C {lab_wire.sym} 420 3340 0 0 {name=l181 lab=vcasp}
C {lab_wire.sym} 600 3400 0 0 {name=l182 lab=casp_s}
C {lab_wire.sym} 1220 3380 0 0 {name=l183 lab=pe}
C {lab_wire.sym} 1420 3360 0 0 {name=l184 lab=vcasn}
C {lab_wire.sym} 1620 3420 0 0 {name=l185 lab=casn_s}
C {lab_wire.sym} 2200 3320 0 0 {name=l186 lab=vref}
C {lab_wire.sym} 2400 3300 0 0 {name=l187 lab=vrefn}
C {lab_wire.sym} 3220 3260 0 0 {name=l188 lab=vretp}
C {lab_wire.sym} 3820 3280 0 0 {name=l189 lab=vretn}
C {lab_pin.sym} 20 3230 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 220 3230 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 220 3200 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 420 3200 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 600 3170 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 800 3230 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1020 3230 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1020 3200 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1220 3170 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 1220 3200 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1420 3170 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1420 3200 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1620 3200 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1800 3230 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2000 3230 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2200 3170 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 2600 3230 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2800 3230 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 3000 3230 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 3220 3170 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 3220 3200 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 3400 3230 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 3600 3230 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 3820 3170 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 3820 3200 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 4000 3230 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 4200 3230 0 1 {name=l217 lab=VSS}
T {Cascode gates and references} -40 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C20 model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2 w=0.5u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {holds RFIN above 20k when the CG is off} 230 436 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=1.0u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 0.6 mA, narrow for low gm} 430 436 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=9u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.18 V, tail noise near 1/R} 630 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M1 l=0.2u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-11 ad=2.55e-11 ps=0.0001709 pd=0.0001602
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG 10 mS near weak inversion, L 0.2 so that 2 nm of length spread moves its threshold little} 1030 436 0 0 0.18 0.18 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 400 0 0 {name=M17A l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS sets the CS current, eight units so that their length spread averages} 3390 436 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 400 0 0 {name=M17B l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 400 0 0 {name=M17C l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 400 0 0 {name=M17D l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 400 0 0 {name=M17E l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 400 0 0 {name=M17F l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 400 0 0 {name=M17G l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 400 0 0 {name=M17H l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cpara.sym} 5120 400 0 0 {name=C21 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5320 400 0 0 {name=M25 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=2.21e-11 ad=2.04e-11 ps=0.0001388 pd=0.0001282
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {RF+ load, degenerated for low noise} 5350 436 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5520 400 0 0 {name=R13 w=4u l=2.812u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5720 400 0 0 {name=R14 w=0.5u l=9.458u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF+} 5750 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 5920 400 0 0 {name=C11 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 5950 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6120 400 0 0 {name=C23 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6320 400 0 0 {name=C22 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6520 400 0 0 {name=R18 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF-} 6550 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 6720 400 0 0 {name=C12 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 6750 436 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6920 400 0 0 {name=C24 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M7 l=1.0u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=2.55e-12 ps=3.136e-05 pd=1.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IGM diode, degenerated for matching} 30 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1360 0 0 {name=R3 w=3u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1360 0 0 {name=R4 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tail gate filter} 430 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 1360 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M3 l=1.0u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-11 ad=1.02e-11 ps=7.84e-05 pd=6.272e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {4x IGM into the PMOS replica} 830 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 1360 0 0 {name=R24 w=12u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {quarter of the IGM degeneration} 1030 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1360 0 0 {name=M5A l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS replica 1:4, two of the same units} 1230 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1360 0 0 {name=M5B l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1360 0 0 {name=M42 l=0.13u w=75u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.434e-11 ad=1.275e-11 ps=9.05e-05 pd=8.044e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {replica cascode, same drain voltage as M17} 1630 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 1360 0 0 {name=R8 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gate bias, high R for low shared noise} 1830 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1360 0 0 {name=M6 l=0.2u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.904e-12 ad=1.904e-12 ps=1.188e-05 pd=1.188e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.1 mA for the tail replica} 2030 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1360 0 0 {name=M4 l=1.0u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.132e-12 ad=1.132e-12 ps=7.34e-06 pd=7.34e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail replica 1:6, its match does not matter} 2230 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 1360 0 0 {name=R27 w=1.5u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6x tail degeneration} 2430 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2760 1360 0 0 {name=R25 w=2u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {wide resistor feeds the CG replica, matched far better than a small mirror} 2790 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1360 0 0 {name=M9 l=2.0u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=8.5e-12 ad=6.8e-12 ps=5.34e-05 pd=4.272e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG gate replica, 80 um2 for matching} 2990 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3160 1360 0 0 {name=R5 w=2u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets RFIN near 0.49 V} 3190 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3360 1360 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3560 1360 0 0 {name=R6 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CG gate filter} 3590 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3760 1360 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
T {CG gate AC ground} 3790 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 1360 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 1360 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 1360 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG off in high-Z mode} 4390 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 1360 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail off in high-Z mode} 4590 1396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M31 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 200 2340 0 0 {name=R19 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=M32 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=R20 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail} 830 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2340 0 0 {name=M34 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=M35 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2340 0 0 {name=M41 l=0.13u w=1.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.556e-13 ad=4.556e-13 ps=3.36e-06 pd=3.36e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {copies the RFN side current} 1430 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS NMOS replica, its current set by the loop} 1630 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 2340 0 0 {name=R7 w=0.5u l=972.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF- loop} 1830 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2340 0 0 {name=M26 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2340 0 0 {name=M27 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2340 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail 20 uA} 2590 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2340 0 0 {name=M29 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 2960 2340 0 0 {name=R15 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 2340 0 0 {name=M30 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3360 2340 0 0 {name=R16 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3560 2340 0 0 {name=R17 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF+ loop} 3590 2376 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3760 2340 0 0 {name=C10 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IEA diode} 30 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=M38 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS cascode replica} 430 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 3200 0 0 {name=R10 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS PMOS drop} 630 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 3200 0 0 {name=C7 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=M23 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3200 0 0 {name=M24 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=M39 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS cascode replica} 1630 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 3200 0 0 {name=R11 w=0.5u l=26.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS NMOS drain} 1830 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3200 0 0 {name=C8 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 3200 0 0 {name=R26 w=2u l=174u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RF+ reference from a wide divider, matched to 0.1%} 2230 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 3200 0 0 {name=R12 w=2u l=44u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 3200 0 0 {name=R22 w=2u l=218u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.72 V and 0.60 V at 1.2 V, RF+ high for a low CG reverse transfer} 2630 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3200 0 0 {name=C9 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 3200 0 0 {name=C14 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3200 0 0 {name=M36 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3400 3200 0 0 {name=R21 w=0.5u l=58.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {return for the output DC paths} 3430 3236 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3600 3200 0 0 {name=C13 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3200 0 0 {name=M37 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4000 3200 0 0 {name=R23 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4200 3200 0 0 {name=C15 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
N -300 80 1600 80 {lab=RFIN}
N 0 370 0 80 {lab=RFIN}
N 200 370 200 80 {lab=RFIN}
N 420 370 420 80 {lab=RFIN}
N 1400 370 1400 80 {lab=RFIN}
N 1600 370 1600 80 {lab=RFIN}
N -1080 340 800 340 {lab=vtail}
N 380 400 380 340 {lab=vtail}
N 800 370 800 340 {lab=vtail}
N -900 280 600 280 {lab=tail_s}
N 600 370 600 280 {lab=tail_s}
N -340 120 5920 120 {lab=RFP}
N 1020 370 1020 120 {lab=RFP}
N 5120 370 5120 120 {lab=RFP}
N 5720 370 5720 120 {lab=RFP}
N 5920 370 5920 120 {lab=RFP}
N -700 240 1200 240 {lab=gcg}
N 980 400 980 240 {lab=gcg}
N 1200 370 1200 240 {lab=gcg}
N -420 160 2340 160 {lab=csn_g}
N 1800 370 1800 160 {lab=csn_g}
N 2340 400 2340 160 {lab=csn_g}
N -460 200 4740 200 {lab=csp_g}
N 2000 370 2000 200 {lab=csp_g}
N 3340 400 3340 200 {lab=csp_g}
N 3540 400 3540 200 {lab=csp_g}
N 3740 400 3740 200 {lab=csp_g}
N 3940 400 3940 200 {lab=csp_g}
N 4140 400 4140 200 {lab=csp_g}
N 4340 400 4340 200 {lab=csp_g}
N 4540 400 4540 200 {lab=csp_g}
N 4740 400 4740 200 {lab=csp_g}
N -400 140 2560 140 {lab=csn_d}
N 2380 370 2380 140 {lab=csn_d}
N 2560 370 2560 140 {lab=csn_d}
N -320 100 6720 100 {lab=RFN}
N 2780 370 2780 100 {lab=RFN}
N 6320 370 6320 100 {lab=RFN}
N 6520 370 6520 100 {lab=RFN}
N 6720 370 6720 100 {lab=RFN}
N -940 300 2740 300 {lab=vcasn}
N 2740 400 2740 300 {lab=vcasn}
N -440 180 3160 180 {lab=csp_d}
N 2980 370 2980 180 {lab=csp_d}
N 3160 370 3160 180 {lab=csp_d}
N -960 320 2940 320 {lab=vcasp}
N 2940 400 2940 320 {lab=vcasp}
N -760 260 5340 260 {lab=load_s}
N 5340 370 5340 260 {lab=load_s}
N -660 220 5300 220 {lab=eap_g}
N 5300 400 5300 220 {lab=eap_g}
N -280 60 6120 60 {lab=OUTP}
N 6120 370 6120 60 {lab=OUTP}
N -260 40 6920 40 {lab=OUTN}
N 6920 370 6920 40 {lab=OUTN}
N -980 500 200 500 {lab=vhold}
N 200 430 200 500 {lab=vhold}
N -900 520 420 520 {lab=tail_s}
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
N -440 580 4780 580 {lab=csp_d}
N 3380 430 3380 580 {lab=csp_d}
N 3580 430 3580 580 {lab=csp_d}
N 3780 430 3780 580 {lab=csp_d}
N 3980 430 3980 580 {lab=csp_d}
N 4180 430 4180 580 {lab=csp_d}
N 4380 430 4380 580 {lab=csp_d}
N 4580 430 4580 580 {lab=csp_d}
N 4780 430 4780 580 {lab=csp_d}
N -340 640 5340 640 {lab=RFP}
N 5340 430 5340 640 {lab=RFP}
N -760 540 5520 540 {lab=load_s}
N 5520 430 5520 540 {lab=load_s}
N -1060 460 5720 460 {lab=vretp}
N 5720 430 5720 460 {lab=vretp}
N -280 700 5920 700 {lab=OUTP}
N 5920 430 5920 700 {lab=OUTP}
N -1040 480 6520 480 {lab=vretn}
N 6520 430 6520 480 {lab=vretn}
N -260 720 6720 720 {lab=OUTN}
N 6720 430 6720 720 {lab=OUTN}
N -220 1040 780 1040 {lab=IGM}
N 20 1330 20 1040 {lab=IGM}
N -20 1360 -20 1040 {lab=IGM}
N 780 1360 780 1040 {lab=IGM}
N -740 1120 200 1120 {lab=igm_s}
N 200 1330 200 1120 {lab=igm_s}
N -1100 1300 2220 1300 {lab=vtail_r}
N 400 1330 400 1300 {lab=vtail_r}
N 2220 1330 2220 1300 {lab=vtail_r}
N 2180 1360 2180 1300 {lab=vtail_r}
N -1080 1280 4580 1280 {lab=vtail}
N 600 1330 600 1280 {lab=vtail}
N 4580 1330 4580 1280 {lab=vtail}
N -800 1160 1980 1160 {lab=pb}
N 820 1330 820 1160 {lab=pb}
N 1180 1360 1180 1160 {lab=pb}
N 1380 1360 1380 1160 {lab=pb}
N 1800 1330 1800 1160 {lab=pb}
N 1980 1360 1980 1160 {lab=pb}
N -860 1200 1000 1200 {lab=sink_s}
N 1000 1330 1000 1200 {lab=sink_s}
N -820 1180 1620 1180 {lab=pb_c}
N 1620 1330 1620 1180 {lab=pb_c}
N -960 1240 1580 1240 {lab=vcasp}
N 1580 1360 1580 1240 {lab=vcasp}
N -880 1220 2400 1220 {lab=tail_rs}
N 2400 1330 2400 1220 {lab=tail_rs}
N -720 1100 3560 1100 {lab=gcg_r}
N 2980 1330 2980 1100 {lab=gcg_r}
N 2940 1360 2940 1100 {lab=gcg_r}
N 3560 1330 3560 1100 {lab=gcg_r}
N -980 1260 3360 1260 {lab=vhold}
N 3160 1330 3160 1260 {lab=vhold}
N 3360 1330 3360 1260 {lab=vhold}
N -700 1080 4380 1080 {lab=gcg}
N 3760 1330 3760 1080 {lab=gcg}
N 4380 1330 4380 1080 {lab=gcg}
N -240 1060 4140 1060 {lab=MODE}
N 3940 1360 3940 1060 {lab=MODE}
N 4140 1360 4140 1060 {lab=MODE}
N -780 1140 4540 1140 {lab=modeb}
N 4180 1330 4180 1140 {lab=modeb}
N 4340 1360 4340 1140 {lab=modeb}
N 4540 1360 4540 1140 {lab=modeb}
N -740 1580 20 1580 {lab=igm_s}
N 20 1390 20 1580 {lab=igm_s}
N -1080 1440 400 1440 {lab=vtail}
N 400 1390 400 1440 {lab=vtail}
N -860 1500 820 1500 {lab=sink_s}
N 820 1390 820 1500 {lab=sink_s}
N -820 1520 1420 1520 {lab=pb_c}
N 1220 1390 1220 1520 {lab=pb_c}
N 1420 1390 1420 1520 {lab=pb_c}
N -800 1540 1620 1540 {lab=pb}
N 1620 1390 1620 1540 {lab=pb}
N -460 1640 1800 1640 {lab=csp_g}
N 1800 1390 1800 1640 {lab=csp_g}
N -1100 1420 2020 1420 {lab=vtail_r}
N 2020 1390 2020 1420 {lab=vtail_r}
N -880 1480 2220 1480 {lab=tail_rs}
N 2220 1390 2220 1480 {lab=tail_rs}
N -720 1600 2760 1600 {lab=gcg_r}
N 2760 1390 2760 1600 {lab=gcg_r}
N -980 1460 2980 1460 {lab=vhold}
N 2980 1390 2980 1460 {lab=vhold}
N -700 1620 3560 1620 {lab=gcg}
N 3560 1390 3560 1620 {lab=gcg}
N -780 1560 3980 1560 {lab=modeb}
N 3980 1390 3980 1560 {lab=modeb}
N -480 2020 1380 2020 {lab=ean_a}
N 20 2310 20 2020 {lab=ean_a}
N 980 2340 980 2020 {lab=ean_a}
N 1380 2340 1380 2020 {lab=ean_a}
N -320 1980 -20 1980 {lab=RFN}
N -20 2340 -20 1980 {lab=RFN}
N -520 2060 200 2060 {lab=ean_sa}
N 200 2310 200 2060 {lab=ean_sa}
N -500 2040 1180 2040 {lab=ean_out}
N 420 2310 420 2040 {lab=ean_out}
N 1180 2340 1180 2040 {lab=ean_out}
N -1020 2280 380 2280 {lab=vrefn}
N 380 2340 380 2280 {lab=vrefn}
N -540 2080 600 2080 {lab=ean_sb}
N 600 2310 600 2080 {lab=ean_sb}
N -560 2100 820 2100 {lab=ean_t}
N 820 2310 820 2100 {lab=ean_t}
N -200 1960 2540 1960 {lab=IEA}
N 780 2340 780 1960 {lab=IEA}
N 2540 2340 2540 1960 {lab=IEA}
N -920 2240 1800 2240 {lab=vbn_r}
N 1620 2310 1620 2240 {lab=vbn_r}
N 1580 2340 1580 2240 {lab=vbn_r}
N 1800 2310 1800 2240 {lab=vbn_r}
N -580 2120 2740 2120 {lab=eap_a}
N 2180 2310 2180 2120 {lab=eap_a}
N 2740 2340 2740 2120 {lab=eap_a}
N -340 2000 2140 2000 {lab=RFP}
N 2140 2340 2140 2000 {lab=RFP}
N -620 2160 3560 2160 {lab=eap_b}
N 2380 2310 2380 2160 {lab=eap_b}
N 3140 2340 3140 2160 {lab=eap_b}
N 3560 2310 3560 2160 {lab=eap_b}
N -1000 2260 2340 2260 {lab=vref}
N 2340 2340 2340 2260 {lab=vref}
N -680 2220 2580 2220 {lab=eap_t}
N 2580 2310 2580 2220 {lab=eap_t}
N -600 2140 2780 2140 {lab=eap_as}
N 2780 2310 2780 2140 {lab=eap_as}
N -640 2180 3180 2180 {lab=eap_bs}
N 3180 2310 3180 2180 {lab=eap_bs}
N -660 2200 3760 2200 {lab=eap_g}
N 3760 2310 3760 2200 {lab=eap_g}
N -520 2580 20 2580 {lab=ean_sa}
N 20 2370 20 2580 {lab=ean_sa}
N -560 2540 600 2540 {lab=ean_t}
N 200 2370 200 2540 {lab=ean_t}
N 600 2370 600 2540 {lab=ean_t}
N -540 2560 420 2560 {lab=ean_sb}
N 420 2370 420 2560 {lab=ean_sb}
N -480 2620 1020 2620 {lab=ean_a}
N 1020 2370 1020 2620 {lab=ean_a}
N -500 2600 1220 2600 {lab=ean_out}
N 1220 2370 1220 2600 {lab=ean_out}
N -920 2400 1420 2400 {lab=vbn_r}
N 1420 2370 1420 2400 {lab=vbn_r}
N -420 2640 1800 2640 {lab=csn_g}
N 1800 2370 1800 2640 {lab=csn_g}
N -680 2420 2380 2420 {lab=eap_t}
N 2180 2370 2180 2420 {lab=eap_t}
N 2380 2370 2380 2420 {lab=eap_t}
N -580 2520 2780 2520 {lab=eap_a}
N 2780 2370 2780 2520 {lab=eap_a}
N -600 2500 2960 2500 {lab=eap_as}
N 2960 2370 2960 2500 {lab=eap_as}
N -620 2480 3180 2480 {lab=eap_b}
N 3180 2370 3180 2480 {lab=eap_b}
N -640 2460 3360 2460 {lab=eap_bs}
N 3360 2370 3360 2460 {lab=eap_bs}
N -660 2440 3560 2440 {lab=eap_g}
N 3560 2370 3560 2440 {lab=eap_g}
N -200 2960 980 2960 {lab=IEA}
N 20 3170 20 2960 {lab=IEA}
N -20 3200 -20 2960 {lab=IEA}
N 180 3200 180 2960 {lab=IEA}
N 980 3200 980 2960 {lab=IEA}
N -960 3060 800 3060 {lab=vcasp}
N 220 3170 220 3060 {lab=vcasp}
N 380 3200 380 3060 {lab=vcasp}
N 800 3170 800 3060 {lab=vcasp}
N -380 3000 420 3000 {lab=casp_s}
N 420 3170 420 3000 {lab=casp_s}
N -840 3020 3780 3020 {lab=pe}
N 1020 3170 1020 3020 {lab=pe}
N 1180 3200 1180 3020 {lab=pe}
N 1380 3200 1380 3020 {lab=pe}
N 3180 3200 3180 3020 {lab=pe}
N 3780 3200 3780 3020 {lab=pe}
N -940 3040 2000 3040 {lab=vcasn}
N 1620 3170 1620 3040 {lab=vcasn}
N 1580 3200 1580 3040 {lab=vcasn}
N 2000 3170 2000 3040 {lab=vcasn}
N -360 2980 1800 2980 {lab=casn_s}
N 1800 3170 1800 2980 {lab=casn_s}
N -1000 3080 2800 3080 {lab=vref}
N 2400 3170 2400 3080 {lab=vref}
N 2800 3170 2800 3080 {lab=vref}
N -1020 3100 3000 3100 {lab=vrefn}
N 2600 3170 2600 3100 {lab=vrefn}
N 3000 3170 3000 3100 {lab=vrefn}
N -1060 3140 3600 3140 {lab=vretp}
N 3400 3170 3400 3140 {lab=vretp}
N 3600 3170 3600 3140 {lab=vretp}
N -1040 3120 4200 3120 {lab=vretn}
N 4000 3170 4000 3120 {lab=vretn}
N 4200 3170 4200 3120 {lab=vretn}
N -960 3340 420 3340 {lab=vcasp}
N 420 3230 420 3340 {lab=vcasp}
N -380 3400 600 3400 {lab=casp_s}
N 600 3230 600 3400 {lab=casp_s}
N -840 3380 1220 3380 {lab=pe}
N 1220 3230 1220 3380 {lab=pe}
N -940 3360 1420 3360 {lab=vcasn}
N 1420 3230 1420 3360 {lab=vcasn}
N -360 3420 1620 3420 {lab=casn_s}
N 1620 3230 1620 3420 {lab=casn_s}
N -1000 3320 2200 3320 {lab=vref}
N 2200 3230 2200 3320 {lab=vref}
N -1020 3300 2400 3300 {lab=vrefn}
N 2400 3230 2400 3300 {lab=vrefn}
N -1060 3260 3220 3260 {lab=vretp}
N 3220 3230 3220 3260 {lab=vretp}
N -1040 3280 3820 3280 {lab=vretn}
N 3820 3230 3820 3280 {lab=vretn}
N -200 -40 -200 2960 {lab=IEA}
N -220 -80 -220 1040 {lab=IGM}
N -240 -120 -240 1060 {lab=MODE}
N -260 -160 -260 720 {lab=OUTN}
N -280 -200 -280 700 {lab=OUTP}
N -300 -240 -300 680 {lab=RFIN}
N -320 100 -320 1980 {lab=RFN}
N -340 120 -340 2000 {lab=RFP}
N -360 2980 -360 3420 {lab=casn_s}
N -380 3000 -380 3400 {lab=casp_s}
N -400 140 -400 620 {lab=csn_d}
N -420 160 -420 2640 {lab=csn_g}
N -440 180 -440 580 {lab=csp_d}
N -460 200 -460 1640 {lab=csp_g}
N -480 2020 -480 2620 {lab=ean_a}
N -500 2040 -500 2600 {lab=ean_out}
N -520 2060 -520 2580 {lab=ean_sa}
N -540 2080 -540 2560 {lab=ean_sb}
N -560 2100 -560 2540 {lab=ean_t}
N -580 2120 -580 2520 {lab=eap_a}
N -600 2140 -600 2500 {lab=eap_as}
N -620 2160 -620 2480 {lab=eap_b}
N -640 2180 -640 2460 {lab=eap_bs}
N -660 220 -660 2440 {lab=eap_g}
N -680 2220 -680 2420 {lab=eap_t}
N -700 240 -700 1620 {lab=gcg}
N -720 1100 -720 1600 {lab=gcg_r}
N -740 1120 -740 1580 {lab=igm_s}
N -760 260 -760 540 {lab=load_s}
N -780 1140 -780 1560 {lab=modeb}
N -800 1160 -800 1540 {lab=pb}
N -820 1180 -820 1520 {lab=pb_c}
N -840 3020 -840 3380 {lab=pe}
N -860 1200 -860 1500 {lab=sink_s}
N -880 1220 -880 1480 {lab=tail_rs}
N -900 280 -900 520 {lab=tail_s}
N -920 2240 -920 2400 {lab=vbn_r}
N -940 300 -940 3360 {lab=vcasn}
N -960 320 -960 3340 {lab=vcasp}
N -980 500 -980 1460 {lab=vhold}
N -1000 2260 -1000 3320 {lab=vref}
N -1020 2280 -1020 3300 {lab=vrefn}
N -1040 480 -1040 3280 {lab=vretn}
N -1060 460 -1060 3260 {lab=vretp}
N -1080 340 -1080 1440 {lab=vtail}
N -1100 1300 -1100 1420 {lab=vtail_r}
