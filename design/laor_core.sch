v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_core   cascoded common-source core, PMOS canceller
--------------------------------------------------------------------} -700 -1700 0 0 0.4 0.4 {}
T {ports} -700 -1350 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -600 -1280 0 1 {name=p1 lab=G}
C {iopin.sym} -600 -1240 0 1 {name=p2 lab=PG}
C {iopin.sym} -600 -1200 0 1 {name=p3 lab=OUT}
C {iopin.sym} -600 -1160 0 1 {name=p4 lab=VDD}
C {iopin.sym} -600 -1120 0 1 {name=p5 lab=VSS}
T {----------------------------------------
gain devices
----------------------------------------} 0 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 -1100 0 0 {name=MC1
l=0.13u
w=100u
ng=50
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -1130 120 -1170 {lab=OUT}
C {lab_pin.sym} 120 -1170 0 1 {name=l100 sig_type=std_logic lab=OUT}
N 80 -1100 60 -1100 {lab=VDD}
C {lab_pin.sym} 60 -1100 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 120 -1070 120 -1030 {lab=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l102 sig_type=std_logic lab=X}
N 120 -1100 200 -1100 {lab=VSS}
C {lab_pin.sym} 200 -1100 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 350 -1100 0 0 {name=MC2
l=0.13u
w=100u
ng=50
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -1130 370 -1170 {lab=OUT}
C {lab_pin.sym} 370 -1170 0 1 {name=l104 sig_type=std_logic lab=OUT}
N 330 -1100 310 -1100 {lab=VDD}
C {lab_pin.sym} 310 -1100 0 0 {name=l105 sig_type=std_logic lab=VDD}
N 370 -1070 370 -1030 {lab=X}
C {lab_pin.sym} 370 -1030 0 1 {name=l106 sig_type=std_logic lab=X}
N 370 -1100 450 -1100 {lab=VSS}
C {lab_pin.sym} 450 -1100 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -1100 0 0 {name=MC3
l=0.13u
w=100u
ng=50
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -1130 620 -1170 {lab=OUT}
C {lab_pin.sym} 620 -1170 0 1 {name=l108 sig_type=std_logic lab=OUT}
N 580 -1100 560 -1100 {lab=VDD}
C {lab_pin.sym} 560 -1100 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 620 -1070 620 -1030 {lab=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l110 sig_type=std_logic lab=X}
N 620 -1100 700 -1100 {lab=VSS}
C {lab_pin.sym} 700 -1100 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 850 -1100 0 0 {name=MC4
l=0.13u
w=100u
ng=50
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 870 -1130 870 -1170 {lab=OUT}
C {lab_pin.sym} 870 -1170 0 1 {name=l112 sig_type=std_logic lab=OUT}
N 830 -1100 810 -1100 {lab=VDD}
C {lab_pin.sym} 810 -1100 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 870 -1070 870 -1030 {lab=X}
C {lab_pin.sym} 870 -1030 0 1 {name=l114 sig_type=std_logic lab=X}
N 870 -1100 950 -1100 {lab=VSS}
C {lab_pin.sym} 950 -1100 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 -1100 0 0 {name=MC5
l=0.13u
w=100u
ng=50
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -1130 1120 -1170 {lab=OUT}
C {lab_pin.sym} 1120 -1170 0 1 {name=l116 sig_type=std_logic lab=OUT}
N 1080 -1100 1060 -1100 {lab=VDD}
C {lab_pin.sym} 1060 -1100 0 0 {name=l117 sig_type=std_logic lab=VDD}
N 1120 -1070 1120 -1030 {lab=X}
C {lab_pin.sym} 1120 -1030 0 1 {name=l118 sig_type=std_logic lab=X}
N 1120 -1100 1200 -1100 {lab=VSS}
C {lab_pin.sym} 1200 -1100 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {cascode, five cells of 100u in parallel; isolates OUT from G,
without it Cgd of the core gives K < 1 near 0.8 GHz} 1350 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 -800 0 0 {name=MN1
l=0.13u
w=200u
ng=100
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -830 120 -870 {lab=X}
C {lab_pin.sym} 120 -870 0 1 {name=l120 sig_type=std_logic lab=X}
N 80 -800 60 -800 {lab=G}
C {lab_pin.sym} 60 -800 0 0 {name=l121 sig_type=std_logic lab=G}
N 120 -770 120 -730 {lab=VSS}
C {lab_pin.sym} 120 -730 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 120 -800 200 -800 {lab=VSS}
C {lab_pin.sym} 200 -800 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 350 -800 0 0 {name=MN2
l=0.13u
w=200u
ng=100
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 370 -830 370 -870 {lab=X}
C {lab_pin.sym} 370 -870 0 1 {name=l124 sig_type=std_logic lab=X}
N 330 -800 310 -800 {lab=G}
C {lab_pin.sym} 310 -800 0 0 {name=l125 sig_type=std_logic lab=G}
N 370 -770 370 -730 {lab=VSS}
C {lab_pin.sym} 370 -730 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 370 -800 450 -800 {lab=VSS}
C {lab_pin.sym} 450 -800 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -800 0 0 {name=MN3
l=0.13u
w=200u
ng=100
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -830 620 -870 {lab=X}
C {lab_pin.sym} 620 -870 0 1 {name=l128 sig_type=std_logic lab=X}
N 580 -800 560 -800 {lab=G}
C {lab_pin.sym} 560 -800 0 0 {name=l129 sig_type=std_logic lab=G}
N 620 -770 620 -730 {lab=VSS}
C {lab_pin.sym} 620 -730 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 620 -800 700 -800 {lab=VSS}
C {lab_pin.sym} 700 -800 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 850 -800 0 0 {name=MN4
l=0.13u
w=200u
ng=100
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 870 -830 870 -870 {lab=X}
C {lab_pin.sym} 870 -870 0 1 {name=l132 sig_type=std_logic lab=X}
N 830 -800 810 -800 {lab=G}
C {lab_pin.sym} 810 -800 0 0 {name=l133 sig_type=std_logic lab=G}
N 870 -770 870 -730 {lab=VSS}
C {lab_pin.sym} 870 -730 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 870 -800 950 -800 {lab=VSS}
C {lab_pin.sym} 950 -800 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1100 -800 0 0 {name=MN5
l=0.13u
w=200u
ng=100
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -830 1120 -870 {lab=X}
C {lab_pin.sym} 1120 -870 0 1 {name=l136 sig_type=std_logic lab=X}
N 1080 -800 1060 -800 {lab=G}
C {lab_pin.sym} 1060 -800 0 0 {name=l137 sig_type=std_logic lab=G}
N 1120 -770 1120 -730 {lab=VSS}
C {lab_pin.sym} 1120 -730 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 1120 -800 1200 -800 {lab=VSS}
C {lab_pin.sym} 1200 -800 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {core, five cells of 200u (2 um fingers) in parallel; about 3 mA
at gm/ID near 17 /V, weak-inversion side of its gm3 null.
Each kit RF cell carries about 40 ohm of gate contact resistance
whatever its finger count, so five cells cut that noise fivefold} 1350 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 100 -500 0 0 {name=MP
l=0.13u
w=8u
ng=4
m=1
rfmode=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -470 120 -430 {lab=VSS}
C {lab_pin.sym} 120 -430 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 80 -500 60 -500 {lab=PG}
C {lab_pin.sym} 60 -500 0 0 {name=l15 sig_type=std_logic lab=PG}
N 120 -530 120 -570 {lab=OUT}
C {lab_pin.sym} 120 -570 0 1 {name=l16 sig_type=std_logic lab=OUT}
N 120 -500 200 -500 {lab=OUT}
C {lab_pin.sym} 200 -500 0 1 {name=l17 sig_type=std_logic lab=OUT}
T {about 23 uA, moderate inversion (gm/ID near 16 /V);
its cubic term cancels the NMOS cubic term} 290 -530 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
coupling and decoupling
----------------------------------------} 2600 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2700 -1100 0 0 {name=CC
model=cap_cmim
w=12.86u
l=12.86u
m=1
spiceprefix=X
}
N 2700 -1130 2700 -1150 {lab=G}
C {lab_pin.sym} 2700 -1150 0 1 {name=l18 sig_type=std_logic lab=G}
N 2700 -1070 2700 -1050 {lab=PG}
C {lab_pin.sym} 2700 -1050 0 1 {name=l19 sig_type=std_logic lab=PG}
T {250 fF; with CB and the PMOS Cgs sets
the PMOS drive, sized from two-tone runs} 2890 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2700 -800 0 0 {name=CB
model=cap_cmim
w=3.11u
l=3.11u
m=1
spiceprefix=X
}
N 2700 -830 2700 -850 {lab=PG}
C {lab_pin.sym} 2700 -850 0 1 {name=l20 sig_type=std_logic lab=PG}
N 2700 -770 2700 -750 {lab=OUT}
C {lab_pin.sym} 2700 -750 0 1 {name=l21 sig_type=std_logic lab=OUT}
T {15 fF; bootstraps PG to OUT} 2890 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2700 -500 0 0 {name=CD
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
N 2700 -530 2700 -550 {lab=VDD}
C {lab_pin.sym} 2700 -550 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 2700 -470 2700 -450 {lab=VSS}
C {lab_pin.sym} 2700 -450 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {2.0 pF; holds the cascode gate
at AC ground} 2890 -530 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
wire loads
----------------------------------------} 3600 -1400 0 0 0.3 0.3 {layer=4}
T {Cwire_* are estimates until the cell is drawn.} 3500 -1290 0 0 0.25 0.25 {layer=8}
C {capa.sym} 3700 -1100 0 0 {name=Cwire_G
value=5f
m=1
}
N 3700 -1130 3700 -1150 {lab=G}
C {lab_pin.sym} 3700 -1150 0 1 {name=l24 sig_type=std_logic lab=G}
N 3700 -1070 3700 -1050 {lab=VSS}
C {lab_pin.sym} 3700 -1050 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {estimate} 3890 -1130 0 0 0.25 0.25 {layer=8}
C {capa.sym} 3700 -800 0 0 {name=Cwire_X
value=3f
m=1
}
N 3700 -830 3700 -850 {lab=X}
C {lab_pin.sym} 3700 -850 0 1 {name=l26 sig_type=std_logic lab=X}
N 3700 -770 3700 -750 {lab=VSS}
C {lab_pin.sym} 3700 -750 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {estimate} 3890 -830 0 0 0.25 0.25 {layer=8}
C {capa.sym} 3700 -500 0 0 {name=Cwire_OUT
value=5f
m=1
}
N 3700 -530 3700 -550 {lab=OUT}
C {lab_pin.sym} 3700 -550 0 1 {name=l28 sig_type=std_logic lab=OUT}
N 3700 -470 3700 -450 {lab=VSS}
C {lab_pin.sym} 3700 -450 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {estimate} 3890 -530 0 0 0.25 0.25 {layer=8}
C {capa.sym} 3700 -200 0 0 {name=Cwire_PG
value=2f
m=1
}
N 3700 -230 3700 -250 {lab=PG}
C {lab_pin.sym} 3700 -250 0 1 {name=l30 sig_type=std_logic lab=PG}
N 3700 -170 3700 -150 {lab=VSS}
C {lab_pin.sym} 3700 -150 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {estimate} 3890 -230 0 0 0.25 0.25 {layer=8}
