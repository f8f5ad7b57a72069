v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------------
laor_match   input DC block and output series capacitor
--------------------------------------------------------------------} -700 -1700 0 0 0.4 0.4 {}
T {ports} -700 -1350 0 0 0.3 0.3 {layer=4}
C {iopin.sym} -600 -1280 0 1 {name=p1 lab=RFIN}
C {iopin.sym} -600 -1240 0 1 {name=p2 lab=INPUT}
C {iopin.sym} -600 -1200 0 1 {name=p3 lab=OUT}
C {iopin.sym} -600 -1160 0 1 {name=p4 lab=RFOUT}
T {----------------------------------------
input, top plate on RFIN
----------------------------------------} 0 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 100 -1100 0 0 {name=CBLK
model=cap_cmim
w=57.68u
l=57.68u
m=1
spiceprefix=X
}
N 100 -1130 100 -1150 {lab=RFIN}
C {lab_pin.sym} 100 -1150 0 1 {name=l1 sig_type=std_logic lab=RFIN}
N 100 -1070 100 -1050 {lab=INPUT}
C {lab_pin.sym} 100 -1050 0 1 {name=l2 sig_type=std_logic lab=INPUT}
T {C_blk 5 pF; DC block, its -j35 ohm
taken into the input match with L_in} 290 -1130 0 0 0.25 0.25 {layer=8}
T {----------------------------------------
output, top plate on OUT
----------------------------------------} 1000 -1400 0 0 0.3 0.3 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1100 -1100 0 0 {name=COUT
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
N 1100 -1130 1100 -1150 {lab=OUT}
C {lab_pin.sym} 1100 -1150 0 1 {name=l3 sig_type=std_logic lab=OUT}
N 1100 -1070 1100 -1050 {lab=RFOUT}
C {lab_pin.sym} 1100 -1050 0 1 {name=l4 sig_type=std_logic lab=RFOUT}
T {C_out 3.76 pF; series C of the output
match with the choke at OUT} 1290 -1130 0 0 0.25 0.25 {layer=8}
