v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_core   cascoded common-source core, PMOS canceller
--------------------------------------------------------------------} -300 -1300 0 0 0.4 0.4 {}
T {ports} -300 -1150 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -200 -1080 0 1 {name=p1 lab=G}
C {iopin.sym} -200 -1040 0 1 {name=p2 lab=PG}
C {iopin.sym} -200 -1000 0 1 {name=p3 lab=OUT}
C {iopin.sym} -200 -960 0 1 {name=p4 lab=VC}
C {iopin.sym} -200 -920 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -880 0 1 {name=p6 lab=VSS}
T {----------------------------------------
signal path
----------------------------------------} 100 -1150 0 0 0.3 0.3 {layer=4}
C {lab_pin.sym} 0 -300 0 0 {name=l1 sig_type=std_logic lab=G}
N 0 -300 200 -300 {lab=G}
N 200 -300 380 -300 {lab=G}
N 200 -300 200 -420 {lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN
l=0.13u
w=1000u
ng=500
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {core; 500 fingers of 2 um, about 3.1 mA
at gm/ID near 17 /V, so a3 > 0 (weak side)} 470 -290 0 0 0.25 0.25 {layer=8}
N 420 -270 420 -230 {lab=VSS}
C {lab_pin.sym} 420 -230 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 420 -300 460 -300 {lab=VSS}
C {lab_pin.sym} 460 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 420 -330 420 -400 {lab=X}
N 420 -400 420 -470 {lab=X}
C {lab_pin.sym} 420 -400 0 1 {name=l4 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MC
l=0.13u
w=500u
ng=250
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {cascode; half the core width,
isolates OUT from G (Rollett K)} 470 -490 0 0 0.25 0.25 {layer=8}
N 420 -500 460 -500 {lab=VSS}
C {lab_pin.sym} 460 -500 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 380 -500 300 -500 {lab=VC}
C {lab_pin.sym} 300 -500 0 0 {name=l6 sig_type=std_logic lab=VC}
N 420 -530 420 -700 {lab=OUT}
N 420 -700 780 -700 {lab=OUT}
N 780 -700 900 -700 {lab=OUT}
N 900 -700 1200 -700 {lab=OUT}
C {lab_pin.sym} 1200 -700 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 -450 0 0 {name=CC
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X
}
T {C_c 20 fF; sets most of the PMOS drive, and through
the PMOS C_gs couples G to OUT around the cascode (K)} -120 -470 0 0 0.25 0.25 {layer=8}
N 200 -480 200 -620 {lab=PG}
N 200 -620 780 -620 {lab=PG}
N 780 -620 780 -500 {lab=PG}
N 780 -500 860 -500 {lab=PG}
C {lab_pin.sym} 600 -620 0 0 {name=l8 sig_type=std_logic lab=PG}
C {sg13g2_pr/cap_cmim.sym} 780 -660 2 0 {name=CB
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X
}
T {C_b 8 fF, near the smallest MIM; the PMOS C_gs
already bootstraps PG to OUT, and more C_b cuts the drive} 560 -670 0 0 0.25 0.25 {layer=8}
N 780 -690 780 -700 {lab=OUT}
N 780 -630 780 -620 {lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -500 0 0 {name=MP
l=0.13u
w=150u
ng=75
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {canceller; 75 fingers of 2 um at about
0.4 uA/um (60 uA); there its fifth-order
term opposes the core's, so IIP3 holds over level;
off with CANCEL low, its gate pulled to VDD in laor_pbias} 950 -490 0 0 0.25 0.25 {layer=8}
N 900 -530 900 -700 {lab=OUT}
N 900 -470 900 -430 {lab=VSS}
C {lab_pin.sym} 900 -430 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 900 -500 940 -500 {lab=OUT}
C {lab_pin.sym} 940 -500 0 1 {name=l10 sig_type=std_logic lab=OUT}
T {----------------------------------------
decoupling
----------------------------------------} 1600 -1150 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1700 -900 0 0 {name=CVC
model=cap_cmim
w=57.5u
l=57.5u
m=1
spiceprefix=X
}
T {5.0 pF; holds the cascode gate near 1.2 GHz, where K is
least (2 pF with C_c of 250 fF left K at 0.98 at ff_hot)} 1740 -910 0 0 0.25 0.25 {layer=8}
N 1700 -930 1700 -950 {lab=VC}
C {lab_pin.sym} 1700 -950 0 1 {name=l12 sig_type=std_logic lab=VC}
N 1700 -870 1700 -850 {lab=VSS}
C {lab_pin.sym} 1700 -850 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=CD
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
T {2.0 pF; supply at the choke} 1740 -610 0 0 0.25 0.25 {layer=8}
N 1700 -630 1700 -650 {lab=VDD}
C {lab_pin.sym} 1700 -650 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1700 -570 1700 -550 {lab=VSS}
C {lab_pin.sym} 1700 -550 0 1 {name=l15 sig_type=std_logic lab=VSS}
