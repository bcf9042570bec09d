v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KERF 24 GHz self-switching up-conversion mixer (thesis Sec. 3.2.1, Figs. 3.7-3.10): per path a PMOS IF transconductor and an NMOS LO transconductor sum at node A, a self-switch at V_GS = V_TH passes the summed current to the output tank; an OTA holds A at V_REF through the LO device's gate bias} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -840 0 0 {name=p3 lab=IFP}
C {iopin.sym} -700 -810 0 0 {name=p4 lab=IFN}
C {iopin.sym} -700 -780 0 0 {name=p5 lab=LOP}
C {iopin.sym} -700 -750 0 0 {name=p6 lab=LON}
C {iopin.sym} -700 -720 0 0 {name=p7 lab=RFO}
C {iopin.sym} -700 -690 0 0 {name=p8 lab=IB}
T {bias: IB (100 uA in) -> MB0; MB1 -> MPD (VBP: IF PMOS gate bias, mirror 1:ngp); MB3 -> MPR -> MPRR feeds the replica MREP: VB2 = VREF + V_GS(threshold density); VREF = VDD/2 (RR1, RR2)} -600 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -780 0 0 {name=MB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -810 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -420 -780 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} -380 -750 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -780 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -230 -780 0 0 {name=MB1
l=1u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -210 -810 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -250 -780 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} -210 -750 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -210 -780 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -780 0 0 {name=MPD
l=0.2u
w=3.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -750 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -80 -780 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -40 -810 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -780 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 110 -780 0 0 {name=CBP
model=cap_cmim
w=36.51e-6
l=36.51e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 110 -810 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -750 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -780 0 0 {name=MB3
l=1u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -810 0 1 {name=l15 sig_type=std_logic lab=PR}
C {lab_pin.sym} 260 -780 0 0 {name=l16 sig_type=std_logic lab=IB}
C {lab_pin.sym} 300 -750 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -780 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -780 0 0 {name=MPR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -750 0 1 {name=l19 sig_type=std_logic lab=PR}
C {lab_pin.sym} 430 -780 0 0 {name=l20 sig_type=std_logic lab=PR}
C {lab_pin.sym} 470 -810 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -780 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -780 0 0 {name=MPRR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -750 0 1 {name=l23 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 600 -780 0 0 {name=l24 sig_type=std_logic lab=PR}
C {lab_pin.sym} 640 -810 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -780 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -780 0 0 {name=MREP
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 810 -810 0 1 {name=l27 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 770 -780 0 0 {name=l28 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 810 -750 0 1 {name=l29 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 810 -780 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -630 0 0 {name=CB2
model=cap_cmim
w=36.51e-6
l=36.51e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -660 0 1 {name=l31 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -400 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -230 -630 0 0 {name=RR1
w=1e-6
l=38.65e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -230 -660 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 -600 0 1 {name=l34 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rppd.sym} -60 -630 0 0 {name=RR2
w=1e-6
l=38.65e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -60 -660 0 1 {name=l35 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -60 -600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 110 -630 0 0 {name=CREF
model=cap_cmim
w=36.51e-6
l=36.51e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 110 -660 0 1 {name=l37 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 110 -600 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {path A: IFP -> CIA -> PMOS MPA (IF gm, biased from VBP through RBA); LOP -> CLA -> NMOS MNA (LO gm) terminated by RTA to VBLA; self-switch MSA; OTA (MOIP/MOIM/MOLD/MOLO/MOT) drives VBLA through ROA} -600 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -460 0 0 {name=CIA
model=cap_cmim
w=51.64e-6
l=51.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -490 0 1 {name=l39 sig_type=std_logic lab=IFP}
C {lab_pin.sym} -400 -430 0 1 {name=l40 sig_type=std_logic lab=GPA}
C {sg13g2_pr/rppd.sym} -230 -460 0 0 {name=RBA
w=1e-6
l=77.58e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -230 -490 0 1 {name=l41 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -230 -430 0 1 {name=l42 sig_type=std_logic lab=GPA}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -460 0 0 {name=MPA
l=0.2u
w=450u
ng=180
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -430 0 1 {name=l43 sig_type=std_logic lab=A1}
C {lab_pin.sym} -80 -460 0 0 {name=l44 sig_type=std_logic lab=GPA}
C {lab_pin.sym} -40 -490 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -460 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 110 -460 0 0 {name=CLA
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 110 -490 0 1 {name=l47 sig_type=std_logic lab=LOP}
C {lab_pin.sym} 110 -430 0 1 {name=l48 sig_type=std_logic lab=GLA}
C {sg13g2_pr/rppd.sym} 280 -460 0 0 {name=RTA
w=4e-6
l=1.28e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 -490 0 1 {name=l49 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 280 -430 0 1 {name=l50 sig_type=std_logic lab=VBLA}
C {sg13g2_pr/cap_cmim.sym} 450 -460 0 0 {name=CDLA
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -490 0 1 {name=l51 sig_type=std_logic lab=VBLA}
C {lab_pin.sym} 450 -430 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -460 0 0 {name=MNA
l=0.13u
w=65u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -490 0 1 {name=l53 sig_type=std_logic lab=A1}
C {lab_pin.sym} 600 -460 0 0 {name=l54 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 640 -430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -460 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -460 0 0 {name=MSA
l=0.13u
w=100u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 810 -490 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 770 -460 0 0 {name=l58 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 810 -430 0 1 {name=l59 sig_type=std_logic lab=A1}
C {lab_pin.sym} 810 -460 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -310 0 0 {name=RFA
w=1e-6
l=19.19e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -340 0 1 {name=l61 sig_type=std_logic lab=A1}
C {lab_pin.sym} -400 -280 0 1 {name=l62 sig_type=std_logic lab=A1F}
C {sg13g2_pr/cap_cmim.sym} -230 -310 0 0 {name=CFA
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -230 -340 0 1 {name=l63 sig_type=std_logic lab=A1F}
C {lab_pin.sym} -230 -280 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -310 0 0 {name=MOIPA
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -340 0 1 {name=l65 sig_type=std_logic lab=XA}
C {lab_pin.sym} -80 -310 0 0 {name=l66 sig_type=std_logic lab=A1F}
C {lab_pin.sym} -40 -280 0 1 {name=l67 sig_type=std_logic lab=TA}
C {lab_pin.sym} -40 -310 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -310 0 0 {name=MOIMA
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 -340 0 1 {name=l69 sig_type=std_logic lab=XB}
C {lab_pin.sym} 90 -310 0 0 {name=l70 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 130 -280 0 1 {name=l71 sig_type=std_logic lab=TA}
C {lab_pin.sym} 130 -310 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -310 0 0 {name=MOLDA
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -280 0 1 {name=l73 sig_type=std_logic lab=XA}
C {lab_pin.sym} 260 -310 0 0 {name=l74 sig_type=std_logic lab=XA}
C {lab_pin.sym} 300 -340 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -310 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -310 0 0 {name=MOLOA
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -280 0 1 {name=l77 sig_type=std_logic lab=XB}
C {lab_pin.sym} 430 -310 0 0 {name=l78 sig_type=std_logic lab=XA}
C {lab_pin.sym} 470 -340 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -310 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -310 0 0 {name=MOTA
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -340 0 1 {name=l81 sig_type=std_logic lab=TA}
C {lab_pin.sym} 600 -310 0 0 {name=l82 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 -280 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -310 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 790 -310 0 0 {name=ROA
w=1e-6
l=7.51e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 790 -340 0 1 {name=l85 sig_type=std_logic lab=XB}
C {lab_pin.sym} 790 -280 0 1 {name=l86 sig_type=std_logic lab=VBLA}
T {path B: IFN -> CIB -> PMOS MPB (IF gm, biased from VBP through RBB); LON -> CLB -> NMOS MNB (LO gm) terminated by RTB to VBLB; self-switch MSB; OTA (MOIP/MOIM/MOLD/MOLO/MOT) drives VBLB through ROB} -600 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -140 0 0 {name=CIB
model=cap_cmim
w=51.64e-6
l=51.64e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -170 0 1 {name=l87 sig_type=std_logic lab=IFN}
C {lab_pin.sym} -400 -110 0 1 {name=l88 sig_type=std_logic lab=GPB}
C {sg13g2_pr/rppd.sym} -230 -140 0 0 {name=RBB
w=1e-6
l=77.58e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -230 -170 0 1 {name=l89 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -230 -110 0 1 {name=l90 sig_type=std_logic lab=GPB}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -140 0 0 {name=MPB
l=0.2u
w=450u
ng=180
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -40 -110 0 1 {name=l91 sig_type=std_logic lab=A2}
C {lab_pin.sym} -80 -140 0 0 {name=l92 sig_type=std_logic lab=GPB}
C {lab_pin.sym} -40 -170 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -140 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 110 -140 0 0 {name=CLB
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 110 -170 0 1 {name=l95 sig_type=std_logic lab=LON}
C {lab_pin.sym} 110 -110 0 1 {name=l96 sig_type=std_logic lab=GLB}
C {sg13g2_pr/rppd.sym} 280 -140 0 0 {name=RTB
w=4e-6
l=1.28e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 -170 0 1 {name=l97 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 280 -110 0 1 {name=l98 sig_type=std_logic lab=VBLB}
C {sg13g2_pr/cap_cmim.sym} 450 -140 0 0 {name=CDLB
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 450 -170 0 1 {name=l99 sig_type=std_logic lab=VBLB}
C {lab_pin.sym} 450 -110 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -140 0 0 {name=MNB
l=0.13u
w=65u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -170 0 1 {name=l101 sig_type=std_logic lab=A2}
C {lab_pin.sym} 600 -140 0 0 {name=l102 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 640 -110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -140 0 0 {name=MSB
l=0.13u
w=100u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 810 -170 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 770 -140 0 0 {name=l106 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 810 -110 0 1 {name=l107 sig_type=std_logic lab=A2}
C {lab_pin.sym} 810 -140 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 10 0 0 {name=RFB
w=1e-6
l=19.19e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -400 -20 0 1 {name=l109 sig_type=std_logic lab=A2}
C {lab_pin.sym} -400 40 0 1 {name=l110 sig_type=std_logic lab=A2F}
C {sg13g2_pr/cap_cmim.sym} -230 10 0 0 {name=CFB
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -230 -20 0 1 {name=l111 sig_type=std_logic lab=A2F}
C {lab_pin.sym} -230 40 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 10 0 0 {name=MOIPB
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -40 -20 0 1 {name=l113 sig_type=std_logic lab=YA}
C {lab_pin.sym} -80 10 0 0 {name=l114 sig_type=std_logic lab=A2F}
C {lab_pin.sym} -40 40 0 1 {name=l115 sig_type=std_logic lab=TB}
C {lab_pin.sym} -40 10 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 10 0 0 {name=MOIMB
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 130 -20 0 1 {name=l117 sig_type=std_logic lab=YB}
C {lab_pin.sym} 90 10 0 0 {name=l118 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 130 40 0 1 {name=l119 sig_type=std_logic lab=TB}
C {lab_pin.sym} 130 10 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 10 0 0 {name=MOLDB
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 40 0 1 {name=l121 sig_type=std_logic lab=YA}
C {lab_pin.sym} 260 10 0 0 {name=l122 sig_type=std_logic lab=YA}
C {lab_pin.sym} 300 -20 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 10 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 10 0 0 {name=MOLOB
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 40 0 1 {name=l125 sig_type=std_logic lab=YB}
C {lab_pin.sym} 430 10 0 0 {name=l126 sig_type=std_logic lab=YA}
C {lab_pin.sym} 470 -20 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 10 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 10 0 0 {name=MOTB
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -20 0 1 {name=l129 sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 10 0 0 {name=l130 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 40 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 10 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 790 10 0 0 {name=ROB
w=1e-6
l=7.51e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 790 -20 0 1 {name=l133 sig_type=std_logic lab=YB}
C {lab_pin.sym} 790 40 0 1 {name=l134 sig_type=std_logic lab=VBLB}
T {output: LM (our spiral model L_MIX_OUT) from VDD resonates the switch drains at 24 GHz and feeds their DC; CO couples RF into the driver's mirror input} -600 100 0 0 0.25 0.25 {}
C {spiral/spiral.sym} -400 180 0 0 {name=LM
model=L_MIX_OUT
spiceprefix=X
}
C {lab_pin.sym} -400 150 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 210 0 1 {name=l136 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -420 180 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -230 180 0 0 {name=CO
model=cap_cmim
w=25.82e-6
l=25.82e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -230 150 0 1 {name=l138 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -230 210 0 1 {name=l139 sig_type=std_logic lab=RFO}
