v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_nbias   core NMOS gate and cascode bias from a cascoded replica
--------------------------------------------------------------------} -700 -1700 0 0 0.4 0.4 {}
T {ports} -700 -1350 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -600 -1280 0 1 {name=p1 lab=NREF}
C {iopin.sym} -600 -1240 0 1 {name=p2 lab=G}
C {iopin.sym} -600 -1220 0 1 {name=p6 lab=VC}
C {iopin.sym} -600 -1200 0 1 {name=p3 lab=ENB}
C {iopin.sym} -600 -1160 0 1 {name=p4 lab=VDD}
C {iopin.sym} -600 -1120 0 1 {name=p5 lab=VSS}
T {----------------------------------------
cascoded replica and feed
----------------------------------------} 0 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1200 0 0 {name=MRC
l=0.13u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -1230 120 -1270 {lab=NREF}
C {lab_pin.sym} 120 -1270 0 1 {name=l1 sig_type=std_logic lab=NREF}
N 80 -1200 60 -1200 {lab=VC}
C {lab_pin.sym} 60 -1200 0 0 {name=l2 sig_type=std_logic lab=VC}
N 120 -1170 120 -1130 {lab=REPLICA_X}
C {lab_pin.sym} 120 -1130 0 1 {name=l3 sig_type=std_logic lab=REPLICA_X}
N 120 -1200 200 -1200 {lab=VSS}
C {lab_pin.sym} 200 -1200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {replica cascode, 16 of the cascode's 250 fingers:
its source sits at the core's X, so the replica
V_DS equals the core's at every supply} 290 -1230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=MR
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -1030 120 -1070 {lab=REPLICA_X}
C {lab_pin.sym} 120 -1070 0 1 {name=l5 sig_type=std_logic lab=REPLICA_X}
N 80 -1000 60 -1000 {lab=REPLICA_GATE}
C {lab_pin.sym} 60 -1000 0 0 {name=l6 sig_type=std_logic lab=REPLICA_GATE}
N 120 -970 120 -930 {lab=VSS}
C {lab_pin.sym} 120 -930 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 120 -1000 200 -1000 {lab=VSS}
C {lab_pin.sym} 200 -1000 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {core finger and L, 32 fingers against 500;
about 200 uA sets about 3.1 mA. 32, not 16: the
threshold draws of replica and diode set the core
current's spread, 2.5 % sigma at tt, not 3.3 %} 290 -1030 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 100 -800 0 0 {name=RSHIFT
w=1u
l=15u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -830 100 -850 {lab=NREF}
C {lab_pin.sym} 100 -850 0 1 {name=l9 sig_type=std_logic lab=NREF}
N 100 -770 100 -750 {lab=REPLICA_GATE}
C {lab_pin.sym} 100 -750 0 1 {name=l10 sig_type=std_logic lab=REPLICA_GATE}
T {3.9 kohm; lifts the replica cascode's drain
0.19 to 0.27 V above its gate, so it stays
saturated at ff_hot where V_GS is 0.36 V} 290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=MSHIFT
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -630 120 -670 {lab=REPLICA_GATE}
C {lab_pin.sym} 120 -670 0 1 {name=l11 sig_type=std_logic lab=REPLICA_GATE}
N 80 -600 60 -600 {lab=REPLICA_GATE}
C {lab_pin.sym} 60 -600 0 0 {name=l12 sig_type=std_logic lab=REPLICA_GATE}
N 120 -570 120 -530 {lab=VSS}
C {lab_pin.sym} 120 -530 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 120 -600 200 -600 {lab=VSS}
C {lab_pin.sym} 200 -600 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {8 core fingers, diode: sinks the RSHIFT
current, a quarter of the replica's} 290 -630 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RFEED
w=2u
l=2.78u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 100 -430 100 -450 {lab=REPLICA_GATE}
C {lab_pin.sym} 100 -450 0 1 {name=l15 sig_type=std_logic lab=REPLICA_GATE}
N 100 -370 100 -350 {lab=G}
C {lab_pin.sym} 100 -350 0 1 {name=l16 sig_type=std_logic lab=G}
T {R_G, 396 ohm (70/w + 260 l/(w + 6 nm)); the real part
of the gate match, kept high against the source for noise} 290 -430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CDEC[1:0]
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X
}
N 100 -230 100 -250 {lab=REPLICA_GATE}
C {lab_pin.sym} 100 -250 0 1 {name=l17 sig_type=std_logic lab=REPLICA_GATE}
N 100 -170 100 -150 {lab=VSS}
C {lab_pin.sym} 100 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {2 x 5 pF, each under the largest MIM; with RFEED keeps the RF at G
off the replica} 290 -230 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
cascode gate VC
----------------------------------------} 1000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1200 0 0 {name=MSINKC
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -1230 1120 -1270 {lab=MIRROR}
C {lab_pin.sym} 1120 -1270 0 1 {name=l19 sig_type=std_logic lab=MIRROR}
N 1080 -1200 1060 -1200 {lab=NREF}
C {lab_pin.sym} 1060 -1200 0 0 {name=l20 sig_type=std_logic lab=NREF}
N 1120 -1170 1120 -1130 {lab=SINK}
C {lab_pin.sym} 1120 -1130 0 1 {name=l21 sig_type=std_logic lab=SINK}
N 1120 -1200 1200 -1200 {lab=VSS}
C {lab_pin.sym} 1200 -1200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {cascode on the sink; holds its V_DS
so VC does not follow the supply} 1290 -1230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1000 0 0 {name=MSINK
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -1030 1120 -1070 {lab=SINK}
C {lab_pin.sym} 1120 -1070 0 1 {name=l23 sig_type=std_logic lab=SINK}
N 1080 -1000 1060 -1000 {lab=REPLICA_GATE}
C {lab_pin.sym} 1060 -1000 0 0 {name=l24 sig_type=std_logic lab=REPLICA_GATE}
N 1120 -970 1120 -930 {lab=VSS}
C {lab_pin.sym} 1120 -930 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1120 -1000 1200 -1000 {lab=VSS}
C {lab_pin.sym} 1200 -1000 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {2 core fingers: about 10 uA for VC} 1290 -1030 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=MPMIRROR
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -830 1120 -870 {lab=VDD}
C {lab_pin.sym} 1120 -870 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1080 -800 1060 -800 {lab=MIRROR}
C {lab_pin.sym} 1060 -800 0 0 {name=l28 sig_type=std_logic lab=MIRROR}
N 1120 -770 1120 -730 {lab=MIRROR}
C {lab_pin.sym} 1120 -730 0 1 {name=l29 sig_type=std_logic lab=MIRROR}
N 1120 -800 1200 -800 {lab=VDD}
C {lab_pin.sym} 1200 -800 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {mirror diode} 1290 -830 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MPVC
l=2u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -630 1120 -670 {lab=VDD}
C {lab_pin.sym} 1120 -670 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1080 -600 1060 -600 {lab=MIRROR}
C {lab_pin.sym} 1060 -600 0 0 {name=l32 sig_type=std_logic lab=MIRROR}
N 1120 -570 1120 -530 {lab=VC}
C {lab_pin.sym} 1120 -530 0 1 {name=l33 sig_type=std_logic lab=VC}
N 1120 -600 1200 -600 {lab=VDD}
C {lab_pin.sym} 1200 -600 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {1:2, sources about 20 uA into MVC, which charges
the 5 pF at VC within the enable time; wide for its
headroom, 0.16 V at ss_hot and 1.08 V} 1290 -630 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MVC
l=1u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -430 1120 -470 {lab=VC}
C {lab_pin.sym} 1120 -470 0 1 {name=l35 sig_type=std_logic lab=VC}
N 1080 -400 1060 -400 {lab=VC}
C {lab_pin.sym} 1060 -400 0 0 {name=l36 sig_type=std_logic lab=VC}
N 1120 -370 1120 -330 {lab=VSS}
C {lab_pin.sym} 1120 -330 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 1120 -400 1200 -400 {lab=VSS}
C {lab_pin.sym} 1200 -400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {VC diode in strong inversion: 0.88 V at ss_cold,
0.79 V at ff_hot, so X sits near 2 V_DSsat
at both ends (0.27 and 0.37 V)} 1290 -430 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
disable
----------------------------------------} 2000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1200 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -1230 2120 -1270 {lab=REPLICA_GATE}
C {lab_pin.sym} 2120 -1270 0 1 {name=l39 sig_type=std_logic lab=REPLICA_GATE}
N 2080 -1200 2060 -1200 {lab=ENB}
C {lab_pin.sym} 2060 -1200 0 0 {name=l40 sig_type=std_logic lab=ENB}
N 2120 -1170 2120 -1130 {lab=VSS}
C {lab_pin.sym} 2120 -1130 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 2120 -1200 2200 -1200 {lab=VSS}
C {lab_pin.sym} 2200 -1200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {ENB high: pulls the replica gate, and G
through RFEED, to VSS; the sink stops} 2290 -1230 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -1000 0 0 {name=MVCOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -1030 2120 -1070 {lab=VC}
C {lab_pin.sym} 2120 -1070 0 1 {name=l43 sig_type=std_logic lab=VC}
N 2080 -1000 2060 -1000 {lab=ENB}
C {lab_pin.sym} 2060 -1000 0 0 {name=l44 sig_type=std_logic lab=ENB}
N 2120 -970 2120 -930 {lab=VSS}
C {lab_pin.sym} 2120 -930 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 2120 -1000 2200 -1000 {lab=VSS}
C {lab_pin.sym} 2200 -1000 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {ENB high: VC to VSS, so the core's cascode
is off under its source and the stack leaks
less (ff_hot, EN low: VDD 2.2 to 1.9 uA);
1 um as the other off switches, since it only
discharges the 5 pF at VC} 2290 -1030 0 0 0.25 0.25 {layer=8}
