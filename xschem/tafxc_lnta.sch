v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -1300 -40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=RFIN}
C {opin.sym} -280 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} -260 -160 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -240 -120 0 0 {name=p5 lab=MODE}
C {iopin.sym} -220 -80 0 0 {name=p6 lab=IGM}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=IEA}
C {lab_wire.sym} 0 80 0 0 {name=l1 lab=RFIN}
C {lab_wire.sym} 380 380 0 0 {name=l2 lab=vtail}
C {lab_wire.sym} 600 300 0 0 {name=l3 lab=tail_s}
C {lab_wire.sym} 1020 120 0 0 {name=l4 lab=RFP}
C {lab_wire.sym} 980 360 0 0 {name=l5 lab=vcgc}
C {lab_wire.sym} 1200 140 0 0 {name=l6 lab=cg_d}
C {lab_wire.sym} 1380 260 0 0 {name=l7 lab=gcg}
C {lab_wire.sym} 2200 180 0 0 {name=l8 lab=csn_g}
C {lab_wire.sym} 2400 220 0 0 {name=l9 lab=csp_g}
C {lab_wire.sym} 2780 160 0 0 {name=l10 lab=csn_d}
C {lab_wire.sym} 3180 100 0 0 {name=l11 lab=RFN}
C {lab_wire.sym} 3140 320 0 0 {name=l12 lab=vcasn}
C {lab_wire.sym} 3380 200 0 0 {name=l13 lab=csp_d}
C {lab_wire.sym} 3340 340 0 0 {name=l14 lab=vcasp}
C {lab_wire.sym} 5740 280 0 0 {name=l15 lab=load_s}
C {lab_wire.sym} 5700 240 0 0 {name=l16 lab=eap_g}
C {lab_wire.sym} 6520 60 0 0 {name=l17 lab=OUTP}
C {lab_wire.sym} 7320 40 0 0 {name=l18 lab=OUTN}
C {lab_wire.sym} 200 540 0 0 {name=l19 lab=vhold}
C {lab_wire.sym} 420 560 0 0 {name=l20 lab=tail_s}
C {lab_wire.sym} 1020 680 0 0 {name=l21 lab=cg_d}
C {lab_wire.sym} 1420 740 0 0 {name=l22 lab=RFIN}
C {lab_wire.sym} 1800 640 0 0 {name=l23 lab=csn_g}
C {lab_wire.sym} 2000 600 0 0 {name=l24 lab=csp_g}
C {lab_wire.sym} 3180 660 0 0 {name=l25 lab=csn_d}
C {lab_wire.sym} 3380 720 0 0 {name=l26 lab=RFN}
C {lab_wire.sym} 3780 620 0 0 {name=l27 lab=csp_d}
C {lab_wire.sym} 5740 700 0 0 {name=l28 lab=RFP}
C {lab_wire.sym} 5920 580 0 0 {name=l29 lab=load_s}
C {lab_wire.sym} 6120 500 0 0 {name=l30 lab=vretp}
C {lab_wire.sym} 6320 760 0 0 {name=l31 lab=OUTP}
C {lab_wire.sym} 6920 520 0 0 {name=l32 lab=vretn}
C {lab_wire.sym} 7120 780 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 0 470 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 440 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 600 470 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 800 470 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1200 470 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 440 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1600 470 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2200 470 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2400 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2780 470 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2780 440 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2960 470 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 3180 440 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3380 440 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 3560 470 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 3780 410 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 3780 440 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 3980 410 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 3980 440 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 4180 410 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 4180 440 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 4380 410 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 4380 440 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 4580 410 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 4580 440 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 4780 410 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 4780 440 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 4980 410 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 4980 440 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 5180 410 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 5180 440 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 5520 470 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 5740 440 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 5920 410 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 6520 470 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 6720 470 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 7320 470 0 1 {name=l71 lab=VSS}
T {Input and common gate} -40 -20 0 0 0.4 0.4 {}
T {Common source} 2720 -20 0 0 0.4 0.4 {}
T {Loads and outputs} 5480 -20 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 1100 0 0 {name=l72 lab=IGM}
C {lab_wire.sym} 200 1180 0 0 {name=l73 lab=igm_s}
C {lab_wire.sym} 400 1380 0 0 {name=l74 lab=vtail_r}
C {lab_wire.sym} 600 1360 0 0 {name=l75 lab=vtail}
C {lab_wire.sym} 820 1220 0 0 {name=l76 lab=pb}
C {lab_wire.sym} 1000 1260 0 0 {name=l77 lab=sink_s}
C {lab_wire.sym} 1620 1240 0 0 {name=l78 lab=pb_c}
C {lab_wire.sym} 1580 1300 0 0 {name=l79 lab=vcasp}
C {lab_wire.sym} 2400 1280 0 0 {name=l80 lab=tail_rs}
C {lab_wire.sym} 3160 1320 0 0 {name=l81 lab=vcgc}
C {lab_wire.sym} 3380 1160 0 0 {name=l82 lab=gcg_r}
C {lab_wire.sym} 3560 1340 0 0 {name=l83 lab=vhold}
C {lab_wire.sym} 4160 1140 0 0 {name=l84 lab=gcg}
C {lab_wire.sym} 4340 1120 0 0 {name=l85 lab=MODE}
C {lab_wire.sym} 4580 1200 0 0 {name=l86 lab=modeb}
C {lab_wire.sym} 20 1680 0 0 {name=l87 lab=igm_s}
C {lab_wire.sym} 400 1520 0 0 {name=l88 lab=vtail}
C {lab_wire.sym} 820 1600 0 0 {name=l89 lab=sink_s}
C {lab_wire.sym} 1220 1620 0 0 {name=l90 lab=pb_c}
C {lab_wire.sym} 1620 1640 0 0 {name=l91 lab=pb}
C {lab_wire.sym} 1800 1740 0 0 {name=l92 lab=csp_g}
C {lab_wire.sym} 2020 1500 0 0 {name=l93 lab=vtail_r}
C {lab_wire.sym} 2220 1580 0 0 {name=l94 lab=tail_rs}
C {lab_wire.sym} 2760 1700 0 0 {name=l95 lab=gcg_r}
C {lab_wire.sym} 2960 1560 0 0 {name=l96 lab=vcgc}
C {lab_wire.sym} 3380 1540 0 0 {name=l97 lab=vhold}
C {lab_wire.sym} 3960 1720 0 0 {name=l98 lab=gcg}
C {lab_wire.sym} 4380 1660 0 0 {name=l99 lab=modeb}
C {lab_pin.sym} 20 1440 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 200 1470 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 600 1470 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 820 1440 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1000 1470 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1220 1410 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 1440 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1420 1410 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1420 1440 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1620 1440 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2020 1410 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2020 1440 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2220 1440 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2400 1470 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2760 1410 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2960 1410 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3160 1470 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 3380 1440 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3560 1470 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 3760 1470 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 4160 1470 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 4380 1410 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 4380 1440 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 4580 1470 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4580 1440 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 4780 1470 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 4780 1440 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 4980 1470 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 4980 1440 0 1 {name=l128 lab=VSS}
T {Currents from IGM} -40 1040 0 0 0.4 0.4 {}
T {CG gate and mode} 2720 1040 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 2120 0 0 {name=l129 lab=ean_a}
C {lab_wire.sym} -20 2080 0 0 {name=l130 lab=RFN}
C {lab_wire.sym} 200 2160 0 0 {name=l131 lab=ean_sa}
C {lab_wire.sym} 420 2140 0 0 {name=l132 lab=ean_out}
C {lab_wire.sym} 380 2420 0 0 {name=l133 lab=vrefn}
C {lab_wire.sym} 600 2180 0 0 {name=l134 lab=ean_sb}
C {lab_wire.sym} 820 2200 0 0 {name=l135 lab=ean_t}
C {lab_wire.sym} 780 2060 0 0 {name=l136 lab=IEA}
C {lab_wire.sym} 1620 2360 0 0 {name=l137 lab=vbn_r}
C {lab_wire.sym} 1580 2380 0 0 {name=l138 lab=vcasn}
C {lab_wire.sym} 1820 2340 0 0 {name=l139 lab=rep_d}
C {lab_wire.sym} 2380 2220 0 0 {name=l140 lab=eap_a}
C {lab_wire.sym} 2340 2100 0 0 {name=l141 lab=RFP}
C {lab_wire.sym} 2580 2260 0 0 {name=l142 lab=eap_b}
C {lab_wire.sym} 2540 2400 0 0 {name=l143 lab=vref}
C {lab_wire.sym} 2780 2320 0 0 {name=l144 lab=eap_t}
C {lab_wire.sym} 2980 2240 0 0 {name=l145 lab=eap_as}
C {lab_wire.sym} 3380 2280 0 0 {name=l146 lab=eap_bs}
C {lab_wire.sym} 3960 2300 0 0 {name=l147 lab=eap_g}
C {lab_wire.sym} 20 2740 0 0 {name=l148 lab=ean_sa}
C {lab_wire.sym} 200 2700 0 0 {name=l149 lab=ean_t}
C {lab_wire.sym} 420 2720 0 0 {name=l150 lab=ean_sb}
C {lab_wire.sym} 1020 2780 0 0 {name=l151 lab=ean_a}
C {lab_wire.sym} 1220 2760 0 0 {name=l152 lab=ean_out}
C {lab_wire.sym} 1420 2540 0 0 {name=l153 lab=vbn_r}
C {lab_wire.sym} 1620 2560 0 0 {name=l154 lab=rep_d}
C {lab_wire.sym} 2000 2800 0 0 {name=l155 lab=csn_g}
C {lab_wire.sym} 2380 2580 0 0 {name=l156 lab=eap_t}
C {lab_wire.sym} 2980 2680 0 0 {name=l157 lab=eap_a}
C {lab_wire.sym} 3160 2660 0 0 {name=l158 lab=eap_as}
C {lab_wire.sym} 3380 2640 0 0 {name=l159 lab=eap_b}
C {lab_wire.sym} 3560 2620 0 0 {name=l160 lab=eap_bs}
C {lab_wire.sym} 3760 2600 0 0 {name=l161 lab=eap_g}
C {lab_pin.sym} 20 2480 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 420 2480 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 820 2510 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 820 2480 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1020 2450 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1020 2480 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1220 2450 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1220 2480 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1420 2450 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 1420 2480 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1620 2480 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 1820 2510 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1820 2480 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 2380 2480 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2580 2480 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2780 2510 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2780 2480 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2980 2480 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 3160 2450 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 3380 2480 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 3560 2450 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 3960 2510 0 1 {name=l183 lab=VDD}
T {RF- loop} -40 2000 0 0 0.4 0.4 {}
T {RF+ loop} 2320 2000 0 0 0.4 0.4 {}
C {lab_wire.sym} 20 3120 0 0 {name=l184 lab=IEA}
C {lab_wire.sym} 220 3220 0 0 {name=l185 lab=vcasp}
C {lab_wire.sym} 420 3160 0 0 {name=l186 lab=casp_s}
C {lab_wire.sym} 1020 3180 0 0 {name=l187 lab=pe}
C {lab_wire.sym} 1620 3200 0 0 {name=l188 lab=vcasn}
C {lab_wire.sym} 1800 3140 0 0 {name=l189 lab=casn_s}
C {lab_wire.sym} 2400 3240 0 0 {name=l190 lab=vref}
C {lab_wire.sym} 2600 3260 0 0 {name=l191 lab=vrefn}
C {lab_wire.sym} 3400 3300 0 0 {name=l192 lab=vretp}
C {lab_wire.sym} 4000 3280 0 0 {name=l193 lab=vretn}
C {lab_wire.sym} 420 3500 0 0 {name=l194 lab=vcasp}
C {lab_wire.sym} 600 3560 0 0 {name=l195 lab=casp_s}
C {lab_wire.sym} 1220 3540 0 0 {name=l196 lab=pe}
C {lab_wire.sym} 1420 3520 0 0 {name=l197 lab=vcasn}
C {lab_wire.sym} 1620 3580 0 0 {name=l198 lab=casn_s}
C {lab_wire.sym} 2200 3480 0 0 {name=l199 lab=vref}
C {lab_wire.sym} 2400 3460 0 0 {name=l200 lab=vrefn}
C {lab_wire.sym} 3220 3420 0 0 {name=l201 lab=vretp}
C {lab_wire.sym} 3820 3440 0 0 {name=l202 lab=vretn}
C {lab_pin.sym} 20 3390 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 20 3360 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 220 3390 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 220 3360 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 420 3360 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 600 3330 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 800 3390 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1020 3390 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1020 3360 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1220 3330 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 1220 3360 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1420 3330 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 1420 3360 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1620 3360 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 1800 3390 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2000 3390 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 2200 3330 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 2600 3390 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 2800 3390 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 3000 3390 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 3220 3330 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 3220 3360 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 3400 3390 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 3600 3390 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 3820 3330 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 3820 3360 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 4000 3390 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 4200 3390 0 1 {name=l230 lab=VSS}
T {Cascode gates and references} -40 3060 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C20 model=cparasitic C=40f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 440 0 0 {name=R2 w=0.5u l=48.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {holds RFIN above 20k when the CG is off} 230 476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=M2 l=1.0u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 0.6 mA, narrow for low gm} 430 476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=R1 w=9u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.18 V, tail noise near 1/R} 630 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 800 440 0 0 {name=C30 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=M43 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-11 ad=2.55e-11 ps=0.0001709 pd=0.0001602
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG cascode, cuts the reverse transfer from RF+} 1030 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1200 440 0 0 {name=C31 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=M1 l=0.2u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72e-11 ad=2.55e-11 ps=0.0001709 pd=0.0001602
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG 10 mS near weak inversion, L 0.2 so that 2 nm of length spread moves its threshold little} 1430 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 440 0 0 {name=C27 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 440 0 0 {name=C4 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {bottom plate on the gate side} 1830 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 440 0 0 {name=C5 model=cap_cmim w=44.0u l=44.0u m=1 spiceprefix=X}
T {bottom plate on the gate side} 2030 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2200 440 0 0 {name=C25 model=cparasitic C=25f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2400 440 0 0 {name=C26 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 440 0 0 {name=M14 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=3.57e-11 ad=3.4e-11 ps=0.0002243 pd=0.0002136
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS NMOS carries most of gm} 2790 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2960 440 0 0 {name=C28 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 440 0 0 {name=M15 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X as=3.57e-11 ad=3.4e-11 ps=0.0002243 pd=0.0002136
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode keeps Miller off RFIN} 3190 476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 440 0 0 {name=M16 l=0.13u w=300u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X as=5.27e-11 ad=5.1e-11 ps=0.0003311 pd=0.0003204
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode} 3390 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3560 440 0 0 {name=C29 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 440 0 0 {name=M17A l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS sets the CS current, eight units so that their length spread averages} 3790 476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 440 0 0 {name=M17B l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 440 0 0 {name=M17C l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 440 0 0 {name=M17D l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 440 0 0 {name=M17E l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 440 0 0 {name=M17F l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 440 0 0 {name=M17G l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 5160 440 0 0 {name=M17H l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/cap_cpara.sym} 5520 440 0 0 {name=C21 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5720 440 0 0 {name=M25 l=0.3u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X as=2.21e-11 ad=2.04e-11 ps=0.0001388 pd=0.0001282
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {RF+ load, degenerated for low noise} 5750 476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 5920 440 0 0 {name=R13 w=4u l=2.812u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 6120 440 0 0 {name=R14 w=0.5u l=9.458u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF+} 6150 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 6320 440 0 0 {name=C11 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 6350 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 6520 440 0 0 {name=C23 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6720 440 0 0 {name=C22 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 6920 440 0 0 {name=R18 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {DC path sets loop pole at RF-} 6950 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 7120 440 0 0 {name=C12 model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF to the mixer} 7150 476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 7320 440 0 0 {name=C24 model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M7 l=1.0u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=2.55e-12 ps=3.136e-05 pd=1.568e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IGM diode, degenerated for matching} 30 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1440 0 0 {name=R3 w=3u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 1440 0 0 {name=R4 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {tail gate filter} 430 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 1440 0 0 {name=C1 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1440 0 0 {name=M3 l=1.0u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.275e-11 ad=1.02e-11 ps=7.84e-05 pd=6.272e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {4x IGM into the PMOS replica} 830 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1000 1440 0 0 {name=R24 w=12u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {quarter of the IGM degeneration} 1030 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=M5A l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS PMOS replica 1:4, two of the same units} 1230 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1440 0 0 {name=M5B l=0.2u w=22.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.738e-12 ad=3.825e-12 ps=3.579e-05 pd=2.386e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=M42 l=0.13u w=75u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X as=1.434e-11 ad=1.275e-11 ps=9.05e-05 pd=8.044e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {replica cascode, same drain voltage as M17} 1630 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 1440 0 0 {name=R8 w=0.5u l=1946u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gate bias, high R for low shared noise} 1830 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1440 0 0 {name=M6 l=0.2u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.904e-12 ad=1.904e-12 ps=1.188e-05 pd=1.188e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.1 mA for the tail replica} 2030 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1440 0 0 {name=M4 l=1.0u w=3.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.132e-12 ad=1.132e-12 ps=7.34e-06 pd=7.34e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail replica 1:6, its match does not matter} 2230 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 1440 0 0 {name=R27 w=1.5u l=10.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6x tail degeneration} 2430 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2760 1440 0 0 {name=R25 w=2u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {wide resistor feeds the CG replica, matched far better than a small mirror} 2790 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2960 1440 0 0 {name=R29 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {cascode gate at the filtered supply} 2990 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3160 1440 0 0 {name=C16 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
T {cascode gate AC ground} 3190 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1440 0 0 {name=M9 l=2.0u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=8.5e-12 ad=6.8e-12 ps=5.34e-05 pd=4.272e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG gate replica, 80 um2 for matching} 3390 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3560 1440 0 0 {name=R5 w=2u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {sets RFIN near 0.49 V} 3590 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3760 1440 0 0 {name=C2 model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3960 1440 0 0 {name=R6 w=0.5u l=194.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CG gate filter} 3990 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 4160 1440 0 0 {name=C3 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
T {CG gate AC ground} 4190 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 1440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 1440 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 1440 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CG off in high-Z mode} 4790 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 1440 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail off in high-Z mode} 4990 1476 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=M31 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 200 2480 0 0 {name=R19 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=M32 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 600 2480 0 0 {name=R20 w=0.5u l=3.62u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2480 0 0 {name=M33 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail} 830 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2480 0 0 {name=M34 l=0.5u w=2.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.772e-13 ad=8.772e-13 ps=5.84e-06 pd=5.84e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {L 0.5 so that the copy in M41 barely moves with its drain voltage} 1030 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2480 0 0 {name=M35 l=0.5u w=2.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=8.772e-13 ad=8.772e-13 ps=5.84e-06 pd=5.84e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2480 0 0 {name=M41 l=0.5u w=2.58u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=8.772e-13 ad=4.386e-13 ps=6.52e-06 pd=3.26e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal to M34, centres RF- over the corners with the cascoded replica} 1430 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2480 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {replica cascode, M15 current density} 1630 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2480 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {CS NMOS replica at the M14 drain voltage} 1830 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2000 2480 0 0 {name=R7 w=0.5u l=1945.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF- loop} 2030 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2480 0 0 {name=M26 l=1.0u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {W/L 2 so that the pair stays saturated with eap_b near 0.5 V} 2390 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2480 0 0 {name=M27 l=1.0u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2480 0 0 {name=M28 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {EA tail 20 uA} 2790 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 2480 0 0 {name=M29 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3160 2480 0 0 {name=R15 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 2480 0 0 {name=M30 l=0.3u w=2.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=7.31e-13 ad=7.31e-13 ps=4.98e-06 pd=4.98e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror of M29, so eap_b is a high-gain output} 3390 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3560 2480 0 0 {name=R16 w=0.5u l=19.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3760 2480 0 0 {name=R17 w=0.5u l=3892u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dominant pole of the RF+ loop, doubled to keep it below the RF- loop} 3790 2516 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3960 2480 0 0 {name=C10 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=M20 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {IEA diode} 30 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3360 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3360 0 0 {name=M38 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.19e-12 ad=1.19e-12 ps=7.68e-06 pd=7.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {PMOS cascode replica} 430 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 3360 0 0 {name=R10 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS PMOS drop} 630 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 3360 0 0 {name=C7 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3360 0 0 {name=M22 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3360 0 0 {name=M23 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3360 0 0 {name=M24 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3360 0 0 {name=M39 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.95e-13 ad=5.95e-13 ps=4.18e-06 pd=4.18e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {NMOS cascode replica} 1630 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 3360 0 0 {name=R11 w=0.5u l=26.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {CS NMOS drain} 1830 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3360 0 0 {name=C8 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 3360 0 0 {name=R26 w=2u l=135u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RF+ reference from a wide divider, matched to 0.1%} 2230 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 3360 0 0 {name=R12 w=2u l=83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 3360 0 0 {name=R22 w=2u l=218u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.83 V and 0.60 V at 1.2 V, RF+ high enough for the CG cascode} 2630 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3360 0 0 {name=C9 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 3360 0 0 {name=C14 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3360 0 0 {name=M36 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 3400 3360 0 0 {name=R21 w=0.5u l=58.11u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {return for the output DC paths} 3430 3396 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3600 3360 0 0 {name=C13 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3360 0 0 {name=M37 l=1.0u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 4000 3360 0 0 {name=R23 w=0.5u l=53.25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4200 3360 0 0 {name=C15 model=cap_cmim w=57.68u l=57.68u m=1 spiceprefix=X}
N -300 80 2000 80 {lab=RFIN}
N 0 410 0 80 {lab=RFIN}
N 200 410 200 80 {lab=RFIN}
N 420 410 420 80 {lab=RFIN}
N 1800 410 1800 80 {lab=RFIN}
N 2000 410 2000 80 {lab=RFIN}
N -1140 380 800 380 {lab=vtail}
N 380 440 380 380 {lab=vtail}
N 800 410 800 380 {lab=vtail}
N -940 300 600 300 {lab=tail_s}
N 600 410 600 300 {lab=tail_s}
N -340 120 6320 120 {lab=RFP}
N 1020 410 1020 120 {lab=RFP}
N 5520 410 5520 120 {lab=RFP}
N 6120 410 6120 120 {lab=RFP}
N 6320 410 6320 120 {lab=RFP}
N -1020 360 980 360 {lab=vcgc}
N 980 440 980 360 {lab=vcgc}
N -400 140 1420 140 {lab=cg_d}
N 1200 410 1200 140 {lab=cg_d}
N 1420 410 1420 140 {lab=cg_d}
N -720 260 1600 260 {lab=gcg}
N 1380 440 1380 260 {lab=gcg}
N 1600 410 1600 260 {lab=gcg}
N -440 180 2740 180 {lab=csn_g}
N 2200 410 2200 180 {lab=csn_g}
N 2740 440 2740 180 {lab=csn_g}
N -480 220 5140 220 {lab=csp_g}
N 2400 410 2400 220 {lab=csp_g}
N 3740 440 3740 220 {lab=csp_g}
N 3940 440 3940 220 {lab=csp_g}
N 4140 440 4140 220 {lab=csp_g}
N 4340 440 4340 220 {lab=csp_g}
N 4540 440 4540 220 {lab=csp_g}
N 4740 440 4740 220 {lab=csp_g}
N 4940 440 4940 220 {lab=csp_g}
N 5140 440 5140 220 {lab=csp_g}
N -420 160 2960 160 {lab=csn_d}
N 2780 410 2780 160 {lab=csn_d}
N 2960 410 2960 160 {lab=csn_d}
N -320 100 7120 100 {lab=RFN}
N 3180 410 3180 100 {lab=RFN}
N 6720 410 6720 100 {lab=RFN}
N 6920 410 6920 100 {lab=RFN}
N 7120 410 7120 100 {lab=RFN}
N -980 320 3140 320 {lab=vcasn}
N 3140 440 3140 320 {lab=vcasn}
N -460 200 3560 200 {lab=csp_d}
N 3380 410 3380 200 {lab=csp_d}
N 3560 410 3560 200 {lab=csp_d}
N -1000 340 3340 340 {lab=vcasp}
N 3340 440 3340 340 {lab=vcasp}
N -780 280 5740 280 {lab=load_s}
N 5740 410 5740 280 {lab=load_s}
N -680 240 5700 240 {lab=eap_g}
N 5700 440 5700 240 {lab=eap_g}
N -280 60 6520 60 {lab=OUTP}
N 6520 410 6520 60 {lab=OUTP}
N -260 40 7320 40 {lab=OUTN}
N 7320 410 7320 40 {lab=OUTN}
N -1040 540 200 540 {lab=vhold}
N 200 470 200 540 {lab=vhold}
N -940 560 420 560 {lab=tail_s}
N 420 470 420 560 {lab=tail_s}
N -400 680 1020 680 {lab=cg_d}
N 1020 470 1020 680 {lab=cg_d}
N -300 740 1420 740 {lab=RFIN}
N 1420 470 1420 740 {lab=RFIN}
N -440 640 1800 640 {lab=csn_g}
N 1800 470 1800 640 {lab=csn_g}
N -480 600 2000 600 {lab=csp_g}
N 2000 470 2000 600 {lab=csp_g}
N -420 660 3180 660 {lab=csn_d}
N 3180 470 3180 660 {lab=csn_d}
N -320 720 3380 720 {lab=RFN}
N 3380 470 3380 720 {lab=RFN}
N -460 620 5180 620 {lab=csp_d}
N 3780 470 3780 620 {lab=csp_d}
N 3980 470 3980 620 {lab=csp_d}
N 4180 470 4180 620 {lab=csp_d}
N 4380 470 4380 620 {lab=csp_d}
N 4580 470 4580 620 {lab=csp_d}
N 4780 470 4780 620 {lab=csp_d}
N 4980 470 4980 620 {lab=csp_d}
N 5180 470 5180 620 {lab=csp_d}
N -340 700 5740 700 {lab=RFP}
N 5740 470 5740 700 {lab=RFP}
N -780 580 5920 580 {lab=load_s}
N 5920 470 5920 580 {lab=load_s}
N -1120 500 6120 500 {lab=vretp}
N 6120 470 6120 500 {lab=vretp}
N -280 760 6320 760 {lab=OUTP}
N 6320 470 6320 760 {lab=OUTP}
N -1100 520 6920 520 {lab=vretn}
N 6920 470 6920 520 {lab=vretn}
N -260 780 7120 780 {lab=OUTN}
N 7120 470 7120 780 {lab=OUTN}
N -220 1100 780 1100 {lab=IGM}
N 20 1410 20 1100 {lab=IGM}
N -20 1440 -20 1100 {lab=IGM}
N 780 1440 780 1100 {lab=IGM}
N -760 1180 200 1180 {lab=igm_s}
N 200 1410 200 1180 {lab=igm_s}
N -1160 1380 2220 1380 {lab=vtail_r}
N 400 1410 400 1380 {lab=vtail_r}
N 2220 1410 2220 1380 {lab=vtail_r}
N 2180 1440 2180 1380 {lab=vtail_r}
N -1140 1360 4980 1360 {lab=vtail}
N 600 1410 600 1360 {lab=vtail}
N 4980 1410 4980 1360 {lab=vtail}
N -820 1220 1980 1220 {lab=pb}
N 820 1410 820 1220 {lab=pb}
N 1180 1440 1180 1220 {lab=pb}
N 1380 1440 1380 1220 {lab=pb}
N 1800 1410 1800 1220 {lab=pb}
N 1980 1440 1980 1220 {lab=pb}
N -900 1260 1000 1260 {lab=sink_s}
N 1000 1410 1000 1260 {lab=sink_s}
N -840 1240 1620 1240 {lab=pb_c}
N 1620 1410 1620 1240 {lab=pb_c}
N -1000 1300 1580 1300 {lab=vcasp}
N 1580 1440 1580 1300 {lab=vcasp}
N -920 1280 2400 1280 {lab=tail_rs}
N 2400 1410 2400 1280 {lab=tail_rs}
N -1020 1320 3160 1320 {lab=vcgc}
N 3160 1410 3160 1320 {lab=vcgc}
N -740 1160 3960 1160 {lab=gcg_r}
N 3380 1410 3380 1160 {lab=gcg_r}
N 3340 1440 3340 1160 {lab=gcg_r}
N 3960 1410 3960 1160 {lab=gcg_r}
N -1040 1340 3760 1340 {lab=vhold}
N 3560 1410 3560 1340 {lab=vhold}
N 3760 1410 3760 1340 {lab=vhold}
N -720 1140 4780 1140 {lab=gcg}
N 4160 1410 4160 1140 {lab=gcg}
N 4780 1410 4780 1140 {lab=gcg}
N -240 1120 4540 1120 {lab=MODE}
N 4340 1440 4340 1120 {lab=MODE}
N 4540 1440 4540 1120 {lab=MODE}
N -800 1200 4940 1200 {lab=modeb}
N 4580 1410 4580 1200 {lab=modeb}
N 4740 1440 4740 1200 {lab=modeb}
N 4940 1440 4940 1200 {lab=modeb}
N -760 1680 20 1680 {lab=igm_s}
N 20 1470 20 1680 {lab=igm_s}
N -1140 1520 400 1520 {lab=vtail}
N 400 1470 400 1520 {lab=vtail}
N -900 1600 820 1600 {lab=sink_s}
N 820 1470 820 1600 {lab=sink_s}
N -840 1620 1420 1620 {lab=pb_c}
N 1220 1470 1220 1620 {lab=pb_c}
N 1420 1470 1420 1620 {lab=pb_c}
N -820 1640 1620 1640 {lab=pb}
N 1620 1470 1620 1640 {lab=pb}
N -480 1740 1800 1740 {lab=csp_g}
N 1800 1470 1800 1740 {lab=csp_g}
N -1160 1500 2020 1500 {lab=vtail_r}
N 2020 1470 2020 1500 {lab=vtail_r}
N -920 1580 2220 1580 {lab=tail_rs}
N 2220 1470 2220 1580 {lab=tail_rs}
N -740 1700 2760 1700 {lab=gcg_r}
N 2760 1470 2760 1700 {lab=gcg_r}
N -1020 1560 2960 1560 {lab=vcgc}
N 2960 1470 2960 1560 {lab=vcgc}
N -1040 1540 3380 1540 {lab=vhold}
N 3380 1470 3380 1540 {lab=vhold}
N -720 1720 3960 1720 {lab=gcg}
N 3960 1470 3960 1720 {lab=gcg}
N -800 1660 4380 1660 {lab=modeb}
N 4380 1470 4380 1660 {lab=modeb}
N -500 2120 1380 2120 {lab=ean_a}
N 20 2450 20 2120 {lab=ean_a}
N 980 2480 980 2120 {lab=ean_a}
N 1380 2480 1380 2120 {lab=ean_a}
N -320 2080 -20 2080 {lab=RFN}
N -20 2480 -20 2080 {lab=RFN}
N -540 2160 200 2160 {lab=ean_sa}
N 200 2450 200 2160 {lab=ean_sa}
N -520 2140 1180 2140 {lab=ean_out}
N 420 2450 420 2140 {lab=ean_out}
N 1180 2480 1180 2140 {lab=ean_out}
N -1080 2420 380 2420 {lab=vrefn}
N 380 2480 380 2420 {lab=vrefn}
N -560 2180 600 2180 {lab=ean_sb}
N 600 2450 600 2180 {lab=ean_sb}
N -580 2200 820 2200 {lab=ean_t}
N 820 2450 820 2200 {lab=ean_t}
N -200 2060 2740 2060 {lab=IEA}
N 780 2480 780 2060 {lab=IEA}
N 2740 2480 2740 2060 {lab=IEA}
N -960 2360 2000 2360 {lab=vbn_r}
N 1620 2450 1620 2360 {lab=vbn_r}
N 1780 2480 1780 2360 {lab=vbn_r}
N 2000 2450 2000 2360 {lab=vbn_r}
N -980 2380 1580 2380 {lab=vcasn}
N 1580 2480 1580 2380 {lab=vcasn}
N -880 2340 1820 2340 {lab=rep_d}
N 1820 2450 1820 2340 {lab=rep_d}
N -600 2220 3340 2220 {lab=eap_a}
N 2380 2450 2380 2220 {lab=eap_a}
N 2940 2480 2940 2220 {lab=eap_a}
N 3340 2480 3340 2220 {lab=eap_a}
N -340 2100 2340 2100 {lab=RFP}
N 2340 2480 2340 2100 {lab=RFP}
N -640 2260 3760 2260 {lab=eap_b}
N 2580 2450 2580 2260 {lab=eap_b}
N 3760 2450 3760 2260 {lab=eap_b}
N -1060 2400 2540 2400 {lab=vref}
N 2540 2480 2540 2400 {lab=vref}
N -700 2320 2780 2320 {lab=eap_t}
N 2780 2450 2780 2320 {lab=eap_t}
N -620 2240 2980 2240 {lab=eap_as}
N 2980 2450 2980 2240 {lab=eap_as}
N -660 2280 3380 2280 {lab=eap_bs}
N 3380 2450 3380 2280 {lab=eap_bs}
N -680 2300 3960 2300 {lab=eap_g}
N 3960 2450 3960 2300 {lab=eap_g}
N -540 2740 20 2740 {lab=ean_sa}
N 20 2510 20 2740 {lab=ean_sa}
N -580 2700 600 2700 {lab=ean_t}
N 200 2510 200 2700 {lab=ean_t}
N 600 2510 600 2700 {lab=ean_t}
N -560 2720 420 2720 {lab=ean_sb}
N 420 2510 420 2720 {lab=ean_sb}
N -500 2780 1020 2780 {lab=ean_a}
N 1020 2510 1020 2780 {lab=ean_a}
N -520 2760 1220 2760 {lab=ean_out}
N 1220 2510 1220 2760 {lab=ean_out}
N -960 2540 1420 2540 {lab=vbn_r}
N 1420 2510 1420 2540 {lab=vbn_r}
N -880 2560 1620 2560 {lab=rep_d}
N 1620 2510 1620 2560 {lab=rep_d}
N -440 2800 2000 2800 {lab=csn_g}
N 2000 2510 2000 2800 {lab=csn_g}
N -700 2580 2580 2580 {lab=eap_t}
N 2380 2510 2380 2580 {lab=eap_t}
N 2580 2510 2580 2580 {lab=eap_t}
N -600 2680 2980 2680 {lab=eap_a}
N 2980 2510 2980 2680 {lab=eap_a}
N -620 2660 3160 2660 {lab=eap_as}
N 3160 2510 3160 2660 {lab=eap_as}
N -640 2640 3380 2640 {lab=eap_b}
N 3380 2510 3380 2640 {lab=eap_b}
N -660 2620 3560 2620 {lab=eap_bs}
N 3560 2510 3560 2620 {lab=eap_bs}
N -680 2600 3760 2600 {lab=eap_g}
N 3760 2510 3760 2600 {lab=eap_g}
N -200 3120 980 3120 {lab=IEA}
N 20 3330 20 3120 {lab=IEA}
N -20 3360 -20 3120 {lab=IEA}
N 180 3360 180 3120 {lab=IEA}
N 980 3360 980 3120 {lab=IEA}
N -1000 3220 800 3220 {lab=vcasp}
N 220 3330 220 3220 {lab=vcasp}
N 380 3360 380 3220 {lab=vcasp}
N 800 3330 800 3220 {lab=vcasp}
N -380 3160 420 3160 {lab=casp_s}
N 420 3330 420 3160 {lab=casp_s}
N -860 3180 3780 3180 {lab=pe}
N 1020 3330 1020 3180 {lab=pe}
N 1180 3360 1180 3180 {lab=pe}
N 1380 3360 1380 3180 {lab=pe}
N 3180 3360 3180 3180 {lab=pe}
N 3780 3360 3780 3180 {lab=pe}
N -980 3200 2000 3200 {lab=vcasn}
N 1620 3330 1620 3200 {lab=vcasn}
N 1580 3360 1580 3200 {lab=vcasn}
N 2000 3330 2000 3200 {lab=vcasn}
N -360 3140 1800 3140 {lab=casn_s}
N 1800 3330 1800 3140 {lab=casn_s}
N -1060 3240 2800 3240 {lab=vref}
N 2400 3330 2400 3240 {lab=vref}
N 2800 3330 2800 3240 {lab=vref}
N -1080 3260 3000 3260 {lab=vrefn}
N 2600 3330 2600 3260 {lab=vrefn}
N 3000 3330 3000 3260 {lab=vrefn}
N -1120 3300 3600 3300 {lab=vretp}
N 3400 3330 3400 3300 {lab=vretp}
N 3600 3330 3600 3300 {lab=vretp}
N -1100 3280 4200 3280 {lab=vretn}
N 4000 3330 4000 3280 {lab=vretn}
N 4200 3330 4200 3280 {lab=vretn}
N -1000 3500 420 3500 {lab=vcasp}
N 420 3390 420 3500 {lab=vcasp}
N -380 3560 600 3560 {lab=casp_s}
N 600 3390 600 3560 {lab=casp_s}
N -860 3540 1220 3540 {lab=pe}
N 1220 3390 1220 3540 {lab=pe}
N -980 3520 1420 3520 {lab=vcasn}
N 1420 3390 1420 3520 {lab=vcasn}
N -360 3580 1620 3580 {lab=casn_s}
N 1620 3390 1620 3580 {lab=casn_s}
N -1060 3480 2200 3480 {lab=vref}
N 2200 3390 2200 3480 {lab=vref}
N -1080 3460 2400 3460 {lab=vrefn}
N 2400 3390 2400 3460 {lab=vrefn}
N -1120 3420 3220 3420 {lab=vretp}
N 3220 3390 3220 3420 {lab=vretp}
N -1100 3440 3820 3440 {lab=vretn}
N 3820 3390 3820 3440 {lab=vretn}
N -200 -40 -200 3120 {lab=IEA}
N -220 -80 -220 1100 {lab=IGM}
N -240 -120 -240 1120 {lab=MODE}
N -260 -160 -260 780 {lab=OUTN}
N -280 -200 -280 760 {lab=OUTP}
N -300 -240 -300 740 {lab=RFIN}
N -320 100 -320 2080 {lab=RFN}
N -340 120 -340 2100 {lab=RFP}
N -360 3140 -360 3580 {lab=casn_s}
N -380 3160 -380 3560 {lab=casp_s}
N -400 140 -400 680 {lab=cg_d}
N -420 160 -420 660 {lab=csn_d}
N -440 180 -440 2800 {lab=csn_g}
N -460 200 -460 620 {lab=csp_d}
N -480 220 -480 1740 {lab=csp_g}
N -500 2120 -500 2780 {lab=ean_a}
N -520 2140 -520 2760 {lab=ean_out}
N -540 2160 -540 2740 {lab=ean_sa}
N -560 2180 -560 2720 {lab=ean_sb}
N -580 2200 -580 2700 {lab=ean_t}
N -600 2220 -600 2680 {lab=eap_a}
N -620 2240 -620 2660 {lab=eap_as}
N -640 2260 -640 2640 {lab=eap_b}
N -660 2280 -660 2620 {lab=eap_bs}
N -680 240 -680 2600 {lab=eap_g}
N -700 2320 -700 2580 {lab=eap_t}
N -720 260 -720 1720 {lab=gcg}
N -740 1160 -740 1700 {lab=gcg_r}
N -760 1180 -760 1680 {lab=igm_s}
N -780 280 -780 580 {lab=load_s}
N -800 1200 -800 1660 {lab=modeb}
N -820 1220 -820 1640 {lab=pb}
N -840 1240 -840 1620 {lab=pb_c}
N -860 3180 -860 3540 {lab=pe}
N -880 2340 -880 2560 {lab=rep_d}
N -900 1260 -900 1600 {lab=sink_s}
N -920 1280 -920 1580 {lab=tail_rs}
N -940 300 -940 560 {lab=tail_s}
N -960 2360 -960 2540 {lab=vbn_r}
N -980 320 -980 3520 {lab=vcasn}
N -1000 340 -1000 3500 {lab=vcasp}
N -1020 360 -1020 1560 {lab=vcgc}
N -1040 540 -1040 1540 {lab=vhold}
N -1060 2400 -1060 3480 {lab=vref}
N -1080 2420 -1080 3460 {lab=vrefn}
N -1100 520 -1100 3440 {lab=vretn}
N -1120 500 -1120 3420 {lab=vretp}
N -1140 380 -1140 1520 {lab=vtail}
N -1160 1380 -1160 1500 {lab=vtail_r}
