v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_pbias   core PMOS gate bias from a drain-held replica
--------------------------------------------------------------------} -700 -1700 0 0 0.4 0.4 {}
T {ports} -700 -1350 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -600 -1280 0 1 {name=p1 lab=PREF}
C {iopin.sym} -600 -1240 0 1 {name=p2 lab=OUT}
C {iopin.sym} -600 -1220 0 1 {name=p9 lab=PG}
C {iopin.sym} -600 -1200 0 1 {name=p3 lab=TRIM2}
C {iopin.sym} -600 -1160 0 1 {name=p4 lab=TRIM1}
C {iopin.sym} -600 -1120 0 1 {name=p5 lab=TRIM0}
C {iopin.sym} -600 -1080 0 1 {name=p6 lab=ENB}
C {iopin.sym} -600 -1060 0 1 {name=p10 lab=CANCELB}
C {iopin.sym} -600 -1040 0 1 {name=p7 lab=VDD}
C {iopin.sym} -600 -1000 0 1 {name=p8 lab=VSS}
T {----------------------------------------
replica and feed
----------------------------------------} 0 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 100 -1100 0 0 {name=RSOURCE
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -1130 100 -1150 {lab=OUT}
C {lab_pin.sym} 100 -1150 0 1 {name=l1 sig_type=std_logic lab=OUT}
N 100 -1070 100 -1050 {lab=PS}
C {lab_pin.sym} 100 -1050 0 1 {name=l2 sig_type=std_logic lab=PS}
T {about 1.5 kohm from OUT, held at RF by CSOURCE: damps
OUT (K > 1.1 without the RF model's gate offset) and feeds
the replica from OUT, so the choke's drop moves both alike} 290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 100 -1400 0 0 {name=CSOURCE
model=cap_cmim
w=44.7u
l=44.7u
m=1
spiceprefix=X
}
N 100 -1430 100 -1450 {lab=VDD}
C {lab_pin.sym} 100 -1450 0 1 {name=l200 sig_type=std_logic lab=VDD}
N 100 -1370 100 -1350 {lab=PS}
C {lab_pin.sym} 100 -1350 0 1 {name=l201 sig_type=std_logic lab=PS}
T {3.0 pF: 58 ohm at 915 MHz leaves 4 % of OUT's
carrier on the replica's source} 290 -1430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=MR
l=0.13u
w=88u
ng=44
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -830 120 -870 {lab=PS}
C {lab_pin.sym} 120 -870 0 1 {name=l3 sig_type=std_logic lab=PS}
N 80 -800 60 -800 {lab=PR}
C {lab_pin.sym} 60 -800 0 0 {name=l4 sig_type=std_logic lab=PR}
N 120 -770 120 -730 {lab=REPLICA_DRAIN}
C {lab_pin.sym} 120 -730 0 1 {name=l5 sig_type=std_logic lab=REPLICA_DRAIN}
N 120 -800 200 -800 {lab=PS}
C {lab_pin.sym} 200 -800 0 1 {name=l6 sig_type=std_logic lab=PS}
T {core finger and L; 30 uA in 44 fingers. Its drain is held
near VSS as the core PMOS drain is, so that DIBL and the
supply move both alike} 290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MDRAIN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -530 120 -570 {lab=REPLICA_DRAIN}
C {lab_pin.sym} 120 -570 0 1 {name=l7 sig_type=std_logic lab=REPLICA_DRAIN}
N 80 -500 60 -500 {lab=ENABLE}
C {lab_pin.sym} 60 -500 0 0 {name=l8 sig_type=std_logic lab=ENABLE}
N 120 -470 120 -430 {lab=SENSE}
C {lab_pin.sym} 120 -430 0 1 {name=l9 sig_type=std_logic lab=SENSE}
N 120 -500 200 -500 {lab=VSS}
C {lab_pin.sym} 200 -500 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {off with ENB or CANCELB: no replica leakage into RSENSE; 1 mV on} 290 -530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RFEED
w=0.5u
l=97u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -230 100 -250 {lab=PB}
C {lab_pin.sym} 100 -250 0 1 {name=l11 sig_type=std_logic lab=PB}
N 100 -170 100 -150 {lab=PG}
C {lab_pin.sym} 100 -150 0 1 {name=l12 sig_type=std_logic lab=PG}
T {49.4 kohm; about 160 fF at PG (AC run of the
core at tt) makes a 20 MHz pole} 290 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CDEC
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X
}
N 100 70 100 50 {lab=VDD}
C {lab_pin.sym} 100 50 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 100 130 100 150 {lab=PR}
C {lab_pin.sym} 100 150 0 1 {name=l14 sig_type=std_logic lab=PR}
T {1.5 pF to VDD: the hold loop's dominant pole, 2.9 to
4.2 MHz of unity gain with RSOURCE degenerating the
replica, so the enable settles by 0.52 us; keeps the
RF at PG off the replica} 290 70 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
drain hold: common-gate amplifier
----------------------------------------} 1000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 1100 -1100 0 0 {name=RSENSE
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1100 -1130 1100 -1150 {lab=SENSE}
C {lab_pin.sym} 1100 -1150 0 1 {name=l15 sig_type=std_logic lab=SENSE}
N 1100 -1070 1100 -1050 {lab=VSS}
C {lab_pin.sym} 1100 -1050 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one unit; the replica's 30 uA and MSENSE's 3.75 uA
hold SENSE near 70 mV} 1290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -800 0 0 {name=MSENSE
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -830 1120 -870 {lab=SENSE_CASCODE}
C {lab_pin.sym} 1120 -870 0 1 {name=l17 sig_type=std_logic lab=SENSE_CASCODE}
N 1080 -800 1060 -800 {lab=GATE_BIAS}
C {lab_pin.sym} 1060 -800 0 0 {name=l18 sig_type=std_logic lab=GATE_BIAS}
N 1120 -770 1120 -730 {lab=SENSE}
C {lab_pin.sym} 1120 -730 0 1 {name=l19 sig_type=std_logic lab=SENSE}
N 1120 -800 1200 -800 {lab=VSS}
C {lab_pin.sym} 1200 -800 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {common-gate input: its source follows SENSE, its
drain current moves PR; matched to MREFERENCE} 1290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MSENSE_CASCODE
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -530 1120 -570 {lab=PR}
C {lab_pin.sym} 1120 -570 0 1 {name=l21 sig_type=std_logic lab=PR}
N 1080 -500 1060 -500 {lab=CASCODE}
C {lab_pin.sym} 1060 -500 0 0 {name=l22 sig_type=std_logic lab=CASCODE}
N 1120 -470 1120 -430 {lab=SENSE_CASCODE}
C {lab_pin.sym} 1120 -430 0 1 {name=l23 sig_type=std_logic lab=SENSE_CASCODE}
N 1120 -500 1200 -500 {lab=VSS}
C {lab_pin.sym} 1200 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds MSENSE's drain at MREFERENCE's: the kit's
halo devices shift V_TH with V_DS even at 2 um} 1290 -530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MSENSE_SOURCE
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -230 1120 -270 {lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1080 -200 1060 -200 {lab=MIRROR}
C {lab_pin.sym} 1060 -200 0 0 {name=l26 sig_type=std_logic lab=MIRROR}
N 1120 -170 1120 -130 {lab=PB}
C {lab_pin.sym} 1120 -130 0 1 {name=l27 sig_type=std_logic lab=PB}
N 1120 -200 1200 -200 {lab=VDD}
C {lab_pin.sym} 1200 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {2 of MMIRROR's 8 units: 3.75 uA into PB,
through RSHIFT1..8 into PR} 1290 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MMIRROR
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 70 1120 30 {lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1080 100 1060 100 {lab=MIRROR}
C {lab_pin.sym} 1060 100 0 0 {name=l30 sig_type=std_logic lab=MIRROR}
N 1120 130 1120 170 {lab=MIRROR}
C {lab_pin.sym} 1120 170 0 1 {name=l31 sig_type=std_logic lab=MIRROR}
N 1120 100 1200 100 {lab=VDD}
C {lab_pin.sym} 1200 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {8 units of 4u/2u take the leg current,
15 uA at code 100} 1290 70 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
reference: nine units of RSENSE
----------------------------------------} 2000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1100 0 0 {name=MREFERENCE_SOURCE
l=2u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -1130 2120 -1170 {lab=VDD}
C {lab_pin.sym} 2120 -1170 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 2080 -1100 2060 -1100 {lab=MIRROR}
C {lab_pin.sym} 2060 -1100 0 0 {name=l34 sig_type=std_logic lab=MIRROR}
N 2120 -1070 2120 -1030 {lab=CASCODE}
C {lab_pin.sym} 2120 -1030 0 1 {name=l35 sig_type=std_logic lab=CASCODE}
N 2120 -1100 2200 -1100 {lab=VDD}
C {lab_pin.sym} 2200 -1100 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2 units: 3.75 uA into the reference} 2290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=MREFERENCE_CASCODE
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -830 2120 -870 {lab=CASCODE}
C {lab_pin.sym} 2120 -870 0 1 {name=l37 sig_type=std_logic lab=CASCODE}
N 2080 -800 2060 -800 {lab=CASCODE}
C {lab_pin.sym} 2060 -800 0 0 {name=l38 sig_type=std_logic lab=CASCODE}
N 2120 -770 2120 -730 {lab=GATE_BIAS}
C {lab_pin.sym} 2120 -730 0 1 {name=l39 sig_type=std_logic lab=GATE_BIAS}
N 2120 -800 2200 -800 {lab=VSS}
C {lab_pin.sym} 2200 -800 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as MSENSE_CASCODE; gives its gate} 2290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MREFERENCE
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -530 2120 -570 {lab=GATE_BIAS}
C {lab_pin.sym} 2120 -570 0 1 {name=l41 sig_type=std_logic lab=GATE_BIAS}
N 2080 -500 2060 -500 {lab=GATE_BIAS}
C {lab_pin.sym} 2060 -500 0 0 {name=l42 sig_type=std_logic lab=GATE_BIAS}
N 2120 -470 2120 -430 {lab=REFERENCE}
C {lab_pin.sym} 2120 -430 0 1 {name=l43 sig_type=std_logic lab=REFERENCE}
N 2120 -500 2200 -500 {lab=VSS}
C {lab_pin.sym} 2200 -500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as MSENSE; SENSE settles on REFERENCE, so the replica
carries 9 x 3.75 less 3.75 = 30 uA whatever the sheet} 2290 -530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 -100 0 0 {name=RREFERENCE1
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2100 -130 2100 -150 {lab=REFERENCE}
C {lab_pin.sym} 2100 -150 0 1 {name=l45 sig_type=std_logic lab=REFERENCE}
N 2100 -70 2100 -50 {lab=REFERENCE1}
C {lab_pin.sym} 2100 -50 0 1 {name=l46 sig_type=std_logic lab=REFERENCE1}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=RREFERENCE2
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2400 -130 2400 -150 {lab=REFERENCE1}
C {lab_pin.sym} 2400 -150 0 1 {name=l47 sig_type=std_logic lab=REFERENCE1}
N 2400 -70 2400 -50 {lab=REFERENCE2}
C {lab_pin.sym} 2400 -50 0 1 {name=l48 sig_type=std_logic lab=REFERENCE2}
C {sg13g2_pr/rppd.sym} 2700 -100 0 0 {name=RREFERENCE3
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2700 -130 2700 -150 {lab=REFERENCE2}
C {lab_pin.sym} 2700 -150 0 1 {name=l49 sig_type=std_logic lab=REFERENCE2}
N 2700 -70 2700 -50 {lab=REFERENCE3}
C {lab_pin.sym} 2700 -50 0 1 {name=l50 sig_type=std_logic lab=REFERENCE3}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=RREFERENCE4
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2100 70 2100 50 {lab=REFERENCE3}
C {lab_pin.sym} 2100 50 0 1 {name=l51 sig_type=std_logic lab=REFERENCE3}
N 2100 130 2100 150 {lab=REFERENCE4}
C {lab_pin.sym} 2100 150 0 1 {name=l52 sig_type=std_logic lab=REFERENCE4}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RREFERENCE5
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2400 70 2400 50 {lab=REFERENCE4}
C {lab_pin.sym} 2400 50 0 1 {name=l53 sig_type=std_logic lab=REFERENCE4}
N 2400 130 2400 150 {lab=REFERENCE5}
C {lab_pin.sym} 2400 150 0 1 {name=l54 sig_type=std_logic lab=REFERENCE5}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=RREFERENCE6
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2700 70 2700 50 {lab=REFERENCE5}
C {lab_pin.sym} 2700 50 0 1 {name=l55 sig_type=std_logic lab=REFERENCE5}
N 2700 130 2700 150 {lab=REFERENCE6}
C {lab_pin.sym} 2700 150 0 1 {name=l56 sig_type=std_logic lab=REFERENCE6}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RREFERENCE7
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2100 270 2100 250 {lab=REFERENCE6}
C {lab_pin.sym} 2100 250 0 1 {name=l57 sig_type=std_logic lab=REFERENCE6}
N 2100 330 2100 350 {lab=REFERENCE7}
C {lab_pin.sym} 2100 350 0 1 {name=l58 sig_type=std_logic lab=REFERENCE7}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RREFERENCE8
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2400 270 2400 250 {lab=REFERENCE7}
C {lab_pin.sym} 2400 250 0 1 {name=l59 sig_type=std_logic lab=REFERENCE7}
N 2400 330 2400 350 {lab=REFERENCE8}
C {lab_pin.sym} 2400 350 0 1 {name=l60 sig_type=std_logic lab=REFERENCE8}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=RREFERENCE9
w=1u
l=8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2700 270 2700 250 {lab=REFERENCE8}
C {lab_pin.sym} 2700 250 0 1 {name=l61 sig_type=std_logic lab=REFERENCE8}
N 2700 330 2700 350 {lab=VSS}
C {lab_pin.sym} 2700 350 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {RREFERENCE1..9: RSENSE's unit in series, about 24 kohm} 2100 550 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
mirror legs, finger 0.2u/4u = IREF/12
----------------------------------------} 3500 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -1100 0 0 {name=MENABLE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 -1130 3620 -1170 {lab=MIRROR}
C {lab_pin.sym} 3620 -1170 0 1 {name=l63 sig_type=std_logic lab=MIRROR}
N 3580 -1100 3560 -1100 {lab=ENABLE}
C {lab_pin.sym} 3560 -1100 0 0 {name=l64 sig_type=std_logic lab=ENABLE}
N 3620 -1070 3620 -1030 {lab=LEG}
C {lab_pin.sym} 3620 -1030 0 1 {name=l65 sig_type=std_logic lab=LEG}
N 3620 -1100 3700 -1100 {lab=VSS}
C {lab_pin.sym} 3700 -1100 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {common leg switch; wide for a small drop} 3790 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -800 0 0 {name=MLEG
l=4u
w=0.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 -830 3620 -870 {lab=LEG}
C {lab_pin.sym} 3620 -870 0 1 {name=l67 sig_type=std_logic lab=LEG}
N 3580 -800 3560 -800 {lab=PREF}
C {lab_pin.sym} 3560 -800 0 0 {name=l68 sig_type=std_logic lab=PREF}
N 3620 -770 3620 -730 {lab=VSS}
C {lab_pin.sym} 3620 -730 0 1 {name=l69 sig_type=std_logic lab=VSS}
N 3620 -800 3700 -800 {lab=VSS}
C {lab_pin.sym} 3700 -800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {2 fingers: IREF/6, always on; code 100 gives
1.5 x IREF = 15 uA, code 000 IREF/6 and code 111 2.5 x:
the drawn stage's best is near code 000 when cold} 3790 -830 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
trim legs
----------------------------------------} 4500 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -1100 0 0 {name=MTRIM0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4620 -1130 4620 -1170 {lab=LEG}
C {lab_pin.sym} 4620 -1170 0 1 {name=l71 sig_type=std_logic lab=LEG}
N 4580 -1100 4560 -1100 {lab=TRIM0}
C {lab_pin.sym} 4560 -1100 0 0 {name=l72 sig_type=std_logic lab=TRIM0}
N 4620 -1070 4620 -1030 {lab=T0}
C {lab_pin.sym} 4620 -1030 0 1 {name=l73 sig_type=std_logic lab=T0}
N 4620 -1100 4700 -1100 {lab=VSS}
C {lab_pin.sym} 4700 -1100 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {TRIM0 high: leg on; 1u for a small drop} 4790 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -800 0 0 {name=MLEG0
l=4u
w=0.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4620 -830 4620 -870 {lab=T0}
C {lab_pin.sym} 4620 -870 0 1 {name=l75 sig_type=std_logic lab=T0}
N 4580 -800 4560 -800 {lab=PREF}
C {lab_pin.sym} 4560 -800 0 0 {name=l76 sig_type=std_logic lab=PREF}
N 4620 -770 4620 -730 {lab=VSS}
C {lab_pin.sym} 4620 -730 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 4620 -800 4700 -800 {lab=VSS}
C {lab_pin.sym} 4700 -800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {4 fingers: IREF/3} 4790 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -1100 0 0 {name=MTRIM1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5620 -1130 5620 -1170 {lab=LEG}
C {lab_pin.sym} 5620 -1170 0 1 {name=l79 sig_type=std_logic lab=LEG}
N 5580 -1100 5560 -1100 {lab=TRIM1}
C {lab_pin.sym} 5560 -1100 0 0 {name=l80 sig_type=std_logic lab=TRIM1}
N 5620 -1070 5620 -1030 {lab=T1}
C {lab_pin.sym} 5620 -1030 0 1 {name=l81 sig_type=std_logic lab=T1}
N 5620 -1100 5700 -1100 {lab=VSS}
C {lab_pin.sym} 5700 -1100 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {TRIM1 high: leg on; 1u for a small drop} 5790 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -800 0 0 {name=MLEG1
l=4u
w=1.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5620 -830 5620 -870 {lab=T1}
C {lab_pin.sym} 5620 -870 0 1 {name=l83 sig_type=std_logic lab=T1}
N 5580 -800 5560 -800 {lab=PREF}
C {lab_pin.sym} 5560 -800 0 0 {name=l84 sig_type=std_logic lab=PREF}
N 5620 -770 5620 -730 {lab=VSS}
C {lab_pin.sym} 5620 -730 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 5620 -800 5700 -800 {lab=VSS}
C {lab_pin.sym} 5700 -800 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {8 fingers: 2/3 x IREF} 5790 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -1100 0 0 {name=MTRIM2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6620 -1130 6620 -1170 {lab=LEG}
C {lab_pin.sym} 6620 -1170 0 1 {name=l87 sig_type=std_logic lab=LEG}
N 6580 -1100 6560 -1100 {lab=TRIM2}
C {lab_pin.sym} 6560 -1100 0 0 {name=l88 sig_type=std_logic lab=TRIM2}
N 6620 -1070 6620 -1030 {lab=T2}
C {lab_pin.sym} 6620 -1030 0 1 {name=l89 sig_type=std_logic lab=T2}
N 6620 -1100 6700 -1100 {lab=VSS}
C {lab_pin.sym} 6700 -1100 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {TRIM2 high: leg on; 1u for a small drop} 6790 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -800 0 0 {name=MLEG2
l=4u
w=3.2u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6620 -830 6620 -870 {lab=T2}
C {lab_pin.sym} 6620 -870 0 1 {name=l91 sig_type=std_logic lab=T2}
N 6580 -800 6560 -800 {lab=PREF}
C {lab_pin.sym} 6560 -800 0 0 {name=l92 sig_type=std_logic lab=PREF}
N 6620 -770 6620 -730 {lab=VSS}
C {lab_pin.sym} 6620 -730 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 6620 -800 6700 -800 {lab=VSS}
C {lab_pin.sym} 6700 -800 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {16 fingers: 4/3 x IREF} 6790 -830 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
disable: ENB or CANCELB high
----------------------------------------} 4500 -500 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -200 0 0 {name=MNORP_ENB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4620 -230 4620 -270 {lab=NOR_SERIES}
C {lab_pin.sym} 4620 -270 0 1 {name=l95 sig_type=std_logic lab=NOR_SERIES}
N 4580 -200 4560 -200 {lab=ENB}
C {lab_pin.sym} 4560 -200 0 0 {name=l96 sig_type=std_logic lab=ENB}
N 4620 -170 4620 -130 {lab=ENABLE}
C {lab_pin.sym} 4620 -130 0 1 {name=l97 sig_type=std_logic lab=ENABLE}
N 4620 -200 4700 -200 {lab=VDD}
C {lab_pin.sym} 4700 -200 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {ENABLE = not (ENB or CANCELB); series pair,
each the 1u of the old inverter; static pins} 4790 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 100 0 0 {name=MNORN_ENB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4620 70 4620 30 {lab=ENABLE}
C {lab_pin.sym} 4620 30 0 1 {name=l99 sig_type=std_logic lab=ENABLE}
N 4580 100 4560 100 {lab=ENB}
C {lab_pin.sym} 4560 100 0 0 {name=l100 sig_type=std_logic lab=ENB}
N 4620 130 4620 170 {lab=VSS}
C {lab_pin.sym} 4620 170 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 4620 100 4700 100 {lab=VSS}
C {lab_pin.sym} 4700 100 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {half the PMOS width; static pin} 4790 70 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MNORP_CANCEL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5620 -230 5620 -270 {lab=VDD}
C {lab_pin.sym} 5620 -270 0 1 {name=l400 sig_type=std_logic lab=VDD}
N 5580 -200 5560 -200 {lab=CANCELB}
C {lab_pin.sym} 5560 -200 0 0 {name=l401 sig_type=std_logic lab=CANCELB}
N 5620 -170 5620 -130 {lab=NOR_SERIES}
C {lab_pin.sym} 5620 -130 0 1 {name=l402 sig_type=std_logic lab=NOR_SERIES}
N 5620 -200 5700 -200 {lab=VDD}
C {lab_pin.sym} 5700 -200 0 1 {name=l403 sig_type=std_logic lab=VDD}
T {CANCELB high (CANCEL low): ENABLE low,
the canceller off, the NMOS bias as it was;
on the VDD side, as the cell checks' operating
points converge so (laor design failures, F37)} 5790 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MNORN_CANCEL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5620 70 5620 30 {lab=ENABLE}
C {lab_pin.sym} 5620 30 0 1 {name=l404 sig_type=std_logic lab=ENABLE}
N 5580 100 5560 100 {lab=CANCELB}
C {lab_pin.sym} 5560 100 0 0 {name=l405 sig_type=std_logic lab=CANCELB}
N 5620 130 5620 170 {lab=VSS}
C {lab_pin.sym} 5620 170 0 1 {name=l406 sig_type=std_logic lab=VSS}
N 5620 100 5700 100 {lab=VSS}
C {lab_pin.sym} 5700 100 0 1 {name=l407 sig_type=std_logic lab=VSS}
T {as MNORN_ENB; static pin} 5790 70 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -200 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6620 -230 6620 -270 {lab=VDD}
C {lab_pin.sym} 6620 -270 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 6580 -200 6560 -200 {lab=ENABLE}
C {lab_pin.sym} 6560 -200 0 0 {name=l104 sig_type=std_logic lab=ENABLE}
N 6620 -170 6620 -130 {lab=PR}
C {lab_pin.sym} 6620 -130 0 1 {name=l105 sig_type=std_logic lab=PR}
N 6620 -200 6700 -200 {lab=VDD}
C {lab_pin.sym} 6700 -200 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {ENB or CANCELB high: pulls the replica gate,
and PG through RFEED, to VDD} 6790 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 100 0 0 {name=MOFF_MIRROR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6620 70 6620 30 {lab=VDD}
C {lab_pin.sym} 6620 30 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 6580 100 6560 100 {lab=ENABLE}
C {lab_pin.sym} 6560 100 0 0 {name=l108 sig_type=std_logic lab=ENABLE}
N 6620 130 6620 170 {lab=MIRROR}
C {lab_pin.sym} 6620 170 0 1 {name=l109 sig_type=std_logic lab=MIRROR}
N 6620 100 6700 100 {lab=VDD}
C {lab_pin.sym} 6700 100 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {ENB or CANCELB high: the mirror off} 6790 70 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
gate shift: eight units of RSOURCE
----------------------------------------} 0 700 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 100 900 0 0 {name=RSHIFT1
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 870 100 850 {lab=PB}
C {lab_pin.sym} 100 850 0 1 {name=l300 sig_type=std_logic lab=PB}
N 100 930 100 950 {lab=SHIFT1}
C {lab_pin.sym} 100 950 0 1 {name=l301 sig_type=std_logic lab=SHIFT1}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RSHIFT2
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 870 400 850 {lab=SHIFT1}
C {lab_pin.sym} 400 850 0 1 {name=l302 sig_type=std_logic lab=SHIFT1}
N 400 930 400 950 {lab=SHIFT2}
C {lab_pin.sym} 400 950 0 1 {name=l303 sig_type=std_logic lab=SHIFT2}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=RSHIFT3
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 700 870 700 850 {lab=SHIFT2}
C {lab_pin.sym} 700 850 0 1 {name=l304 sig_type=std_logic lab=SHIFT2}
N 700 930 700 950 {lab=SHIFT3}
C {lab_pin.sym} 700 950 0 1 {name=l305 sig_type=std_logic lab=SHIFT3}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RSHIFT4
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1000 870 1000 850 {lab=SHIFT3}
C {lab_pin.sym} 1000 850 0 1 {name=l306 sig_type=std_logic lab=SHIFT3}
N 1000 930 1000 950 {lab=SHIFT4}
C {lab_pin.sym} 1000 950 0 1 {name=l307 sig_type=std_logic lab=SHIFT4}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=RSHIFT5
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 1170 100 1150 {lab=SHIFT4}
C {lab_pin.sym} 100 1150 0 1 {name=l308 sig_type=std_logic lab=SHIFT4}
N 100 1230 100 1250 {lab=SHIFT5}
C {lab_pin.sym} 100 1250 0 1 {name=l309 sig_type=std_logic lab=SHIFT5}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RSHIFT6
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 1170 400 1150 {lab=SHIFT5}
C {lab_pin.sym} 400 1150 0 1 {name=l310 sig_type=std_logic lab=SHIFT5}
N 400 1230 400 1250 {lab=SHIFT6}
C {lab_pin.sym} 400 1250 0 1 {name=l311 sig_type=std_logic lab=SHIFT6}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=RSHIFT7
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 700 1170 700 1150 {lab=SHIFT6}
C {lab_pin.sym} 700 1150 0 1 {name=l312 sig_type=std_logic lab=SHIFT6}
N 700 1230 700 1250 {lab=SHIFT7}
C {lab_pin.sym} 700 1250 0 1 {name=l313 sig_type=std_logic lab=SHIFT7}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RSHIFT8
w=1u
l=5.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1000 1170 1000 1150 {lab=SHIFT7}
C {lab_pin.sym} 1000 1150 0 1 {name=l314 sig_type=std_logic lab=SHIFT7}
N 1000 1230 1000 1250 {lab=PR}
C {lab_pin.sym} 1000 1250 0 1 {name=l315 sig_type=std_logic lab=PR}
T {RSHIFT1..8: 3.75 uA through 8 x RSOURCE lifts PB, and so PG,
over PR by the replica's 30 uA times RSOURCE, whatever the sheet} 100 1550 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=MDIODE
l=4u
w=2.4u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 -530 3620 -570 {lab=PREF}
C {lab_pin.sym} 3620 -570 0 1 {name=l330 sig_type=std_logic lab=PREF}
N 3580 -500 3560 -500 {lab=PREF}
C {lab_pin.sym} 3560 -500 0 0 {name=l331 sig_type=std_logic lab=PREF}
N 3620 -470 3620 -430 {lab=VSS}
C {lab_pin.sym} 3620 -430 0 1 {name=l332 sig_type=std_logic lab=VSS}
N 3620 -500 3700 -500 {lab=VSS}
C {lab_pin.sym} 3700 -500 0 1 {name=l333 sig_type=std_logic lab=VSS}
T {12 fingers take PREF's 10 uA from laor_bias: the legs
mirror a current drawn beside them, not a gate voltage;
0.2u fingers keep the first trim's current density, as
0.3u ones moved the legs by 1 % (laor design failures, F44)} 3790 -530 0 0 0.25 0.25 {layer=8}
