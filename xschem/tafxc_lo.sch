v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=pVDD lab=VDD}
C {iopin.sym} -400 40 0 0 {name=pVSS lab=VSS}
C {ipin.sym} -400 80 0 0 {name=pCK lab=CK}
C {ipin.sym} -400 120 0 0 {name=pCKB lab=CKB}
C {ipin.sym} -400 160 0 0 {name=pRSTN lab=RSTN}
C {opin.sym} -400 200 0 0 {name=pP0 lab=P0}
C {opin.sym} -400 240 0 0 {name=pP90 lab=P90}
C {opin.sym} -400 280 0 0 {name=pP180 lab=P180}
C {opin.sym} -400 320 0 0 {name=pP270 lab=P270}
T {Reset for the NOR rails} -60 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Nrst
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l12 lab=rst}
C {lab_pin.sym} 20 290 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=RSTN}
C {lab_pin.sym} 20 260 0 0 {name=l15 lab=VSS}
T {active-high copy} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=Prst
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 290 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 340 230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l20 lab=RSTN}
C {lab_pin.sym} 340 260 0 0 {name=l21 lab=VDD}
T {active-high copy} 260 310 0 0 0.2 0.2 {}
T {I latch, open while CK is high} -60 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Nti
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 0 {name=l25 lab=xi}
C {lab_pin.sym} 20 810 0 0 {name=l26 lab=Q}
C {lab_pin.sym} -20 780 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 20 780 0 0 {name=l28 lab=VSS}
T {input TG, scaled with the latch for 2.2 GHz slow_hot} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=Pti
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 810 0 0 {name=l31 lab=xi}
C {lab_pin.sym} 340 750 0 0 {name=l32 lab=Q}
C {lab_pin.sym} 300 780 0 0 {name=l33 lab=CKB}
C {lab_pin.sym} 340 780 0 0 {name=l34 lab=VDD}
T {input TG, scaled with the latch for 2.2 GHz slow_hot} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=Naia
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 750 0 0 {name=l37 lab=I}
C {lab_pin.sym} 660 810 0 0 {name=l38 lab=n_ai}
C {lab_pin.sym} 620 780 0 0 {name=l39 lab=xi}
C {lab_pin.sym} 660 780 0 0 {name=l40 lab=VSS}
T {RSTN low sets I, drives the larger buffer} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=Naib
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 750 0 0 {name=l43 lab=n_ai}
C {lab_pin.sym} 980 810 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 940 780 0 0 {name=l45 lab=RSTN}
C {lab_pin.sym} 980 780 0 0 {name=l46 lab=VSS}
T {RSTN low sets I, drives the larger buffer} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=Paia
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 810 0 0 {name=l49 lab=I}
C {lab_pin.sym} 1300 750 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l51 lab=xi}
C {lab_pin.sym} 1300 780 0 0 {name=l52 lab=VDD}
T {RSTN low sets I, drives the larger buffer} 1220 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=Paib
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 810 0 0 {name=l55 lab=I}
C {lab_pin.sym} 1620 750 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1580 780 0 0 {name=l57 lab=RSTN}
C {lab_pin.sym} 1620 780 0 0 {name=l58 lab=VDD}
T {RSTN low sets I, drives the larger buffer} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 780 0 0 {name=Pkia
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 810 0 0 {name=l61 lab=t_kip}
C {lab_pin.sym} 1940 750 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1900 780 0 0 {name=l63 lab=I}
C {lab_pin.sym} 1940 780 0 0 {name=l64 lab=VDD}
T {keeper, minimum drive} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 780 0 0 {name=Pkib
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 810 0 0 {name=l67 lab=xi}
C {lab_pin.sym} 2260 750 0 0 {name=l68 lab=t_kip}
C {lab_pin.sym} 2220 780 0 0 {name=l69 lab=CK}
C {lab_pin.sym} 2260 780 0 0 {name=l70 lab=VDD}
T {keeper, minimum drive} 2180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Nkib
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1010 0 0 {name=l73 lab=xi}
C {lab_pin.sym} 20 1070 0 0 {name=l74 lab=t_kin}
C {lab_pin.sym} -20 1040 0 0 {name=l75 lab=CKB}
C {lab_pin.sym} 20 1040 0 0 {name=l76 lab=VSS}
T {keeper, minimum drive} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=Nkia
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1010 0 0 {name=l79 lab=t_kin}
C {lab_pin.sym} 340 1070 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 300 1040 0 0 {name=l81 lab=I}
C {lab_pin.sym} 340 1040 0 0 {name=l82 lab=VSS}
T {keeper, minimum drive} 260 1090 0 0 0.2 0.2 {}
T {Complement rail of the I latch, outside the loop} -60 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Ntj
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1530 0 0 {name=l86 lab=xj}
C {lab_pin.sym} 20 1590 0 0 {name=l87 lab=Qb}
C {lab_pin.sym} -20 1560 0 0 {name=l88 lab=CK}
C {lab_pin.sym} 20 1560 0 0 {name=l89 lab=VSS}
T {same as ti} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=Ptj
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1590 0 0 {name=l92 lab=xj}
C {lab_pin.sym} 340 1530 0 0 {name=l93 lab=Qb}
C {lab_pin.sym} 300 1560 0 0 {name=l94 lab=CKB}
C {lab_pin.sym} 340 1560 0 0 {name=l95 lab=VDD}
T {same as ti} 260 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=Poja
l=0.13u
w=11.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.76e-12 ad=2.76e-12 ps=16.77u pd=16.77u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 1590 0 0 {name=l98 lab=Ib}
C {lab_pin.sym} 660 1530 0 0 {name=l99 lab=p_oj}
C {lab_pin.sym} 620 1560 0 0 {name=l100 lab=xj}
C {lab_pin.sym} 660 1560 0 0 {name=l101 lab=VDD}
T {stacked, wide to match the NAND rise} 580 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=Pojb
l=0.13u
w=11.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.76e-12 ad=2.76e-12 ps=16.77u pd=16.77u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1590 0 0 {name=l104 lab=p_oj}
C {lab_pin.sym} 980 1530 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 940 1560 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 980 1560 0 0 {name=l107 lab=VDD}
T {stacked, wide to match the NAND rise} 900 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=Noja
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 1530 0 0 {name=l110 lab=Ib}
C {lab_pin.sym} 1300 1590 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1260 1560 0 0 {name=l112 lab=xj}
C {lab_pin.sym} 1300 1560 0 0 {name=l113 lab=VSS}
T {wide PMOS matches the NAND fall} 1220 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=Nojb
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1530 0 0 {name=l116 lab=Ib}
C {lab_pin.sym} 1620 1590 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1580 1560 0 0 {name=l118 lab=rst}
C {lab_pin.sym} 1620 1560 0 0 {name=l119 lab=VSS}
T {wide PMOS matches the NAND fall} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1560 0 0 {name=Pkja
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 1590 0 0 {name=l122 lab=t_kjp}
C {lab_pin.sym} 1940 1530 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1900 1560 0 0 {name=l124 lab=Ib}
C {lab_pin.sym} 1940 1560 0 0 {name=l125 lab=VDD}
T {keeper, minimum drive} 1860 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1560 0 0 {name=Pkjb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1590 0 0 {name=l128 lab=xj}
C {lab_pin.sym} 2260 1530 0 0 {name=l129 lab=t_kjp}
C {lab_pin.sym} 2220 1560 0 0 {name=l130 lab=CK}
C {lab_pin.sym} 2260 1560 0 0 {name=l131 lab=VDD}
T {keeper, minimum drive} 2180 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=Nkjb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1790 0 0 {name=l134 lab=xj}
C {lab_pin.sym} 20 1850 0 0 {name=l135 lab=t_kjn}
C {lab_pin.sym} -20 1820 0 0 {name=l136 lab=CKB}
C {lab_pin.sym} 20 1820 0 0 {name=l137 lab=VSS}
T {keeper, minimum drive} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=Nkja
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 1790 0 0 {name=l140 lab=t_kjn}
C {lab_pin.sym} 340 1850 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 300 1820 0 0 {name=l142 lab=Ib}
C {lab_pin.sym} 340 1820 0 0 {name=l143 lab=VSS}
T {keeper, minimum drive} 260 1870 0 0 0.2 0.2 {}
T {Q latch, open while CKB is high} -60 2080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=Ntq
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2310 0 0 {name=l147 lab=xq}
C {lab_pin.sym} 20 2370 0 0 {name=l148 lab=I}
C {lab_pin.sym} -20 2340 0 0 {name=l149 lab=CKB}
C {lab_pin.sym} 20 2340 0 0 {name=l150 lab=VSS}
T {same as ti} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2340 0 0 {name=Ptq
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2370 0 0 {name=l153 lab=xq}
C {lab_pin.sym} 340 2310 0 0 {name=l154 lab=I}
C {lab_pin.sym} 300 2340 0 0 {name=l155 lab=CK}
C {lab_pin.sym} 340 2340 0 0 {name=l156 lab=VDD}
T {same as ti} 260 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2340 0 0 {name=Naqa
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2310 0 0 {name=l159 lab=Qb}
C {lab_pin.sym} 660 2370 0 0 {name=l160 lab=n_aq}
C {lab_pin.sym} 620 2340 0 0 {name=l161 lab=xq}
C {lab_pin.sym} 660 2340 0 0 {name=l162 lab=VSS}
T {RSTN low clears Q, drives the larger buffer} 580 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=Naqb
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2310 0 0 {name=l165 lab=n_aq}
C {lab_pin.sym} 980 2370 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 940 2340 0 0 {name=l167 lab=RSTN}
C {lab_pin.sym} 980 2340 0 0 {name=l168 lab=VSS}
T {RSTN low clears Q, drives the larger buffer} 900 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2340 0 0 {name=Paqa
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 2370 0 0 {name=l171 lab=Qb}
C {lab_pin.sym} 1300 2310 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1260 2340 0 0 {name=l173 lab=xq}
C {lab_pin.sym} 1300 2340 0 0 {name=l174 lab=VDD}
T {RSTN low clears Q, drives the larger buffer} 1220 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=Paqb
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2370 0 0 {name=l177 lab=Qb}
C {lab_pin.sym} 1620 2310 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 1580 2340 0 0 {name=l179 lab=RSTN}
C {lab_pin.sym} 1620 2340 0 0 {name=l180 lab=VDD}
T {RSTN low clears Q, drives the larger buffer} 1540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2340 0 0 {name=Pkqa
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 2370 0 0 {name=l183 lab=t_kqp}
C {lab_pin.sym} 1940 2310 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 1900 2340 0 0 {name=l185 lab=Qb}
C {lab_pin.sym} 1940 2340 0 0 {name=l186 lab=VDD}
T {keeper, minimum drive} 1860 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2340 0 0 {name=Pkqb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 2370 0 0 {name=l189 lab=xq}
C {lab_pin.sym} 2260 2310 0 0 {name=l190 lab=t_kqp}
C {lab_pin.sym} 2220 2340 0 0 {name=l191 lab=CKB}
C {lab_pin.sym} 2260 2340 0 0 {name=l192 lab=VDD}
T {keeper, minimum drive} 2180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Nkqb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2570 0 0 {name=l195 lab=xq}
C {lab_pin.sym} 20 2630 0 0 {name=l196 lab=t_kqn}
C {lab_pin.sym} -20 2600 0 0 {name=l197 lab=CK}
C {lab_pin.sym} 20 2600 0 0 {name=l198 lab=VSS}
T {keeper, minimum drive} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=Nkqa
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 2570 0 0 {name=l201 lab=t_kqn}
C {lab_pin.sym} 340 2630 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 300 2600 0 0 {name=l203 lab=Qb}
C {lab_pin.sym} 340 2600 0 0 {name=l204 lab=VSS}
T {keeper, minimum drive} 260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=Nq
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2570 0 0 {name=l207 lab=Q}
C {lab_pin.sym} 660 2630 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l209 lab=Qb}
C {lab_pin.sym} 660 2600 0 0 {name=l210 lab=VSS}
T {closes the loop in time at 2.2 GHz slow_hot} 580 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=Pq
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 2630 0 0 {name=l213 lab=Q}
C {lab_pin.sym} 980 2570 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 940 2600 0 0 {name=l215 lab=Qb}
C {lab_pin.sym} 980 2600 0 0 {name=l216 lab=VDD}
T {closes the loop in time at 2.2 GHz slow_hot} 900 2650 0 0 0.2 0.2 {}
T {Complement rail of the Q latch} -60 2860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=Ntr
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3090 0 0 {name=l220 lab=xr}
C {lab_pin.sym} 20 3150 0 0 {name=l221 lab=Ib}
C {lab_pin.sym} -20 3120 0 0 {name=l222 lab=CKB}
C {lab_pin.sym} 20 3120 0 0 {name=l223 lab=VSS}
T {same as ti} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3120 0 0 {name=Ptr
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3150 0 0 {name=l226 lab=xr}
C {lab_pin.sym} 340 3090 0 0 {name=l227 lab=Ib}
C {lab_pin.sym} 300 3120 0 0 {name=l228 lab=CK}
C {lab_pin.sym} 340 3120 0 0 {name=l229 lab=VDD}
T {same as ti} 260 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3120 0 0 {name=Pora
l=0.13u
w=11.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.76e-12 ad=2.76e-12 ps=16.77u pd=16.77u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 3150 0 0 {name=l232 lab=Qd}
C {lab_pin.sym} 660 3090 0 0 {name=l233 lab=p_or}
C {lab_pin.sym} 620 3120 0 0 {name=l234 lab=xr}
C {lab_pin.sym} 660 3120 0 0 {name=l235 lab=VDD}
T {same as oj} 580 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3120 0 0 {name=Porb
l=0.13u
w=11.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.76e-12 ad=2.76e-12 ps=16.77u pd=16.77u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 3150 0 0 {name=l238 lab=p_or}
C {lab_pin.sym} 980 3090 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 940 3120 0 0 {name=l240 lab=rst}
C {lab_pin.sym} 980 3120 0 0 {name=l241 lab=VDD}
T {same as oj} 900 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3120 0 0 {name=Nora
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 3090 0 0 {name=l244 lab=Qd}
C {lab_pin.sym} 1300 3150 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 1260 3120 0 0 {name=l246 lab=xr}
C {lab_pin.sym} 1300 3120 0 0 {name=l247 lab=VSS}
T {same as oj} 1220 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=Norb
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53e-12 ad=0.855e-12 ps=10.36u pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3090 0 0 {name=l250 lab=Qd}
C {lab_pin.sym} 1620 3150 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1580 3120 0 0 {name=l252 lab=rst}
C {lab_pin.sym} 1620 3120 0 0 {name=l253 lab=VSS}
T {same as oj} 1540 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3120 0 0 {name=Pkra
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3150 0 0 {name=l256 lab=t_krp}
C {lab_pin.sym} 1940 3090 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1900 3120 0 0 {name=l258 lab=Qd}
C {lab_pin.sym} 1940 3120 0 0 {name=l259 lab=VDD}
T {keeper, minimum drive} 1860 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 3120 0 0 {name=Pkrb
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.153e-12 ad=0.153e-12 ps=1.58u pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 3150 0 0 {name=l262 lab=xr}
C {lab_pin.sym} 2260 3090 0 0 {name=l263 lab=t_krp}
C {lab_pin.sym} 2220 3120 0 0 {name=l264 lab=CKB}
C {lab_pin.sym} 2260 3120 0 0 {name=l265 lab=VDD}
T {keeper, minimum drive} 2180 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=Nkrb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3350 0 0 {name=l268 lab=xr}
C {lab_pin.sym} 20 3410 0 0 {name=l269 lab=t_krn}
C {lab_pin.sym} -20 3380 0 0 {name=l270 lab=CK}
C {lab_pin.sym} 20 3380 0 0 {name=l271 lab=VSS}
T {keeper, minimum drive} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3380 0 0 {name=Nkra
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3350 0 0 {name=l274 lab=t_krn}
C {lab_pin.sym} 340 3410 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 300 3380 0 0 {name=l276 lab=Qd}
C {lab_pin.sym} 340 3380 0 0 {name=l277 lab=VSS}
T {keeper, minimum drive} 260 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=Nqr
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 3350 0 0 {name=l280 lab=qr_dummy}
C {lab_pin.sym} 660 3410 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 620 3380 0 0 {name=l282 lab=Qd}
C {lab_pin.sym} 660 3380 0 0 {name=l283 lab=VSS}
T {dummy load, matches Q on Qb} 580 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3380 0 0 {name=Pqr
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.04e-12 ad=1.14e-12 ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 3410 0 0 {name=l286 lab=qr_dummy}
C {lab_pin.sym} 980 3350 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 940 3380 0 0 {name=l288 lab=Qd}
C {lab_pin.sym} 980 3380 0 0 {name=l289 lab=VDD}
T {dummy load, matches Q on Qb} 900 3430 0 0 0.2 0.2 {}
T {Decode buffers} -60 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=Nui
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.088e-12 ad=1.088e-12 ps=7.08u pd=7.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3870 0 0 {name=l293 lab=ui}
C {lab_pin.sym} 20 3930 0 0 {name=l294 lab=VSS}
C {lab_pin.sym} -20 3900 0 0 {name=l295 lab=I}
C {lab_pin.sym} 20 3900 0 0 {name=l296 lab=VSS}
T {I side, trimmed against Q for equal phases} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3900 0 0 {name=Pui
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.312e-12 ad=1.292e-12 ps=14.96u pd=7.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 3930 0 0 {name=l299 lab=ui}
C {lab_pin.sym} 340 3870 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 300 3900 0 0 {name=l301 lab=I}
C {lab_pin.sym} 340 3900 0 0 {name=l302 lab=VDD}
T {I side, trimmed against Q for equal phases} 260 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3900 0 0 {name=Nuj
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.088e-12 ad=1.088e-12 ps=7.08u pd=7.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 3870 0 0 {name=l305 lab=uj}
C {lab_pin.sym} 660 3930 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 620 3900 0 0 {name=l307 lab=Ib}
C {lab_pin.sym} 660 3900 0 0 {name=l308 lab=VSS}
T {I side, trimmed against Q for equal phases} 580 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3900 0 0 {name=Puj
l=0.13u
w=6.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.312e-12 ad=1.292e-12 ps=14.96u pd=7.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 3930 0 0 {name=l311 lab=uj}
C {lab_pin.sym} 980 3870 0 0 {name=l312 lab=VDD}
C {lab_pin.sym} 940 3900 0 0 {name=l313 lab=Ib}
C {lab_pin.sym} 980 3900 0 0 {name=l314 lab=VDD}
T {I side, trimmed against Q for equal phases} 900 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3900 0 0 {name=Nuq
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 3870 0 0 {name=l317 lab=uq}
C {lab_pin.sym} 1300 3930 0 0 {name=l318 lab=VSS}
C {lab_pin.sym} 1260 3900 0 0 {name=l319 lab=Qb}
C {lab_pin.sym} 1300 3900 0 0 {name=l320 lab=VSS}
T {two NOR inputs, fanout about 5} 1220 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3900 0 0 {name=Puq
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.72e-12 ad=1.52e-12 ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 3930 0 0 {name=l323 lab=uq}
C {lab_pin.sym} 1620 3870 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 1580 3900 0 0 {name=l325 lab=Qb}
C {lab_pin.sym} 1620 3900 0 0 {name=l326 lab=VDD}
T {two NOR inputs, fanout about 5} 1540 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3900 0 0 {name=Nur
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 3870 0 0 {name=l329 lab=ur}
C {lab_pin.sym} 1940 3930 0 0 {name=l330 lab=VSS}
C {lab_pin.sym} 1900 3900 0 0 {name=l331 lab=Qd}
C {lab_pin.sym} 1940 3900 0 0 {name=l332 lab=VSS}
T {two NOR inputs, fanout about 5} 1860 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 3900 0 0 {name=Pur
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.72e-12 ad=1.52e-12 ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 3930 0 0 {name=l335 lab=ur}
C {lab_pin.sym} 2260 3870 0 0 {name=l336 lab=VDD}
C {lab_pin.sym} 2220 3900 0 0 {name=l337 lab=Qd}
C {lab_pin.sym} 2260 3900 0 0 {name=l338 lab=VDD}
T {two NOR inputs, fanout about 5} 2180 3950 0 0 0.2 0.2 {}
T {Phase decode and switch drivers} -60 4160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Pp0a
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4450 0 0 {name=l342 lab=p0_n}
C {lab_pin.sym} 20 4390 0 0 {name=l343 lab=p_p0}
C {lab_pin.sym} -20 4420 0 0 {name=l344 lab=uq}
C {lab_pin.sym} 20 4420 0 0 {name=l345 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} -60 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4420 0 0 {name=Pp0b
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4450 0 0 {name=l348 lab=p_p0}
C {lab_pin.sym} 340 4390 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 300 4420 0 0 {name=l350 lab=ui}
C {lab_pin.sym} 340 4420 0 0 {name=l351 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 260 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4420 0 0 {name=Np0a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4390 0 0 {name=l354 lab=p0_n}
C {lab_pin.sym} 660 4450 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 620 4420 0 0 {name=l356 lab=uq}
C {lab_pin.sym} 660 4420 0 0 {name=l357 lab=VSS}
T {fanout about 7 into the first inverter} 580 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4420 0 0 {name=Np0b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4390 0 0 {name=l360 lab=p0_n}
C {lab_pin.sym} 980 4450 0 0 {name=l361 lab=VSS}
C {lab_pin.sym} 940 4420 0 0 {name=l362 lab=ui}
C {lab_pin.sym} 980 4420 0 0 {name=l363 lab=VSS}
T {fanout about 7 into the first inverter} 900 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4420 0 0 {name=Np01
l=0.13u
w=5.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.955e-12 ad=1.093e-12 ps=12.86u pd=6.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4390 0 0 {name=l366 lab=p0_b}
C {lab_pin.sym} 1300 4450 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1260 4420 0 0 {name=l368 lab=p0_n}
C {lab_pin.sym} 1300 4420 0 0 {name=l369 lab=VSS}
T {weak NMOS delays each rise, sets the phase gap} 1220 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4420 0 0 {name=Pp01
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4450 0 0 {name=l372 lab=p0_b}
C {lab_pin.sym} 1620 4390 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 1580 4420 0 0 {name=l374 lab=p0_n}
C {lab_pin.sym} 1620 4420 0 0 {name=l375 lab=VDD}
T {fast fall, fanout 6 into the driver} 1540 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4420 0 0 {name=Np02
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.32e-12 ad=9.12e-12 ps=61.16u pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 4390 0 0 {name=l378 lab=P0}
C {lab_pin.sym} 1940 4450 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 1900 4420 0 0 {name=l380 lab=p0_b}
C {lab_pin.sym} 1940 4420 0 0 {name=l381 lab=VSS}
T {drives 288 um of switch gate, about 0.5 pF} 1860 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 4420 0 0 {name=Pp02
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
as=19.44e-12 ad=18.24e-12 ps=113.7u pd=105.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 4450 0 0 {name=l384 lab=P0}
C {lab_pin.sym} 2260 4390 0 0 {name=l385 lab=VDD}
C {lab_pin.sym} 2220 4420 0 0 {name=l386 lab=p0_b}
C {lab_pin.sym} 2260 4420 0 0 {name=l387 lab=VDD}
T {drives 288 um of switch gate, about 0.5 pF} 2180 4470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4680 0 0 {name=Cp0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4650 0 0 {name=l390 lab=p0_b}
C {lab_pin.sym} 0 4710 0 0 {name=l391 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 4680 0 0 {name=Cnp0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 4650 0 0 {name=l393 lab=p0_n}
C {lab_pin.sym} 320 4710 0 0 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4680 0 0 {name=Pp90a
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 4710 0 0 {name=l396 lab=p90_n}
C {lab_pin.sym} 660 4650 0 0 {name=l397 lab=p_p90}
C {lab_pin.sym} 620 4680 0 0 {name=l398 lab=ui}
C {lab_pin.sym} 660 4680 0 0 {name=l399 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 580 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4680 0 0 {name=Pp90b
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 4710 0 0 {name=l402 lab=p_p90}
C {lab_pin.sym} 980 4650 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 940 4680 0 0 {name=l404 lab=ur}
C {lab_pin.sym} 980 4680 0 0 {name=l405 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 900 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4680 0 0 {name=Np90a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4650 0 0 {name=l408 lab=p90_n}
C {lab_pin.sym} 1300 4710 0 0 {name=l409 lab=VSS}
C {lab_pin.sym} 1260 4680 0 0 {name=l410 lab=ui}
C {lab_pin.sym} 1300 4680 0 0 {name=l411 lab=VSS}
T {fanout about 7 into the first inverter} 1220 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4680 0 0 {name=Np90b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4650 0 0 {name=l414 lab=p90_n}
C {lab_pin.sym} 1620 4710 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 1580 4680 0 0 {name=l416 lab=ur}
C {lab_pin.sym} 1620 4680 0 0 {name=l417 lab=VSS}
T {fanout about 7 into the first inverter} 1540 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4680 0 0 {name=Np901
l=0.13u
w=5.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.955e-12 ad=1.093e-12 ps=12.86u pd=6.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 4650 0 0 {name=l420 lab=p90_b}
C {lab_pin.sym} 1940 4710 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 1900 4680 0 0 {name=l422 lab=p90_n}
C {lab_pin.sym} 1940 4680 0 0 {name=l423 lab=VSS}
T {weak NMOS delays each rise, sets the phase gap} 1860 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 4680 0 0 {name=Pp901
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 4710 0 0 {name=l426 lab=p90_b}
C {lab_pin.sym} 2260 4650 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 2220 4680 0 0 {name=l428 lab=p90_n}
C {lab_pin.sym} 2260 4680 0 0 {name=l429 lab=VDD}
T {fast fall, fanout 6 into the driver} 2180 4730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4940 0 0 {name=Np902
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.32e-12 ad=9.12e-12 ps=61.16u pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 4910 0 0 {name=l432 lab=P90}
C {lab_pin.sym} 20 4970 0 0 {name=l433 lab=VSS}
C {lab_pin.sym} -20 4940 0 0 {name=l434 lab=p90_b}
C {lab_pin.sym} 20 4940 0 0 {name=l435 lab=VSS}
T {drives 288 um of switch gate, about 0.5 pF} -60 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4940 0 0 {name=Pp902
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
as=19.44e-12 ad=18.24e-12 ps=113.7u pd=105.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 4970 0 0 {name=l438 lab=P90}
C {lab_pin.sym} 340 4910 0 0 {name=l439 lab=VDD}
C {lab_pin.sym} 300 4940 0 0 {name=l440 lab=p90_b}
C {lab_pin.sym} 340 4940 0 0 {name=l441 lab=VDD}
T {drives 288 um of switch gate, about 0.5 pF} 260 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 4940 0 0 {name=Cp90 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 4910 0 0 {name=l444 lab=p90_b}
C {lab_pin.sym} 640 4970 0 0 {name=l445 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 4940 0 0 {name=Cnp90 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 4910 0 0 {name=l447 lab=p90_n}
C {lab_pin.sym} 960 4970 0 0 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 4940 0 0 {name=Pp180a
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 4970 0 0 {name=l450 lab=p180_n}
C {lab_pin.sym} 1300 4910 0 0 {name=l451 lab=p_p180}
C {lab_pin.sym} 1260 4940 0 0 {name=l452 lab=ur}
C {lab_pin.sym} 1300 4940 0 0 {name=l453 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 1220 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4940 0 0 {name=Pp180b
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 4970 0 0 {name=l456 lab=p_p180}
C {lab_pin.sym} 1620 4910 0 0 {name=l457 lab=VDD}
C {lab_pin.sym} 1580 4940 0 0 {name=l458 lab=uj}
C {lab_pin.sym} 1620 4940 0 0 {name=l459 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 1540 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4940 0 0 {name=Np180a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 4910 0 0 {name=l462 lab=p180_n}
C {lab_pin.sym} 1940 4970 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 1900 4940 0 0 {name=l464 lab=ur}
C {lab_pin.sym} 1940 4940 0 0 {name=l465 lab=VSS}
T {fanout about 7 into the first inverter} 1860 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4940 0 0 {name=Np180b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 4910 0 0 {name=l468 lab=p180_n}
C {lab_pin.sym} 2260 4970 0 0 {name=l469 lab=VSS}
C {lab_pin.sym} 2220 4940 0 0 {name=l470 lab=uj}
C {lab_pin.sym} 2260 4940 0 0 {name=l471 lab=VSS}
T {fanout about 7 into the first inverter} 2180 4990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=Np1801
l=0.13u
w=5.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.955e-12 ad=1.093e-12 ps=12.86u pd=6.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5170 0 0 {name=l474 lab=p180_b}
C {lab_pin.sym} 20 5230 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} -20 5200 0 0 {name=l476 lab=p180_n}
C {lab_pin.sym} 20 5200 0 0 {name=l477 lab=VSS}
T {weak NMOS delays each rise, sets the phase gap} -60 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 5200 0 0 {name=Pp1801
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 5230 0 0 {name=l480 lab=p180_b}
C {lab_pin.sym} 340 5170 0 0 {name=l481 lab=VDD}
C {lab_pin.sym} 300 5200 0 0 {name=l482 lab=p180_n}
C {lab_pin.sym} 340 5200 0 0 {name=l483 lab=VDD}
T {fast fall, fanout 6 into the driver} 260 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5200 0 0 {name=Np1802
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.32e-12 ad=9.12e-12 ps=61.16u pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 5170 0 0 {name=l486 lab=P180}
C {lab_pin.sym} 660 5230 0 0 {name=l487 lab=VSS}
C {lab_pin.sym} 620 5200 0 0 {name=l488 lab=p180_b}
C {lab_pin.sym} 660 5200 0 0 {name=l489 lab=VSS}
T {drives 288 um of switch gate, about 0.5 pF} 580 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5200 0 0 {name=Pp1802
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
as=19.44e-12 ad=18.24e-12 ps=113.7u pd=105.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 5230 0 0 {name=l492 lab=P180}
C {lab_pin.sym} 980 5170 0 0 {name=l493 lab=VDD}
C {lab_pin.sym} 940 5200 0 0 {name=l494 lab=p180_b}
C {lab_pin.sym} 980 5200 0 0 {name=l495 lab=VDD}
T {drives 288 um of switch gate, about 0.5 pF} 900 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 5200 0 0 {name=Cp180 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 5170 0 0 {name=l498 lab=p180_b}
C {lab_pin.sym} 1280 5230 0 0 {name=l499 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 5200 0 0 {name=Cnp180 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 5170 0 0 {name=l501 lab=p180_n}
C {lab_pin.sym} 1600 5230 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 5200 0 0 {name=Pp270a
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1940 5230 0 0 {name=l504 lab=p270_n}
C {lab_pin.sym} 1940 5170 0 0 {name=l505 lab=p_p270}
C {lab_pin.sym} 1900 5200 0 0 {name=l506 lab=uj}
C {lab_pin.sym} 1940 5200 0 0 {name=l507 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 1860 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 5200 0 0 {name=Pp270b
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 5230 0 0 {name=l510 lab=p_p270}
C {lab_pin.sym} 2260 5170 0 0 {name=l511 lab=VDD}
C {lab_pin.sym} 2220 5200 0 0 {name=l512 lab=uq}
C {lab_pin.sym} 2260 5200 0 0 {name=l513 lab=VDD}
T {stacked, wide to keep the rise short at slow_hot} 2180 5250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5460 0 0 {name=Np270a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 5430 0 0 {name=l516 lab=p270_n}
C {lab_pin.sym} 20 5490 0 0 {name=l517 lab=VSS}
C {lab_pin.sym} -20 5460 0 0 {name=l518 lab=uj}
C {lab_pin.sym} 20 5460 0 0 {name=l519 lab=VSS}
T {fanout about 7 into the first inverter} -60 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5460 0 0 {name=Np270b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 5430 0 0 {name=l522 lab=p270_n}
C {lab_pin.sym} 340 5490 0 0 {name=l523 lab=VSS}
C {lab_pin.sym} 300 5460 0 0 {name=l524 lab=uq}
C {lab_pin.sym} 340 5460 0 0 {name=l525 lab=VSS}
T {fanout about 7 into the first inverter} 260 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 5460 0 0 {name=Np2701
l=0.13u
w=5.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.955e-12 ad=1.093e-12 ps=12.86u pd=6.51u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 5430 0 0 {name=l528 lab=p270_b}
C {lab_pin.sym} 660 5490 0 0 {name=l529 lab=VSS}
C {lab_pin.sym} 620 5460 0 0 {name=l530 lab=p270_n}
C {lab_pin.sym} 660 5460 0 0 {name=l531 lab=VSS}
T {weak NMOS delays each rise, sets the phase gap} 580 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5460 0 0 {name=Pp2701
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.76e-12 ad=4.56e-12 ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 5490 0 0 {name=l534 lab=p270_b}
C {lab_pin.sym} 980 5430 0 0 {name=l535 lab=VDD}
C {lab_pin.sym} 940 5460 0 0 {name=l536 lab=p270_n}
C {lab_pin.sym} 980 5460 0 0 {name=l537 lab=VDD}
T {fast fall, fanout 6 into the driver} 900 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5460 0 0 {name=Np2702
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.32e-12 ad=9.12e-12 ps=61.16u pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1300 5430 0 0 {name=l540 lab=P270}
C {lab_pin.sym} 1300 5490 0 0 {name=l541 lab=VSS}
C {lab_pin.sym} 1260 5460 0 0 {name=l542 lab=p270_b}
C {lab_pin.sym} 1300 5460 0 0 {name=l543 lab=VSS}
T {drives 288 um of switch gate, about 0.5 pF} 1220 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5460 0 0 {name=Pp2702
l=0.13u
w=96u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
as=19.44e-12 ad=18.24e-12 ps=113.7u pd=105.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 5490 0 0 {name=l546 lab=P270}
C {lab_pin.sym} 1620 5430 0 0 {name=l547 lab=VDD}
C {lab_pin.sym} 1580 5460 0 0 {name=l548 lab=p270_b}
C {lab_pin.sym} 1620 5460 0 0 {name=l549 lab=VDD}
T {drives 288 um of switch gate, about 0.5 pF} 1540 5510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 5460 0 0 {name=Cp270 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 5430 0 0 {name=l552 lab=p270_b}
C {lab_pin.sym} 1920 5490 0 0 {name=l553 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 5460 0 0 {name=Cnp270 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 5430 0 0 {name=l555 lab=p270_n}
C {lab_pin.sym} 2240 5490 0 0 {name=l556 lab=VSS}
T {Estimated wiring} -60 5720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 5980 0 0 {name=CwI model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 5950 0 0 {name=l559 lab=I}
C {lab_pin.sym} 0 6010 0 0 {name=l560 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 5980 0 0 {name=CwIb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 5950 0 0 {name=l562 lab=Ib}
C {lab_pin.sym} 320 6010 0 0 {name=l563 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 5980 0 0 {name=CwQb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 5950 0 0 {name=l565 lab=Qb}
C {lab_pin.sym} 640 6010 0 0 {name=l566 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 5980 0 0 {name=CwQd model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 5950 0 0 {name=l568 lab=Qd}
C {lab_pin.sym} 960 6010 0 0 {name=l569 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 5980 0 0 {name=CwQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 5950 0 0 {name=l571 lab=Q}
C {lab_pin.sym} 1280 6010 0 0 {name=l572 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 5980 0 0 {name=Cwxi model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 5950 0 0 {name=l574 lab=xi}
C {lab_pin.sym} 1600 6010 0 0 {name=l575 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 5980 0 0 {name=Cwxj model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 5950 0 0 {name=l577 lab=xj}
C {lab_pin.sym} 1920 6010 0 0 {name=l578 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 5980 0 0 {name=Cwxq model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2240 5950 0 0 {name=l580 lab=xq}
C {lab_pin.sym} 2240 6010 0 0 {name=l581 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 6240 0 0 {name=Cwxr model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 6210 0 0 {name=l583 lab=xr}
C {lab_pin.sym} 0 6270 0 0 {name=l584 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 6240 0 0 {name=Cwui model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 6210 0 0 {name=l586 lab=ui}
C {lab_pin.sym} 320 6270 0 0 {name=l587 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 6240 0 0 {name=Cwuj model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 6210 0 0 {name=l589 lab=uj}
C {lab_pin.sym} 640 6270 0 0 {name=l590 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 6240 0 0 {name=Cwuq model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 6210 0 0 {name=l592 lab=uq}
C {lab_pin.sym} 960 6270 0 0 {name=l593 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 6240 0 0 {name=Cwur model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 6210 0 0 {name=l595 lab=ur}
C {lab_pin.sym} 1280 6270 0 0 {name=l596 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 6240 0 0 {name=Cwrst model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 6210 0 0 {name=l598 lab=rst}
C {lab_pin.sym} 1600 6270 0 0 {name=l599 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 6240 0 0 {name=CwCK model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1920 6210 0 0 {name=l601 lab=CK}
C {lab_pin.sym} 1920 6270 0 0 {name=l602 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 6240 0 0 {name=CwCKB model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2240 6210 0 0 {name=l604 lab=CKB}
C {lab_pin.sym} 2240 6270 0 0 {name=l605 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 6500 0 0 {name=CwRSTN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 6470 0 0 {name=l607 lab=RSTN}
C {lab_pin.sym} 0 6530 0 0 {name=l608 lab=VSS}
