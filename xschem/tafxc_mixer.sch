v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p0 lab=RFP}
C {iopin.sym} -200 140 0 0 {name=p1 lab=RFN}
C {ipin.sym} -200 180 0 0 {name=p2 lab=P0}
C {ipin.sym} -200 220 0 0 {name=p3 lab=P90}
C {ipin.sym} -200 260 0 0 {name=p4 lab=P180}
C {ipin.sym} -200 300 0 0 {name=p5 lab=P270}
C {iopin.sym} -200 340 0 0 {name=p6 lab=IP}
C {iopin.sym} -200 380 0 0 {name=p7 lab=IN}
C {iopin.sym} -200 420 0 0 {name=p8 lab=QP}
C {iopin.sym} -200 460 0 0 {name=p9 lab=QN}
C {iopin.sym} -200 500 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=RFP}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=P0}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=IP}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=VSS}
T {below 30 ohm at slow_cold} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=M2 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 480 170 0 0 {name=l15 lab=RFN}
C {lab_pin.sym} 440 200 0 0 {name=l16 lab=P0}
C {lab_pin.sym} 480 230 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=M3 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 740 170 0 0 {name=l19 lab=RFP}
C {lab_pin.sym} 700 200 0 0 {name=l20 lab=P90}
C {lab_pin.sym} 740 230 0 0 {name=l21 lab=QP}
C {lab_pin.sym} 740 200 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=M4 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 170 0 0 {name=l23 lab=RFN}
C {lab_pin.sym} 960 200 0 0 {name=l24 lab=P90}
C {lab_pin.sym} 1000 230 0 0 {name=l25 lab=QN}
C {lab_pin.sym} 1000 200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M5 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 170 0 0 {name=l27 lab=RFP}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=P180}
C {lab_pin.sym} 1260 230 0 0 {name=l29 lab=IN}
C {lab_pin.sym} 1260 200 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 0 {name=l31 lab=RFN}
C {lab_pin.sym} 1480 200 0 0 {name=l32 lab=P180}
C {lab_pin.sym} 1520 230 0 0 {name=l33 lab=IP}
C {lab_pin.sym} 1520 200 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=M7 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 170 0 0 {name=l35 lab=RFP}
C {lab_pin.sym} 1740 200 0 0 {name=l36 lab=P270}
C {lab_pin.sym} 1780 230 0 0 {name=l37 lab=QN}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M8 l=0.13u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=2.796e-11 ad=2.736e-11 ps=0.000176 pd=0.0001714
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 170 0 0 {name=l39 lab=RFN}
C {lab_pin.sym} 2000 200 0 0 {name=l40 lab=P270}
C {lab_pin.sym} 2040 230 0 0 {name=l41 lab=QP}
C {lab_pin.sym} 2040 200 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 420 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 390 0 0 {name=l43 lab=RFP}
C {lab_pin.sym} 200 450 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 420 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 390 0 0 {name=l45 lab=RFN}
C {lab_pin.sym} 460 450 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 420 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 390 0 0 {name=l47 lab=IP}
C {lab_pin.sym} 720 450 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 420 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 390 0 0 {name=l49 lab=IN}
C {lab_pin.sym} 980 450 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 420 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 390 0 0 {name=l51 lab=QP}
C {lab_pin.sym} 1240 450 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 420 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 390 0 0 {name=l53 lab=QN}
C {lab_pin.sym} 1500 450 0 0 {name=l54 lab=VSS}
