v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {ota_quarter.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 -30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 -70 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l6 sig_type=std_logic lab=vss}
C {ota_quarter.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 220 -40 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -20 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 20 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 -70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 70 0 0 {name=l12 sig_type=std_logic lab=vss}
C {ota_quarter.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 520 -40 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 -20 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 -30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 20 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 -70 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 70 0 0 {name=l18 sig_type=std_logic lab=vss}
C {ota_quarter.sym} 900 0 0 0 {name=x4}
C {lab_pin.sym} 820 -40 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 -20 0 0 {name=l20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 -30 0 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 20 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 -70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 70 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 130 300 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 130 270 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 130 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 300 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 390 300 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 390 270 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 390 330 0 0 {name=l32 sig_type=std_logic lab=vss}
T {ota_integrator: four ota_quarter slices in parallel, Gm = 70 uS at tt and fine code 4} -400 -460 0 0 0.3 0.3 {}
T {CW estimated wiring between the slices: about 210 um of Metal3 a net for four slices side by side at a 70 um pitch, 15 fF each} -400 420 0 0 0.3 0.3 {}
