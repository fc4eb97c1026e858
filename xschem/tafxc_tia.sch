v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} 20 40 0 0 {name=p3 lab=INP}
C {ipin.sym} 20 640 0 0 {name=p4 lab=INN}
C {opin.sym} 1480 100 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1480 700 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=ITIA}
C {sg13g2_pr/cap_cmim.sym} 120 100 0 0 {name=CB1A
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
T {baseband capacitor, 70x70 um} 150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 100 0 0 {name=CB1B
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
T {second half, 7.4 pF each} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RI1
w=2u
l=17.73u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {input cm 0.35 V, 2.33 kohm} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=CWI1
model=cparasitic
C=15f
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 -100 0 0 {name=RF1
w=3u
l=14.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {Rf 1.3 kohm, centres the gain at slow_hot and fast_cold} 490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -100 0 0 {name=CF1
model=cap_cmim
w=45.2u
l=45.2u
m=1
spiceprefix=X}
T {Cf 3.1 pF, pole 40 MHz} 570 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 40 0 0 {name=MP1
l=0.4u
w=1200u
ng=60
m=1
as=234p
ad=228p
ps=1263u
pd=1223u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gm 11 mS at 0.57 mA, gm/ID 19} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 180 0 0 {name=MN1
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.27 mA, cm diode through RL} 670 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 180 0 0 {name=RB1
w=1u
l=5.53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {bleed 1.5 kohm, quieter than a wider load} 790 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 180 0 0 {name=RL1
w=1u
l=19.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {cm sense of the loads, 5.1 kohm} 870 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 180 0 0 {name=CWX1
model=cparasitic
C=10f
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 180 0 0 {name=RZ1
w=1u
l=1.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {nulling resistor, 380 ohm} 1030 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 240 0 0 {name=CC1
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
T {Miller 0.73 pF} 1090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 180 0 0 {name=MD1
l=0.5u
w=54u
ng=6
m=1
as=12.96p
ad=10.26p
ps=74.88u
pd=56.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2.7x the load, 0.8 mA} 1150 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 20 0 0 {name=MO1
l=0.2u
w=120u
ng=12
m=1
as=25.8p
ad=22.8p
ps=145.2u
pd=124.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {push-pull above 1 MHz, dc from cmfb} 1150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 20 0 0 {name=MF1
l=0.2u
w=56u
ng=4
m=1
as=14.84p
ad=10.64p
ps=86.12u
pd=57.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {direct cmfb path, keeps the cm loop fast} 1230 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CA1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {1.9 pF, couples X to the source gate} 1230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -100 0 0 {name=RG1
w=0.5u
l=194u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {100 kohm, cmfb into the source gate} 1310 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 180 0 0 {name=RS1
w=1u
l=38.42u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {cm sense 10 kohm} 1270 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 180 0 0 {name=CS1
model=cap_cmim
w=14.09u
l=14.09u
m=1
spiceprefix=X}
T {sense lead, cm loop zero} 1350 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 180 0 0 {name=CWO1
model=cparasitic
C=20f
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 700 0 0 {name=CB2A
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
T {baseband capacitor, 70x70 um} 150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 700 0 0 {name=CB2B
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X}
T {second half, 7.4 pF each} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 700 0 0 {name=RI2
w=2u
l=17.73u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {input cm 0.35 V, 2.33 kohm} 350 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CWI2
model=cparasitic
C=15f
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 460 500 0 0 {name=RF2
w=3u
l=14.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {Rf 1.3 kohm, centres the gain at slow_hot and fast_cold} 490 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 500 0 0 {name=CF2
model=cap_cmim
w=45.2u
l=45.2u
m=1
spiceprefix=X}
T {Cf 3.1 pF, pole 40 MHz} 570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 640 0 0 {name=MP2
l=0.4u
w=1200u
ng=60
m=1
as=234p
ad=228p
ps=1263u
pd=1223u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {gm 11 mS at 0.57 mA, gm/ID 19} 670 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=MN2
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {0.27 mA, cm diode through RL} 670 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 780 0 0 {name=RB2
w=1u
l=5.53u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {bleed 1.5 kohm, quieter than a wider load} 790 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 780 0 0 {name=RL2
w=1u
l=19.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {cm sense of the loads, 5.1 kohm} 870 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 920 780 0 0 {name=CWX2
model=cparasitic
C=10f
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 780 0 0 {name=RZ2
w=1u
l=1.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {nulling resistor, 380 ohm} 1030 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 840 0 0 {name=CC2
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
T {Miller 0.73 pF} 1090 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 780 0 0 {name=MD2
l=0.5u
w=54u
ng=6
m=1
as=12.96p
ad=10.26p
ps=74.88u
pd=56.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {2.7x the load, 0.8 mA} 1150 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MO2
l=0.2u
w=120u
ng=12
m=1
as=25.8p
ad=22.8p
ps=145.2u
pd=124.6u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {push-pull above 1 MHz, dc from cmfb} 1150 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 620 0 0 {name=MF2
l=0.2u
w=56u
ng=4
m=1
as=14.84p
ad=10.64p
ps=86.12u
pd=57.52u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {direct cmfb path, keeps the cm loop fast} 1230 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CA2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
T {1.9 pF, couples X to the source gate} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 500 0 0 {name=RG2
w=0.5u
l=194u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {100 kohm, cmfb into the source gate} 1310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 780 0 0 {name=RS2
w=1u
l=38.42u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {cm sense 10 kohm} 1270 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 780 0 0 {name=CS2
model=cap_cmim
w=14.09u
l=14.09u
m=1
spiceprefix=X}
T {sense lead, cm loop zero} 1350 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 780 0 0 {name=CWO2
model=cparasitic
C=20f
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1250 0 0 {name=MPB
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {ITIA diode, 50 uA} 130 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=MPT
l=0.3u
w=384u
ng=48
m=1
as=75.36p
ad=72.96p
ps=418.8u
pd=402.2u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {tail 24x ITIA, 1.2 mA} 670 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -300 0 0 {name=RTB
w=0.5u
l=194u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {100 kohm with CTB, 0.2 MHz} 490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -300 0 0 {name=CTB
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
T {8 pF, keeps the 24x diode noise off the tail} 570 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1250 0 0 {name=MPR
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference 25 uA} 290 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 1400 0 0 {name=RR
w=1u
l=77.11u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {25 uA x 20 kohm = 0.5 V} 310 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1400 0 0 {name=CR
model=cap_cmim
w=19.95u
l=19.95u
m=1
spiceprefix=X}
T {0.6 pF} 390 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 1400 0 0 {name=RRF
w=0.5u
l=386u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
T {200 kohm with 4 pF, 200 kHz} 490 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=CRF
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
T {keeps reference noise off the inputs} 590 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1250 0 0 {name=MPN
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {25 uA} 730 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1400 0 0 {name=MNB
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {nmos bias diode} 890 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1400 0 0 {name=MNT
l=0.5u
w=80u
ng=8
m=1
as=18.2p
ad=15.2p
ps=103.6u
pd=83.04u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cmfb tail 100 uA} 1050 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MNS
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sensed output cm} 1030 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1250 0 0 {name=MNR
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
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reference side} 1210 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1100 0 0 {name=MPD1
l=0.2u
w=12u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {dummy diode, balance} 1050 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPD2
l=0.2u
w=12u
ng=1
m=1
as=4.08p
ad=4.08p
ps=24.68u
pd=24.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {1:15 into MO and MF} 1230 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 -260 0 0 {name=CWT
model=cparasitic
C=10f
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1100 0 0 {name=CWC
model=cparasitic
C=5f
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1300 1250 0 0 {name=CWS
model=cparasitic
C=5f
spiceprefix=X}
N 120 70 120 40 {}
N 220 70 220 40 {}
N 320 70 320 40 {}
N 400 70 400 40 {}
N 460 -70 460 40 {}
N 540 -70 540 40 {}
N 620 40 600 40 {}
N 20 40 120 40 {}
N 120 40 220 40 {}
N 220 40 320 40 {}
N 320 40 400 40 {}
N 400 40 460 40 {}
N 460 40 540 40 {}
N 540 40 600 40 {}
N 660 70 660 120 {}
N 660 150 660 120 {}
N 760 150 760 120 {}
N 840 150 840 120 {}
N 920 150 920 120 {}
N 1000 150 1000 120 {}
N 1100 180 1080 180 {}
N 1080 180 1080 120 {}
N 660 120 760 120 {}
N 760 120 840 120 {}
N 840 120 920 120 {}
N 920 120 1000 120 {}
N 1000 120 1080 120 {}
N 660 10 700 10 {}
N 660 610 700 610 {}
N 660 -230 700 -230 {}
N 760 -290 700 -290 {}
N 700 -290 700 -230 {}
N 700 -230 700 10 {}
N 700 10 700 610 {}
N 1000 210 1000 300 {}
N 1060 270 1060 300 {}
N 1000 300 1060 300 {}
N 1060 210 1060 100 {}
N 1140 150 1140 100 {}
N 1140 50 1140 100 {}
N 1220 50 1220 100 {}
N 1240 150 1240 100 {}
N 1320 150 1320 100 {}
N 1400 150 1400 100 {}
N 1060 100 1140 100 {}
N 1140 100 1220 100 {}
N 1220 100 1240 100 {}
N 1240 100 1320 100 {}
N 1320 100 1400 100 {}
N 1400 100 1480 100 {}
N 120 670 120 640 {}
N 220 670 220 640 {}
N 320 670 320 640 {}
N 400 670 400 640 {}
N 460 530 460 640 {}
N 540 530 540 640 {}
N 620 640 600 640 {}
N 20 640 120 640 {}
N 120 640 220 640 {}
N 220 640 320 640 {}
N 320 640 400 640 {}
N 400 640 460 640 {}
N 460 640 540 640 {}
N 540 640 600 640 {}
N 660 670 660 720 {}
N 660 750 660 720 {}
N 760 750 760 720 {}
N 840 750 840 720 {}
N 920 750 920 720 {}
N 1000 750 1000 720 {}
N 1100 780 1080 780 {}
N 1080 780 1080 720 {}
N 660 720 760 720 {}
N 760 720 840 720 {}
N 840 720 920 720 {}
N 920 720 1000 720 {}
N 1000 720 1080 720 {}
N 1000 810 1000 900 {}
N 1060 870 1060 900 {}
N 1000 900 1060 900 {}
N 1060 810 1060 700 {}
N 1140 750 1140 700 {}
N 1140 650 1140 700 {}
N 1220 650 1220 700 {}
N 1240 750 1240 700 {}
N 1320 750 1320 700 {}
N 1400 750 1400 700 {}
N 1060 700 1140 700 {}
N 1140 700 1220 700 {}
N 1220 700 1240 700 {}
N 1240 700 1320 700 {}
N 1320 700 1400 700 {}
N 1400 700 1480 700 {}
C {lab_pin.sym} 120 130 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 400 130 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 660 210 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 660 180 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 760 210 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 920 210 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1140 210 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1140 180 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1400 210 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 730 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 220 730 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 320 730 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 400 730 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 660 810 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 660 780 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 760 810 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 920 810 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1140 810 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1140 780 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1400 810 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 280 1430 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 360 1430 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 560 1430 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 880 1430 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 880 1400 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1040 1430 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1040 1400 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 1250 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1200 1250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 760 -230 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1300 1130 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1300 1280 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 460 -130 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 540 -130 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 660 120 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 700 -290 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 660 40 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1140 -10 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1140 20 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 -10 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 20 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 660 640 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1140 590 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1140 620 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 590 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 620 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 120 1220 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 120 1250 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 660 -290 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 660 -260 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 540 -270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 280 1220 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 280 1250 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 720 1220 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 720 1250 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1040 1070 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1040 1100 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 1070 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1220 1100 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 620 180 0 0 {name=l62 lab=NG}
C {lab_pin.sym} 840 210 0 0 {name=l63 lab=NG}
C {lab_pin.sym} 620 780 0 0 {name=l64 lab=NG}
C {lab_pin.sym} 840 810 0 0 {name=l65 lab=NG}
C {lab_pin.sym} 1000 300 0 0 {name=l66 lab=Z1}
C {lab_pin.sym} 1100 20 0 0 {name=l67 lab=G1}
C {lab_pin.sym} 1200 -70 0 0 {name=l68 lab=G1}
C {lab_pin.sym} 1280 -70 0 0 {name=l69 lab=G1}
C {lab_pin.sym} 1180 20 0 0 {name=l70 lab=CMC}
C {lab_pin.sym} 1180 620 0 0 {name=l71 lab=CMC}
C {lab_pin.sym} 1200 1220 0 0 {name=l72 lab=CMC}
C {lab_pin.sym} 1220 1130 0 0 {name=l73 lab=CMC}
C {lab_pin.sym} 1180 1100 0 0 {name=l74 lab=CMC}
C {lab_pin.sym} 1300 1070 0 0 {name=l75 lab=CMC}
C {lab_pin.sym} 1200 -130 0 0 {name=l76 lab=X1}
C {lab_pin.sym} 1280 -130 0 0 {name=l77 lab=CMC}
C {lab_pin.sym} 1280 470 0 0 {name=l78 lab=CMC}
C {lab_pin.sym} 1240 210 0 0 {name=l79 lab=CMS}
C {lab_pin.sym} 1320 210 0 0 {name=l80 lab=CMS}
C {lab_pin.sym} 1240 810 0 0 {name=l81 lab=CMS}
C {lab_pin.sym} 1320 810 0 0 {name=l82 lab=CMS}
C {lab_pin.sym} 980 1250 0 0 {name=l83 lab=CMS}
C {lab_pin.sym} 1300 1220 0 0 {name=l84 lab=CMS}
C {lab_pin.sym} 460 470 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 540 470 0 0 {name=l86 lab=OUTP}
C {lab_pin.sym} 660 720 0 0 {name=l87 lab=X2}
C {lab_pin.sym} 1000 900 0 0 {name=l88 lab=Z2}
C {lab_pin.sym} 1100 620 0 0 {name=l89 lab=G2}
C {lab_pin.sym} 1200 530 0 0 {name=l90 lab=G2}
C {lab_pin.sym} 1280 530 0 0 {name=l91 lab=G2}
C {lab_pin.sym} 1200 470 0 0 {name=l92 lab=X2}
C {lab_pin.sym} 120 1280 0 0 {name=l93 lab=ITIA}
C {lab_pin.sym} 80 1250 0 0 {name=l94 lab=ITIA}
C {lab_pin.sym} 460 -330 0 0 {name=l95 lab=ITIA}
C {lab_pin.sym} 240 1250 0 0 {name=l96 lab=ITIA}
C {lab_pin.sym} 680 1250 0 0 {name=l97 lab=ITIA}
C {lab_pin.sym} 620 -260 0 0 {name=l98 lab=TB}
C {lab_pin.sym} 460 -270 0 0 {name=l99 lab=TB}
C {lab_pin.sym} 540 -330 0 0 {name=l100 lab=TB}
C {lab_pin.sym} 280 1280 0 0 {name=l101 lab=VREF}
C {lab_pin.sym} 280 1370 0 0 {name=l102 lab=VREF}
C {lab_pin.sym} 360 1370 0 0 {name=l103 lab=VREF}
C {lab_pin.sym} 460 1370 0 0 {name=l104 lab=VREF}
C {lab_pin.sym} 460 1430 0 0 {name=l105 lab=VREFF}
C {lab_pin.sym} 560 1370 0 0 {name=l106 lab=VREFF}
C {lab_pin.sym} 1160 1250 0 0 {name=l107 lab=VREFF}
C {lab_pin.sym} 720 1280 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 880 1370 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 840 1400 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 1000 1400 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 1040 1370 0 0 {name=l112 lab=TE}
C {lab_pin.sym} 1020 1280 0 0 {name=l113 lab=TE}
C {lab_pin.sym} 1200 1280 0 0 {name=l114 lab=TE}
C {lab_pin.sym} 1020 1220 0 0 {name=l115 lab=CMD}
C {lab_pin.sym} 1040 1130 0 0 {name=l116 lab=CMD}
C {lab_pin.sym} 1000 1100 0 0 {name=l117 lab=CMD}
T {Baseband capacitors to VSS take the common-mode RF current as well, because the two LNTA halves carry unequal currents.} 0 -420 0 0 0.2 0.2 {}
T {bias and output common-mode loop} 0 1000 0 0 0.2 0.2 {}
