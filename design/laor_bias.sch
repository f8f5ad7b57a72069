v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_bias   reference diode, 260 uA source, enable and cancel inverters
--------------------------------------------------------------------} -700 -1700 0 0 0.4 0.4 {}
T {ports} -700 -1350 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -600 -1280 0 1 {name=p1 lab=IREF}
C {iopin.sym} -600 -1240 0 1 {name=p2 lab=EN}
C {iopin.sym} -600 -1220 0 1 {name=p8 lab=CANCEL}
C {iopin.sym} -600 -1200 0 1 {name=p3 lab=NREF}
C {iopin.sym} -600 -1160 0 1 {name=p4 lab=PREF}
C {iopin.sym} -600 -1120 0 1 {name=p5 lab=ENB}
C {iopin.sym} -600 -1100 0 1 {name=p9 lab=CANCELB}
C {iopin.sym} -600 -1080 0 1 {name=p6 lab=VDD}
C {iopin.sym} -600 -1040 0 1 {name=p7 lab=VSS}
T {----------------------------------------
reference, unit 0.3u/4u NMOS
----------------------------------------} 0 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/rppd.sym} 100 -1100 0 0 {name=RPIN
w=1u
l=58u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -1130 100 -1150 {lab=IREF}
C {lab_pin.sym} 100 -1150 0 1 {name=l8 sig_type=std_logic lab=IREF}
N 100 -1070 100 -1050 {lab=NB}
C {lab_pin.sym} 100 -1050 0 1 {name=l9 sig_type=std_logic lab=NB}
T {15 kohm pin series resistor: 0.15 V at 10 uA,
the gate bias of MCASCODE; pin 0.6 to 0.77 V} 290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -800 0 0 {name=MREF
l=4u
w=2.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -830 120 -870 {lab=NB}
C {lab_pin.sym} 120 -870 0 1 {name=l10 sig_type=std_logic lab=NB}
N 80 -800 60 -800 {lab=NB}
C {lab_pin.sym} 60 -800 0 0 {name=l11 sig_type=std_logic lab=NB}
N 120 -770 120 -730 {lab=VSS}
C {lab_pin.sym} 120 -730 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 120 -800 200 -800 {lab=VSS}
C {lab_pin.sym} 200 -800 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {8 units at 10 uA: V_GS 0.47 to 0.58 V
over corners; L = 4u halves the V_DS error} 290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 100 -500 0 0 {name=CNB
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
N 100 -530 100 -550 {lab=NB}
C {lab_pin.sym} 100 -550 0 1 {name=l14 sig_type=std_logic lab=NB}
N 100 -470 100 -450 {lab=VSS}
C {lab_pin.sym} 100 -450 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {1.0 pF; decouples the NB line} 290 -530 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
260 uA source, unit 8u/2u PMOS
----------------------------------------} 1000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1100 0 0 {name=MPD
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -1070 1120 -1030 {lab=PD}
C {lab_pin.sym} 1120 -1030 0 1 {name=l16 sig_type=std_logic lab=PD}
N 1080 -1100 1060 -1100 {lab=PD}
C {lab_pin.sym} 1060 -1100 0 0 {name=l17 sig_type=std_logic lab=PD}
N 1120 -1130 1120 -1170 {lab=VDD}
C {lab_pin.sym} 1120 -1170 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1120 -1100 1200 -1100 {lab=VDD}
C {lab_pin.sym} 1200 -1100 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {4 units at 20 uA; L = 2u keeps the gate of
MPOUT's 104 fingers small enough for the leg's
20 uA to settle the stage within 180 ns at tt} 1290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -800 0 0 {name=MENABLE
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -830 1120 -870 {lab=PD}
C {lab_pin.sym} 1120 -870 0 1 {name=l20 sig_type=std_logic lab=PD}
N 1080 -800 1060 -800 {lab=EN}
C {lab_pin.sym} 1060 -800 0 0 {name=l21 sig_type=std_logic lab=EN}
N 1120 -770 1120 -730 {lab=CASCODE}
C {lab_pin.sym} 1120 -730 0 1 {name=l22 sig_type=std_logic lab=CASCODE}
N 1120 -800 1200 -800 {lab=VSS}
C {lab_pin.sym} 1200 -800 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {EN low: leg off; 4u for a small drop} 1290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=MCASCODE
l=0.5u
w=9.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -530 1120 -570 {lab=CASCODE}
C {lab_pin.sym} 1120 -570 0 1 {name=l100 sig_type=std_logic lab=CASCODE}
N 1080 -500 1060 -500 {lab=IREF}
C {lab_pin.sym} 1060 -500 0 0 {name=l101 sig_type=std_logic lab=IREF}
N 1120 -470 1120 -430 {lab=LEG}
C {lab_pin.sym} 1120 -430 0 1 {name=l102 sig_type=std_logic lab=LEG}
N 1120 -500 1200 -500 {lab=VSS}
C {lab_pin.sym} 1200 -500 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {cascode on the leg, gate on the IREF pin: holds
the leg's V_DS near 0.3 V at every supply} 1290 -530 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1100 0 0 {name=MPOUT
l=2u
w=416u
ng=104
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -1070 2120 -1030 {lab=NREF}
C {lab_pin.sym} 2120 -1030 0 1 {name=l28 sig_type=std_logic lab=NREF}
N 2080 -1100 2060 -1100 {lab=PD}
C {lab_pin.sym} 2060 -1100 0 0 {name=l29 sig_type=std_logic lab=PD}
N 2120 -1130 2120 -1170 {lab=VDD}
C {lab_pin.sym} 2120 -1170 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 2120 -1100 2200 -1100 {lab=VDD}
C {lab_pin.sym} 2200 -1100 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {52 units: NREF = 13 x 20 uA = 260 uA for the
32-finger replica; saturated at ss_cold, 1.08 V} 2290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -800 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -770 2120 -730 {lab=PD}
C {lab_pin.sym} 2120 -730 0 1 {name=l32 sig_type=std_logic lab=PD}
N 2080 -800 2060 -800 {lab=EN}
C {lab_pin.sym} 2060 -800 0 0 {name=l33 sig_type=std_logic lab=EN}
N 2120 -830 2120 -870 {lab=VDD}
C {lab_pin.sym} 2120 -870 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 2120 -800 2200 -800 {lab=VDD}
C {lab_pin.sym} 2200 -800 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {EN low: mirror gate to VDD; carries no current} 2290 -830 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
enable inverter
----------------------------------------} 3000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1100 0 0 {name=MINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3120 -1070 3120 -1030 {lab=ENB}
C {lab_pin.sym} 3120 -1030 0 1 {name=l36 sig_type=std_logic lab=ENB}
N 3080 -1100 3060 -1100 {lab=EN}
C {lab_pin.sym} 3060 -1100 0 0 {name=l37 sig_type=std_logic lab=EN}
N 3120 -1130 3120 -1170 {lab=VDD}
C {lab_pin.sym} 3120 -1170 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 3120 -1100 3200 -1100 {lab=VDD}
C {lab_pin.sym} 3200 -1100 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {ENB = not EN; small, static pin} 3290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -800 0 0 {name=MINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3120 -830 3120 -870 {lab=ENB}
C {lab_pin.sym} 3120 -870 0 1 {name=l40 sig_type=std_logic lab=ENB}
N 3080 -800 3060 -800 {lab=EN}
C {lab_pin.sym} 3060 -800 0 0 {name=l41 sig_type=std_logic lab=EN}
N 3120 -770 3120 -730 {lab=VSS}
C {lab_pin.sym} 3120 -730 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 3120 -800 3200 -800 {lab=VSS}
C {lab_pin.sym} 3200 -800 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {half the PMOS width; static pin} 3290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MLEG
l=4u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -230 1120 -270 {lab=LEG}
C {lab_pin.sym} 1120 -270 0 1 {name=l24 sig_type=std_logic lab=LEG}
N 1080 -200 1060 -200 {lab=NB}
C {lab_pin.sym} 1060 -200 0 0 {name=l25 sig_type=std_logic lab=NB}
N 1120 -170 1120 -130 {lab=VSS}
C {lab_pin.sym} 1120 -130 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1120 -200 1200 -200 {lab=VSS}
C {lab_pin.sym} 1200 -200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {16 units: 2 x IREF = 20 uA} 1290 -230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPREF
l=2u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -170 2120 -130 {lab=PREF}
C {lab_pin.sym} 2120 -130 0 1 {name=l60 sig_type=std_logic lab=PREF}
N 2080 -200 2060 -200 {lab=PD}
C {lab_pin.sym} 2060 -200 0 0 {name=l61 sig_type=std_logic lab=PD}
N 2120 -230 2120 -270 {lab=VDD}
C {lab_pin.sym} 2120 -270 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 2120 -200 2200 -200 {lab=VDD}
C {lab_pin.sym} 2200 -200 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {2 units: PREF = IREF = 10 uA into laor_pbias's
diode, which sits among the legs it feeds} 2290 -230 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
cancel inverter
----------------------------------------} 4000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -1100 0 0 {name=MCANCELP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4120 -1070 4120 -1030 {lab=CANCELB}
C {lab_pin.sym} 4120 -1030 0 1 {name=l70 sig_type=std_logic lab=CANCELB}
N 4080 -1100 4060 -1100 {lab=CANCEL}
C {lab_pin.sym} 4060 -1100 0 0 {name=l71 sig_type=std_logic lab=CANCEL}
N 4120 -1130 4120 -1170 {lab=VDD}
C {lab_pin.sym} 4120 -1170 0 1 {name=l72 sig_type=std_logic lab=VDD}
N 4120 -1100 4200 -1100 {lab=VDD}
C {lab_pin.sym} 4200 -1100 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {CANCELB = not CANCEL, as MINVP; static pin} 4290 -1130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -800 0 0 {name=MCANCELN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4120 -830 4120 -870 {lab=CANCELB}
C {lab_pin.sym} 4120 -870 0 1 {name=l74 sig_type=std_logic lab=CANCELB}
N 4080 -800 4060 -800 {lab=CANCEL}
C {lab_pin.sym} 4060 -800 0 0 {name=l75 sig_type=std_logic lab=CANCEL}
N 4120 -770 4120 -730 {lab=VSS}
C {lab_pin.sym} 4120 -730 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 4120 -800 4200 -800 {lab=VSS}
C {lab_pin.sym} 4200 -800 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {half the PMOS width, as MINVN} 4290 -830 0 0 0.25 0.25 {layer=8}
