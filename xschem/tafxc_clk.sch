v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 40 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -400 80 0 0 {name=pCLKP lab=CLKP}
C {ipin.sym} -400 120 0 0 {name=pCLKN lab=CLKN}
C {ipin.sym} -400 160 0 0 {name=pRST_N lab=RST_N}
C {opin.sym} -400 200 0 0 {name=pCK lab=CK}
C {opin.sym} -400 240 0 0 {name=pCKB lab=CKB}
C {opin.sym} -400 280 0 0 {name=pRSTS_N lab=RSTS_N}
T {Clock receiver} -60 0 0 0 0.4 0.4 {}
T {CK lags CLKP by the four stages. The third latch opens on CLKP's fall, so RSTS_N follows CK's fall by a few gate delays, which track that lag over the corners.} -60 260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Nrp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 0 {name=l12 lab=ckb_1}
C {lab_pin.sym} 20 550 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l14 lab=CLKP}
C {lab_pin.sym} 20 520 0 0 {name=l15 lab=VSS}
T {light load on 50 ohm} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=Prp1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 550 0 0 {name=l18 lab=ckb_1}
C {lab_pin.sym} 340 490 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l20 lab=CLKP}
C {lab_pin.sym} 340 520 0 0 {name=l21 lab=VDD}
T {light load on 50 ohm} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=Nrn1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 490 0 0 {name=l24 lab=ck_1}
C {lab_pin.sym} 660 550 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l26 lab=CLKN}
C {lab_pin.sym} 660 520 0 0 {name=l27 lab=VSS}
T {light load on 50 ohm} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=Prn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 550 0 0 {name=l30 lab=ck_1}
C {lab_pin.sym} 980 490 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=l32 lab=CLKN}
C {lab_pin.sym} 980 520 0 0 {name=l33 lab=VDD}
T {light load on 50 ohm} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=Nrp2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 490 0 0 {name=l36 lab=ck_2}
C {lab_pin.sym} 1300 550 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l38 lab=ckb_1}
C {lab_pin.sym} 1300 520 0 0 {name=l39 lab=VSS}
T {taper x1.5} 1220 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=Prp2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 550 0 0 {name=l42 lab=ck_2}
C {lab_pin.sym} 1620 490 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1580 520 0 0 {name=l44 lab=ckb_1}
C {lab_pin.sym} 1620 520 0 0 {name=l45 lab=VDD}
T {taper x1.5} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=Nrn2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 490 0 0 {name=l48 lab=ckb_2}
C {lab_pin.sym} 1940 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1900 520 0 0 {name=l50 lab=ck_1}
C {lab_pin.sym} 1940 520 0 0 {name=l51 lab=VSS}
T {taper x1.5} 1860 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=Prn2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 550 0 0 {name=l54 lab=ckb_2}
C {lab_pin.sym} 2260 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2220 520 0 0 {name=l56 lab=ck_1}
C {lab_pin.sym} 2260 520 0 0 {name=l57 lab=VDD}
T {taper x1.5} 2180 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Nxp2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 0 {name=l60 lab=ckb_2}
C {lab_pin.sym} 20 810 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=ck_2}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=VSS}
T {weak cross pair aligns the sides} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=Pxp2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204e-12 ad=0.204e-12 ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 810 0 0 {name=l66 lab=ckb_2}
C {lab_pin.sym} 340 750 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 300 780 0 0 {name=l68 lab=ck_2}
C {lab_pin.sym} 340 780 0 0 {name=l69 lab=VDD}
T {weak cross pair aligns the sides} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=Nxn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 750 0 0 {name=l72 lab=ck_2}
C {lab_pin.sym} 660 810 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l74 lab=ckb_2}
C {lab_pin.sym} 660 780 0 0 {name=l75 lab=VSS}
T {weak cross pair aligns the sides} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=Pxn2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204e-12 ad=0.204e-12 ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 810 0 0 {name=l78 lab=ck_2}
C {lab_pin.sym} 980 750 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 940 780 0 0 {name=l80 lab=ckb_2}
C {lab_pin.sym} 980 780 0 0 {name=l81 lab=VDD}
T {weak cross pair aligns the sides} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=Nrp3
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85e-12 ad=0.85e-12 ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 750 0 0 {name=l84 lab=ckb_3}
C {lab_pin.sym} 1300 810 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=ck_2}
C {lab_pin.sym} 1300 780 0 0 {name=l87 lab=VSS}
T {taper x1.7} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=Prp3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.7e-12 ad=0.95e-12 ps=11.36u pd=5.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 810 0 0 {name=l90 lab=ckb_3}
C {lab_pin.sym} 1620 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l92 lab=ck_2}
C {lab_pin.sym} 1620 780 0 0 {name=l93 lab=VDD}
T {taper x1.7} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 780 0 0 {name=Nrn3
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.85e-12 ad=0.85e-12 ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 750 0 0 {name=l96 lab=ck_3}
C {lab_pin.sym} 1940 810 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1900 780 0 0 {name=l98 lab=ckb_2}
C {lab_pin.sym} 1940 780 0 0 {name=l99 lab=VSS}
T {taper x1.7} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 780 0 0 {name=Prn3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.7e-12 ad=0.95e-12 ps=11.36u pd=5.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 810 0 0 {name=l102 lab=ck_3}
C {lab_pin.sym} 2260 750 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2220 780 0 0 {name=l104 lab=ckb_2}
C {lab_pin.sym} 2260 780 0 0 {name=l105 lab=VDD}
T {taper x1.7} 2180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Nrp4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1010 0 0 {name=l108 lab=CK}
C {lab_pin.sym} 20 1070 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l110 lab=ckb_3}
C {lab_pin.sym} 20 1040 0 0 {name=l111 lab=VSS}
T {drives two dividers and 30 fF} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=Prp4
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.88e-12 ad=2.88e-12 ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1070 0 0 {name=l114 lab=CK}
C {lab_pin.sym} 340 1010 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 300 1040 0 0 {name=l116 lab=ckb_3}
C {lab_pin.sym} 340 1040 0 0 {name=l117 lab=VDD}
T {drives two dividers and 30 fF} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1040 0 0 {name=Nrn4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1010 0 0 {name=l120 lab=CKB}
C {lab_pin.sym} 660 1070 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 620 1040 0 0 {name=l122 lab=ck_3}
C {lab_pin.sym} 660 1040 0 0 {name=l123 lab=VSS}
T {drives two dividers and 30 fF} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=Prn4
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.88e-12 ad=2.88e-12 ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1070 0 0 {name=l126 lab=CKB}
C {lab_pin.sym} 980 1010 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 940 1040 0 0 {name=l128 lab=ck_3}
C {lab_pin.sym} 980 1040 0 0 {name=l129 lab=VDD}
T {drives two dividers and 30 fF} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=Nxp4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272e-12 ad=0.272e-12 ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1010 0 0 {name=l132 lab=CKB}
C {lab_pin.sym} 1300 1070 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1260 1040 0 0 {name=l134 lab=CK}
C {lab_pin.sym} 1300 1040 0 0 {name=l135 lab=VSS}
T {output cross pair} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=Pxp4
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.544e-12 ad=0.544e-12 ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1070 0 0 {name=l138 lab=CKB}
C {lab_pin.sym} 1620 1010 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1580 1040 0 0 {name=l140 lab=CK}
C {lab_pin.sym} 1620 1040 0 0 {name=l141 lab=VDD}
T {output cross pair} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=Nxn4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.272e-12 ad=0.272e-12 ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1010 0 0 {name=l144 lab=CK}
C {lab_pin.sym} 1940 1070 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1900 1040 0 0 {name=l146 lab=CKB}
C {lab_pin.sym} 1940 1040 0 0 {name=l147 lab=VSS}
T {output cross pair} 1860 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1040 0 0 {name=Pxn4
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.544e-12 ad=0.544e-12 ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1070 0 0 {name=l150 lab=CK}
C {lab_pin.sym} 2260 1010 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2220 1040 0 0 {name=l152 lab=CKB}
C {lab_pin.sym} 2260 1040 0 0 {name=l153 lab=VDD}
T {output cross pair} 2180 1090 0 0 0.2 0.2 {}
T {Reset synchroniser} -60 1300 0 0 0.4 0.4 {}
T {The master takes held, Q of the flip-flop inverted, on CLKP's rise, a whole period after the flip-flop launched it. At the slow corners the kit cell's Q_N stalls at mid-rail until the next clock edge, so Q drives the master through its own inverter. The slave passes it on that rise and the third latch on the next fall. The dividers glitch or start a period apart when RSTS_N rises near CK's rise or just after CK's fall, so RSTS_N rises in the clean window between (see the release-edges failure note).} -60 1560 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 1820 0 0 {name=xsync1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 10 1800 0 0 {name=l158 lab=CLKP}
C {lab_pin.sym} 10 1820 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 10 1840 0 0 {name=l160 lab=RST_N}
C {lab_pin.sym} 190 1800 0 0 {name=l161 lab=q1}
C {lab_pin.sym} 190 1820 0 0 {name=l162 lab=q1_n}
T {first stage, D tied high, Q is its sharper output} 40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=Ntm
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1790 0 0 {name=l165 lab=m}
C {lab_pin.sym} 340 1850 0 0 {name=l166 lab=held}
C {lab_pin.sym} 300 1820 0 0 {name=l167 lab=CLKN}
C {lab_pin.sym} 340 1820 0 0 {name=l168 lab=VSS}
T {master, passes the fall of held, 2u to pull m down within the setup} 260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1820 0 0 {name=Ptm
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1850 0 0 {name=l171 lab=m}
C {lab_pin.sym} 660 1790 0 0 {name=l172 lab=held}
C {lab_pin.sym} 620 1820 0 0 {name=l173 lab=CLKP}
C {lab_pin.sym} 660 1820 0 0 {name=l174 lab=VDD}
T {master, only restores m high in reset, 1u for little load on held} 580 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=Nrst
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1790 0 0 {name=l177 lab=rst}
C {lab_pin.sym} 980 1850 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 940 1820 0 0 {name=l179 lab=RST_N}
C {lab_pin.sym} 980 1820 0 0 {name=l180 lab=VSS}
T {active-high clear} 900 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=Prst
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1850 0 0 {name=l183 lab=rst}
C {lab_pin.sym} 1300 1790 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1260 1820 0 0 {name=l185 lab=RST_N}
C {lab_pin.sym} 1300 1820 0 0 {name=l186 lab=VDD}
T {active-high clear} 1220 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=Poma
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.85e-12 ad=0.85e-12 ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1850 0 0 {name=l189 lab=mb}
C {lab_pin.sym} 1620 1790 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1580 1820 0 0 {name=l191 lab=m}
C {lab_pin.sym} 1620 1820 0 0 {name=l192 lab=VDD}
T {mb inverter, wide PMOS raises the trip so a falling m flips mb early} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1820 0 0 {name=Noma
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1790 0 0 {name=l201 lab=mb}
C {lab_pin.sym} 2260 1850 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2220 1820 0 0 {name=l203 lab=m}
C {lab_pin.sym} 2260 1820 0 0 {name=l204 lab=VSS}
T {mb inverter, narrow NMOS for the high trip} 2180 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Prm
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2050 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 20 2110 0 0 {name=l208 lab=m}
C {lab_pin.sym} -20 2080 0 0 {name=l209 lab=RST_N}
C {lab_pin.sym} 20 2080 0 0 {name=l210 lab=VDD}
T {RST_N low sets m and so mb low, wins over the 0.3u keeper} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2080 0 0 {name=Pkma
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2110 0 0 {name=l213 lab=t_kmp}
C {lab_pin.sym} 340 2050 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 300 2080 0 0 {name=l215 lab=mb}
C {lab_pin.sym} 340 2080 0 0 {name=l216 lab=VDD}
T {keeper, minimum drive} 260 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=Pkmb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2110 0 0 {name=l219 lab=m}
C {lab_pin.sym} 660 2050 0 0 {name=l220 lab=t_kmp}
C {lab_pin.sym} 620 2080 0 0 {name=l221 lab=CLKN}
C {lab_pin.sym} 660 2080 0 0 {name=l222 lab=VDD}
T {keeper, minimum drive} 580 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2080 0 0 {name=Nkmb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2050 0 0 {name=l225 lab=m}
C {lab_pin.sym} 980 2110 0 0 {name=l226 lab=t_kmn}
C {lab_pin.sym} 940 2080 0 0 {name=l227 lab=CLKP}
C {lab_pin.sym} 980 2080 0 0 {name=l228 lab=VSS}
T {keeper, minimum drive} 900 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=Nkma
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2050 0 0 {name=l231 lab=t_kmn}
C {lab_pin.sym} 1300 2110 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 1260 2080 0 0 {name=l233 lab=mb}
C {lab_pin.sym} 1300 2080 0 0 {name=l234 lab=VSS}
T {keeper, minimum drive} 1220 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=Nts
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2050 0 0 {name=l237 lab=sl}
C {lab_pin.sym} 1620 2110 0 0 {name=l238 lab=mb}
C {lab_pin.sym} 1580 2080 0 0 {name=l239 lab=CLKP}
C {lab_pin.sym} 1620 2080 0 0 {name=l240 lab=VSS}
T {slave open while CLKP high} 1540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2080 0 0 {name=Pts
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2110 0 0 {name=l243 lab=sl}
C {lab_pin.sym} 1940 2050 0 0 {name=l244 lab=mb}
C {lab_pin.sym} 1900 2080 0 0 {name=l245 lab=CLKN}
C {lab_pin.sym} 1940 2080 0 0 {name=l246 lab=VDD}
T {slave open while CLKP high} 1860 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2080 0 0 {name=Nasa
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 2050 0 0 {name=l249 lab=so}
C {lab_pin.sym} 2260 2110 0 0 {name=l250 lab=n_as}
C {lab_pin.sym} 2220 2080 0 0 {name=l251 lab=sl}
C {lab_pin.sym} 2260 2080 0 0 {name=l252 lab=VSS}
T {slave NAND, 3u pulls so and through the third latch tl down, so it sets when RSTS_N rises} 2180 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=Nasb
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2310 0 0 {name=l255 lab=n_as}
C {lab_pin.sym} 20 2370 0 0 {name=l256 lab=VSS}
C {lab_pin.sym} -20 2340 0 0 {name=l257 lab=RST_N}
C {lab_pin.sym} 20 2340 0 0 {name=l258 lab=VSS}
T {RST_N low sets so at once} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2340 0 0 {name=Pasa
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2370 0 0 {name=l261 lab=so}
C {lab_pin.sym} 340 2310 0 0 {name=l262 lab=VDD}
C {lab_pin.sym} 300 2340 0 0 {name=l263 lab=sl}
C {lab_pin.sym} 340 2340 0 0 {name=l264 lab=VDD}
T {slave NAND, only the reset edge rises, 1.5u keeps the load on mb small} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2340 0 0 {name=Pasb
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2370 0 0 {name=l267 lab=so}
C {lab_pin.sym} 660 2310 0 0 {name=l268 lab=VDD}
C {lab_pin.sym} 620 2340 0 0 {name=l269 lab=RST_N}
C {lab_pin.sym} 660 2340 0 0 {name=l270 lab=VDD}
T {RST_N low sets so at once} 580 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2340 0 0 {name=Pksa
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2370 0 0 {name=l273 lab=t_ksp}
C {lab_pin.sym} 980 2310 0 0 {name=l274 lab=VDD}
C {lab_pin.sym} 940 2340 0 0 {name=l275 lab=so}
C {lab_pin.sym} 980 2340 0 0 {name=l276 lab=VDD}
T {keeper, minimum drive} 900 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2340 0 0 {name=Pksb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2370 0 0 {name=l279 lab=sl}
C {lab_pin.sym} 1300 2310 0 0 {name=l280 lab=t_ksp}
C {lab_pin.sym} 1260 2340 0 0 {name=l281 lab=CLKP}
C {lab_pin.sym} 1300 2340 0 0 {name=l282 lab=VDD}
T {keeper, minimum drive} 1220 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=Nksb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2310 0 0 {name=l285 lab=sl}
C {lab_pin.sym} 1620 2370 0 0 {name=l286 lab=t_ksn}
C {lab_pin.sym} 1580 2340 0 0 {name=l287 lab=CLKN}
C {lab_pin.sym} 1620 2340 0 0 {name=l288 lab=VSS}
T {keeper, minimum drive} 1540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2340 0 0 {name=Nksa
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2310 0 0 {name=l291 lab=t_ksn}
C {lab_pin.sym} 1940 2370 0 0 {name=l292 lab=VSS}
C {lab_pin.sym} 1900 2340 0 0 {name=l293 lab=so}
C {lab_pin.sym} 1940 2340 0 0 {name=l294 lab=VSS}
T {keeper, minimum drive} 1860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2340 0 0 {name=Nb
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 2310 0 0 {name=l297 lab=RSTS_N}
C {lab_pin.sym} 2260 2370 0 0 {name=l298 lab=VSS}
C {lab_pin.sym} 2220 2340 0 0 {name=l299 lab=rb}
C {lab_pin.sym} 2260 2340 0 0 {name=l300 lab=VSS}
T {drives both dividers and 20 fF, about 80 fF} 2180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Pb
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.88e-12 ad=2.88e-12 ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2630 0 0 {name=l303 lab=RSTS_N}
C {lab_pin.sym} 20 2570 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l305 lab=rb}
C {lab_pin.sym} 20 2600 0 0 {name=l306 lab=VDD}
T {drives both dividers and 20 fF, about 80 fF} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=Ntt
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2570 0 0 {name=l400 lab=tl}
C {lab_pin.sym} 340 2630 0 0 {name=l401 lab=so}
C {lab_pin.sym} 300 2600 0 0 {name=l402 lab=CLKN}
C {lab_pin.sym} 340 2600 0 0 {name=l403 lab=VSS}
T {third latch open while CLKP low, as the master} 260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2600 0 0 {name=Ptt
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2570 0 0 {name=l404 lab=so}
C {lab_pin.sym} 660 2630 0 0 {name=l405 lab=tl}
C {lab_pin.sym} 620 2600 0 0 {name=l406 lab=CLKP}
C {lab_pin.sym} 660 2600 0 0 {name=l407 lab=VDD}
T {third latch open while CLKP low, as the master} 580 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=Pta
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2570 0 0 {name=l408 lab=VDD}
C {lab_pin.sym} 980 2630 0 0 {name=l409 lab=p_to}
C {lab_pin.sym} 940 2600 0 0 {name=l410 lab=tl}
C {lab_pin.sym} 980 2600 0 0 {name=l411 lab=VDD}
T {narrow stack sets the release delay} 900 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2600 0 0 {name=Ptb
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2570 0 0 {name=l412 lab=p_to}
C {lab_pin.sym} 1300 2630 0 0 {name=l413 lab=to}
C {lab_pin.sym} 1260 2600 0 0 {name=l414 lab=rst}
C {lab_pin.sym} 1300 2600 0 0 {name=l415 lab=VDD}
T {narrow stack sets the release delay} 1220 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=Nta
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2570 0 0 {name=l416 lab=to}
C {lab_pin.sym} 1620 2630 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 1580 2600 0 0 {name=l418 lab=tl}
C {lab_pin.sym} 1620 2600 0 0 {name=l419 lab=VSS}
T {light load on tl} 1540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2600 0 0 {name=Ntb
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2570 0 0 {name=l420 lab=to}
C {lab_pin.sym} 1940 2630 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 1900 2600 0 0 {name=l422 lab=rst}
C {lab_pin.sym} 1940 2600 0 0 {name=l423 lab=VSS}
T {rst clears to} 1860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2600 0 0 {name=Pkta
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 2570 0 0 {name=l424 lab=VDD}
C {lab_pin.sym} 2260 2630 0 0 {name=l425 lab=t_ktp}
C {lab_pin.sym} 2220 2600 0 0 {name=l426 lab=to}
C {lab_pin.sym} 2260 2600 0 0 {name=l427 lab=VDD}
T {keeper, minimum drive} 2180 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=Pktb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2830 0 0 {name=l428 lab=t_ktp}
C {lab_pin.sym} 20 2890 0 0 {name=l429 lab=tl}
C {lab_pin.sym} -20 2860 0 0 {name=l430 lab=CLKN}
C {lab_pin.sym} 20 2860 0 0 {name=l431 lab=VDD}
T {keeper, minimum drive} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=Nktb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2830 0 0 {name=l432 lab=tl}
C {lab_pin.sym} 340 2890 0 0 {name=l433 lab=t_ktn}
C {lab_pin.sym} 300 2860 0 0 {name=l434 lab=CLKP}
C {lab_pin.sym} 340 2860 0 0 {name=l435 lab=VSS}
T {keeper, minimum drive} 260 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=Nkta
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2830 0 0 {name=l436 lab=t_ktn}
C {lab_pin.sym} 660 2890 0 0 {name=l437 lab=VSS}
C {lab_pin.sym} 620 2860 0 0 {name=l438 lab=to}
C {lab_pin.sym} 660 2860 0 0 {name=l439 lab=VSS}
T {keeper, minimum drive} 580 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=Nrba
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2830 0 0 {name=l440 lab=rb}
C {lab_pin.sym} 980 2890 0 0 {name=l441 lab=n_rb}
C {lab_pin.sym} 940 2860 0 0 {name=l442 lab=to}
C {lab_pin.sym} 980 2860 0 0 {name=l443 lab=VSS}
T {stacked, drives the output buffer} 900 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=Nrbb
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2830 0 0 {name=l444 lab=n_rb}
C {lab_pin.sym} 1300 2890 0 0 {name=l445 lab=VSS}
C {lab_pin.sym} 1260 2860 0 0 {name=l446 lab=RST_N}
C {lab_pin.sym} 1300 2860 0 0 {name=l447 lab=VSS}
T {RST_N low clears RSTS_N past the delay} 1220 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2860 0 0 {name=Prba
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2830 0 0 {name=l448 lab=VDD}
C {lab_pin.sym} 1620 2890 0 0 {name=l449 lab=rb}
C {lab_pin.sym} 1580 2860 0 0 {name=l450 lab=to}
C {lab_pin.sym} 1620 2860 0 0 {name=l451 lab=VDD}
T {drives the output buffer} 1540 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2860 0 0 {name=Prbb
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2830 0 0 {name=l452 lab=VDD}
C {lab_pin.sym} 1940 2890 0 0 {name=l453 lab=rb}
C {lab_pin.sym} 1900 2860 0 0 {name=l454 lab=RST_N}
C {lab_pin.sym} 1940 2860 0 0 {name=l455 lab=VDD}
T {RST_N low clears RSTS_N past the delay} 1860 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 4160 0 0 {name=Cwtl model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 4130 0 0 {name=l456 lab=tl}
C {lab_pin.sym} 1280 4190 0 0 {name=l457 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 4160 0 0 {name=Cwto model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 4130 0 0 {name=l458 lab=to}
C {lab_pin.sym} 1600 4190 0 0 {name=l459 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 4160 0 0 {name=Cwrb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 4130 0 0 {name=l460 lab=rb}
C {lab_pin.sym} 1920 4190 0 0 {name=l461 lab=VSS}
T {Estimated wiring} -60 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=Cwck_1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l310 lab=ck_1}
C {lab_pin.sym} 0 3930 0 0 {name=l311 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 3900 0 0 {name=Cwckb_1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 3870 0 0 {name=l313 lab=ckb_1}
C {lab_pin.sym} 320 3930 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 3900 0 0 {name=Cwck_2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 3870 0 0 {name=l316 lab=ck_2}
C {lab_pin.sym} 640 3930 0 0 {name=l317 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 3900 0 0 {name=Cwckb_2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 3870 0 0 {name=l319 lab=ckb_2}
C {lab_pin.sym} 960 3930 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 3900 0 0 {name=Cwck_3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 3870 0 0 {name=l322 lab=ck_3}
C {lab_pin.sym} 1280 3930 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3900 0 0 {name=Cwckb_3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3870 0 0 {name=l325 lab=ckb_3}
C {lab_pin.sym} 1600 3930 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 3900 0 0 {name=Cwheld model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 3870 0 0 {name=l328 lab=held}
C {lab_pin.sym} 1920 3930 0 0 {name=l329 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 3900 0 0 {name=Cwm model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2240 3870 0 0 {name=l331 lab=m}
C {lab_pin.sym} 2240 3930 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=Cwmb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 4130 0 0 {name=l334 lab=mb}
C {lab_pin.sym} 0 4190 0 0 {name=l335 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 4160 0 0 {name=Cwsl model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 4130 0 0 {name=l337 lab=sl}
C {lab_pin.sym} 320 4190 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 4160 0 0 {name=Cwso model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 4130 0 0 {name=l340 lab=so}
C {lab_pin.sym} 640 4190 0 0 {name=l341 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 4160 0 0 {name=Cwrst model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 4130 0 0 {name=l343 lab=rst}
C {lab_pin.sym} 960 4190 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=Nh
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4390 0 0 {name=l901 lab=held}
C {lab_pin.sym} 20 4450 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} -20 4420 0 0 {name=l903 lab=q1}
C {lab_pin.sym} 20 4420 0 0 {name=l904 lab=VSS}
T {Q to held, 2u NMOS trips early on Q and drives the master} -60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4420 0 0 {name=Ph
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4390 0 0 {name=l905 lab=VDD}
C {lab_pin.sym} 340 4450 0 0 {name=l906 lab=held}
C {lab_pin.sym} 300 4420 0 0 {name=l907 lab=q1}
C {lab_pin.sym} 340 4420 0 0 {name=l908 lab=VDD}
T {Q to held, 0.5u PMOS keeps the load on the kit cell light} 260 4470 0 0 0.2 0.2 {}
