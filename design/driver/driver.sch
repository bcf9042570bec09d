v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KERF 24 GHz driver: two cascaded current-mirror stages (1:N1, 1:N2), L_RES+C_B gate-drain neutralisation of the output device, on-chip bias from IBIAS (100 uA in)} -600 -900 0 0 0.4 0.4 {}
T {bias: IBIAS -> MB0 (diode) -> MB1 -> MP0 (diode) -> MP1 (RFIN feed, into the cold end of LIN: NIN), MP2 (X2 feed, into the cold end of LX2: NX2)} -600 -560 0 0 0.25 0.25 {}
T {stage 1: M1 diode at RFIN, M2 = N1 x M1; LIN+CIN resonate RFIN; LD2 drain choke; CC couples into X2} -600 -260 0 0 0.25 0.25 {}
T {stage 2: M3 diode at X2, M4 = N2 x M3; LX2+CX2 resonate X2; LRES+CB neutralise Cgd of M4; LO drain choke || RLO; CO output DC block} -600 40 0 0 0.25 0.25 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=RFIN}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=RFOUT}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -450 0 0 {name=MB0
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -480 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -520 -450 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -480 -420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -450 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -450 0 0 {name=MB1
l=2u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 -480 0 1 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} -370 -450 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -330 -420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 -450 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=MP0
l=0.3u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -420 0 1 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} -220 -450 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} -180 -480 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -450 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -450 0 0 {name=MP1
l=0.3u
w=70u
ng=35
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -30 -420 0 1 {name=l18 sig_type=std_logic lab=NIN}
C {lab_pin.sym} -70 -450 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} -30 -480 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -30 -450 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MP2
l=0.3u
w=140u
ng=70
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -420 0 1 {name=l22 sig_type=std_logic lab=NX2}
C {lab_pin.sym} 80 -450 0 0 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -480 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -450 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 250 -450 0 0 {name=CPB
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 250 -480 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 -420 0 1 {name=l27 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -150 0 0 {name=M1
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -180 0 1 {name=l28 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -520 -150 0 0 {name=l29 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -480 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 -150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -150 0 0 {name=M2
l=0.13u
w=60u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 -180 0 1 {name=l32 sig_type=std_logic lab=D2}
C {lab_pin.sym} -370 -150 0 0 {name=l33 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -330 -120 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 -150 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {spiral/spiral.sym} -200 -180 0 0 {name=LIN
model=L_DRV_IN
spiceprefix=X
}
C {lab_pin.sym} -200 -210 0 1 {name=l36 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} -200 -150 0 1 {name=l37 sig_type=std_logic lab=NIN}
C {lab_pin.sym} -220 -180 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -80 0 0 {name=CIN
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -200 -110 0 1 {name=l39 sig_type=std_logic lab=NIN}
C {lab_pin.sym} -200 -50 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {spiral/spiral.sym} -50 -150 0 0 {name=LD2
model=L_DRV_D2
spiceprefix=X
}
C {lab_pin.sym} -50 -180 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -50 -120 0 1 {name=l42 sig_type=std_logic lab=D2}
C {lab_pin.sym} -70 -150 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=CC
model=cap_cmim
w=37.4e-6
l=37.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -180 0 1 {name=l44 sig_type=std_logic lab=D2}
C {lab_pin.sym} 100 -120 0 1 {name=l45 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 150 0 0 {name=M3
l=0.13u
w=25u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 120 0 1 {name=l46 sig_type=std_logic lab=X2}
C {lab_pin.sym} -520 150 0 0 {name=l47 sig_type=std_logic lab=X2}
C {lab_pin.sym} -480 180 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 150 0 0 {name=M4
l=0.13u
w=250u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -330 120 0 1 {name=l50 sig_type=std_logic lab=OD}
C {lab_pin.sym} -370 150 0 0 {name=l51 sig_type=std_logic lab=X2}
C {lab_pin.sym} -330 180 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 150 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {spiral/spiral.sym} -200 120 0 0 {name=LX2
model=L_DRV_X2
spiceprefix=X
}
C {lab_pin.sym} -200 90 0 1 {name=l54 sig_type=std_logic lab=X2}
C {lab_pin.sym} -200 150 0 1 {name=l55 sig_type=std_logic lab=NX2}
C {lab_pin.sym} -220 120 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 220 0 0 {name=CX2
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -200 190 0 1 {name=l57 sig_type=std_logic lab=NX2}
C {lab_pin.sym} -200 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {spiral/spiral.sym} -50 120 0 0 {name=LRES
model=L_RES
spiceprefix=X
}
C {lab_pin.sym} -50 90 0 1 {name=l59 sig_type=std_logic lab=X2}
C {lab_pin.sym} -50 150 0 1 {name=l60 sig_type=std_logic lab=NR}
C {lab_pin.sym} -70 120 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -50 220 0 0 {name=CB
model=cap_cmim
w=19.15e-6
l=19.15e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -50 190 0 1 {name=l62 sig_type=std_logic lab=NR}
C {lab_pin.sym} -50 250 0 1 {name=l63 sig_type=std_logic lab=OD}
C {spiral/spiral.sym} 100 150 0 0 {name=LO
model=L_DRV_OUT
spiceprefix=X
}
C {lab_pin.sym} 100 120 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 180 0 1 {name=l65 sig_type=std_logic lab=OD}
C {lab_pin.sym} 80 150 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 250 150 0 0 {name=RLO
w=2e-6
l=4e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 250 120 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 180 0 1 {name=l68 sig_type=std_logic lab=OD}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=CO
model=cap_cmim
w=32.35e-6
l=32.35e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 120 0 1 {name=l69 sig_type=std_logic lab=OD}
C {lab_pin.sym} 400 180 0 1 {name=l70 sig_type=std_logic lab=RFOUT}
