v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ITIA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB
l=0.3u
w=16u
ng=2
m=1
as=5.44p
ad=3.04p
ps=33.36u
pd=16.76u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=ITIA}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=ITIA}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {ITIA diode, 50 uA} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -400 0 0 {name=MPT
l=0.3u
w=128u
ng=16
m=1
as=26.72p
ad=24.32p
ps=150.7u
pd=134.1u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 280 -370 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 -430 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 240 -400 0 0 {name=l7 lab=ITIA}
C {lab_pin.sym} 280 -400 0 0 {name=l8 lab=VDD}
T {tail 8x ITIA, 0.22 V left at slow_cold} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MPR
l=0.3u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 540 -370 0 0 {name=l9 lab=VREF}
C {lab_pin.sym} 540 -430 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 500 -400 0 0 {name=l11 lab=ITIA}
C {lab_pin.sym} 540 -400 0 0 {name=l12 lab=VDD}
T {vref current 25 uA} 560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=MPN
l=0.3u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 800 -370 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 800 -430 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 760 -400 0 0 {name=l15 lab=ITIA}
C {lab_pin.sym} 800 -400 0 0 {name=l16 lab=VDD}
T {cmfb bias 25 uA} 820 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=MP1
l=0.5u
w=200u
ng=20
m=1
as=41p
ad=38p
ps=228.2u
pd=207.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1060 -370 0 0 {name=l17 lab=X1}
C {lab_pin.sym} 1060 -430 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} 1020 -400 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 1060 -400 0 0 {name=l20 lab=VDD}
T {gm 2.75 mS at 1 uA/um, long L for 1/f} 1080 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MP2
l=0.5u
w=200u
ng=20
m=1
as=41p
ad=38p
ps=228.2u
pd=207.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -370 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 1320 -430 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 1280 -400 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 1320 -400 0 0 {name=l24 lab=VDD}
T {matches MP1} 1340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN1
l=0.2u
w=60u
ng=6
m=1
as=14.4p
ad=11.4p
ps=82.88u
pd=62.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 -210 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 20 -150 0 0 {name=l26 lab=S1}
C {lab_pin.sym} -20 -180 0 0 {name=l27 lab=NG}
C {lab_pin.sym} 20 -180 0 0 {name=l28 lab=VSS}
T {stage-1 load, degenerated for noise} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -180 0 0 {name=MN2
l=0.2u
w=60u
ng=6
m=1
as=14.4p
ad=11.4p
ps=82.88u
pd=62.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 280 -210 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=S2}
C {lab_pin.sym} 240 -180 0 0 {name=l31 lab=NG}
C {lab_pin.sym} 280 -180 0 0 {name=l32 lab=VSS}
T {matches MN1} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -180 0 0 {name=MN3
l=0.2u
w=56u
ng=6
m=1
as=13.44p
ad=10.64p
ps=77.55u
pd=58.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 540 -210 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 540 -150 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 500 -180 0 0 {name=l35 lab=X1}
C {lab_pin.sym} 540 -180 0 0 {name=l36 lab=VSS}
T {0.51 mA, gm 6.7 mS, sets p2} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -180 0 0 {name=MN4
l=0.2u
w=56u
ng=6
m=1
as=13.44p
ad=10.64p
ps=77.55u
pd=58.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 800 -210 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 800 -150 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 760 -180 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 800 -180 0 0 {name=l40 lab=VSS}
T {matches MN3} 820 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=MP5
l=0.2u
w=144u
ng=12
m=1
as=30.96p
ad=27.36p
ps=173.2u
pd=148.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1060 -150 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 1060 -210 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -180 0 0 {name=l43 lab=CMC}
C {lab_pin.sym} 1060 -180 0 0 {name=l44 lab=VDD}
T {0.66 mA, all of it under cmfb} 1080 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=MP6
l=0.2u
w=144u
ng=12
m=1
as=30.96p
ad=27.36p
ps=173.2u
pd=148.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 -150 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 1320 -210 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1280 -180 0 0 {name=l47 lab=CMC}
C {lab_pin.sym} 1320 -180 0 0 {name=l48 lab=VDD}
T {0.66 mA, all of it under cmfb} 1340 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN5
l=0.5u
w=48u
ng=4
m=1
as=12.72p
ad=9.12p
ps=74.12u
pd=49.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 20 10 0 0 {name=l49 lab=CMD}
C {lab_pin.sym} 20 70 0 0 {name=l50 lab=TE}
C {lab_pin.sym} -20 40 0 0 {name=l51 lab=CMS}
C {lab_pin.sym} 20 40 0 0 {name=l52 lab=VSS}
T {weak inv., source 0.2 V below 0.5 V} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MN6
l=0.5u
w=48u
ng=4
m=1
as=12.72p
ad=9.12p
ps=74.12u
pd=49.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 280 10 0 0 {name=l53 lab=CMC}
C {lab_pin.sym} 280 70 0 0 {name=l54 lab=TE}
C {lab_pin.sym} 240 40 0 0 {name=l55 lab=VREFF}
C {lab_pin.sym} 280 40 0 0 {name=l56 lab=VSS}
T {weak inv., matches MN5} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 40 0 0 {name=MPD1
l=0.2u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 540 70 0 0 {name=l57 lab=CMD}
C {lab_pin.sym} 540 10 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 500 40 0 0 {name=l59 lab=CMD}
C {lab_pin.sym} 540 40 0 0 {name=l60 lab=VDD}
T {dummy diode, balance} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 40 0 0 {name=MPD2
l=0.2u
w=8u
ng=1
m=1
as=2.72p
ad=2.72p
ps=16.68u
pd=16.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 800 70 0 0 {name=l61 lab=CMC}
C {lab_pin.sym} 800 10 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 760 40 0 0 {name=l63 lab=CMC}
C {lab_pin.sym} 800 40 0 0 {name=l64 lab=VDD}
T {1:18 into MP5/MP6} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 40 0 0 {name=MN7
l=0.5u
w=64u
ng=8
m=1
as=14.56p
ad=12.16p
ps=83.64u
pd=67.04u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1060 10 0 0 {name=l65 lab=TE}
C {lab_pin.sym} 1060 70 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1020 40 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 1060 40 0 0 {name=l68 lab=VSS}
T {cmfb tail 72 uA} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 40 0 0 {name=MNB
l=0.5u
w=20u
ng=2
m=1
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1320 10 0 0 {name=l69 lab=NB}
C {lab_pin.sym} 1320 70 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1280 40 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 1320 40 0 0 {name=l72 lab=VSS}
T {nmos bias diode} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RL1
w=1u
l=77.11u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 450 0 0 {name=l73 lab=X1}
C {lab_pin.sym} 0 510 0 0 {name=l74 lab=NG}
T {sets stage-1 cm, 20000 ohm} 20 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RL2
w=1u
l=77.11u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 450 0 0 {name=l75 lab=X2}
C {lab_pin.sym} 200 510 0 0 {name=l76 lab=NG}
T {sets stage-1 cm, 20000 ohm} 220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=RD1
w=2u
l=2.04u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 450 0 0 {name=l77 lab=S1}
C {lab_pin.sym} 400 510 0 0 {name=l78 lab=VSS}
T {cuts MN1 noise, sets MN3 gate 57 mV up, 300 ohm} 420 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RD2
w=2u
l=2.04u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 450 0 0 {name=l79 lab=S2}
C {lab_pin.sym} 600 510 0 0 {name=l80 lab=VSS}
T {cuts MN2 noise, 300 ohm} 620 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 480 0 0 {name=RZ1
w=1u
l=3.21u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 450 0 0 {name=l81 lab=X1}
C {lab_pin.sym} 800 510 0 0 {name=l82 lab=Z1}
T {nulling zero, 900 ohm} 820 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=RZ2
w=1u
l=3.21u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 450 0 0 {name=l83 lab=X2}
C {lab_pin.sym} 1000 510 0 0 {name=l84 lab=Z2}
T {nulling zero, 900 ohm} 1020 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=RF1
w=2u
l=8.22u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 450 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 1200 510 0 0 {name=l86 lab=INP}
T {Rf, 1100 ohm} 1220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=RF2
w=2u
l=8.22u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 450 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 1400 510 0 0 {name=l88 lab=INN}
T {Rf, 1100 ohm} 1420 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RI1
w=2u
l=19.02u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 650 0 0 {name=l89 lab=INP}
C {lab_pin.sym} 0 710 0 0 {name=l90 lab=VSS}
T {input cm 0.35 V, 2500 ohm} 20 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 680 0 0 {name=RI2
w=2u
l=19.02u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 650 0 0 {name=l91 lab=INN}
C {lab_pin.sym} 200 710 0 0 {name=l92 lab=VSS}
T {input cm 0.35 V, 2500 ohm} 220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 680 0 0 {name=RS1
w=1u
l=38.42u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 650 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 400 710 0 0 {name=l94 lab=CMS}
T {cm sense, 10000 ohm} 420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 680 0 0 {name=RS2
w=1u
l=38.42u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 650 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} 600 710 0 0 {name=l96 lab=CMS}
T {cm sense, 10000 ohm} 620 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 680 0 0 {name=RR
w=1u
l=77.11u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 650 0 0 {name=l97 lab=VREF}
C {lab_pin.sym} 800 710 0 0 {name=l98 lab=VSS}
T {25 uA x 20k = 0.5 V, 20000 ohm} 820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CC1
model=cap_cmim
w=16.68u
l=16.68u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 850 0 0 {name=l99 lab=Z1}
C {lab_pin.sym} 0 910 0 0 {name=l100 lab=OUTP}
T {Miller, 0.42 pF} 20 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 880 0 0 {name=CC2
model=cap_cmim
w=16.68u
l=16.68u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 850 0 0 {name=l101 lab=Z2}
C {lab_pin.sym} 200 910 0 0 {name=l102 lab=OUTN}
T {Miller, 0.42 pF} 220 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 880 0 0 {name=CF1
model=cap_cmim
w=48.94u
l=48.94u
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 850 0 0 {name=l103 lab=INP}
C {lab_pin.sym} 400 910 0 0 {name=l104 lab=OUTN}
T {Cf, 40 MHz pole, 3.6 pF} 420 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=CF2
model=cap_cmim
w=48.94u
l=48.94u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 850 0 0 {name=l105 lab=INN}
C {lab_pin.sym} 600 910 0 0 {name=l106 lab=OUTP}
T {Cf, 40 MHz pole, 3.6 pF} 620 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 880 0 0 {name=CR
model=cap_cmim
w=19.95u
l=19.95u
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 850 0 0 {name=l107 lab=VREF}
C {lab_pin.sym} 800 910 0 0 {name=l108 lab=VSS}
T {vref filter, 0.6 pF} 820 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 880 0 0 {name=CS1
model=cap_cmim
w=14.09u
l=14.09u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 850 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 1000 910 0 0 {name=l110 lab=CMS}
T {sense lead, cm margin, 0.3 pF} 1020 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 880 0 0 {name=CS2
model=cap_cmim
w=14.09u
l=14.09u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 850 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 1200 910 0 0 {name=l112 lab=CMS}
T {sense lead, cm margin, 0.3 pF} 1220 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1080 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 0 1050 0 0 {name=l113 lab=X1}
C {lab_pin.sym} 0 1110 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1080 0 0 {name=CW2
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 160 1050 0 0 {name=l115 lab=X2}
C {lab_pin.sym} 160 1110 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1080 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 320 1050 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 320 1110 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1080 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 480 1050 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 480 1110 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1080 0 0 {name=CW5
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 640 1050 0 0 {name=l121 lab=INP}
C {lab_pin.sym} 640 1110 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1080 0 0 {name=CW6
model=cparasitic
C=15f
spiceprefix=X
}
C {lab_pin.sym} 800 1050 0 0 {name=l123 lab=INN}
C {lab_pin.sym} 800 1110 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1080 0 0 {name=CW7
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 960 1050 0 0 {name=l125 lab=TAIL}
C {lab_pin.sym} 960 1110 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1080 0 0 {name=CW8
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1120 1050 0 0 {name=l127 lab=CMC}
C {lab_pin.sym} 1120 1110 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 1080 0 0 {name=CW9
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1280 1050 0 0 {name=l129 lab=CMS}
C {lab_pin.sym} 1280 1110 0 0 {name=l130 lab=VSS}
T {wire loads, estimated} 0 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 680 0 0 {name=RRF
w=0.5u
l=386u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 650 0 0 {name=l900 lab=VREF}
C {lab_pin.sym} 1000 710 0 0 {name=l901 lab=VREFF}
T {200 kohm and 4 pF keep reference noise off the input common mode} 1040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 680 0 0 {name=CRF
model=cap_cmim
w=51.6e-6
l=51.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 650 0 0 {name=l902 lab=VREFF}
C {lab_pin.sym} 1200 710 0 0 {name=l903 lab=VSS}
