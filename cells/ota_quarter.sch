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
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RP1 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=src1}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RP2 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 0 {name=l4 sig_type=std_logic lab=src2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M3 l=1u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9724p ad=0.9724p ps=7.08u pd=7.08u}
C {lab_pin.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 20 -210 0 0 {name=l6 sig_type=std_logic lab=src1}
N -20 -180 -60 -180 {lab=d1}
C {lab_pin.sym} -60 -180 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -180 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M4 l=1u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9724p ad=0.9724p ps=7.08u pd=7.08u}
C {lab_pin.sym} 820 -150 0 0 {name=l9 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 820 -210 0 0 {name=l10 sig_type=std_logic lab=src2}
N 780 -180 740 -180 {lab=d1}
C {lab_pin.sym} 740 -180 0 0 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -180 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M3C l=0.5u w=14.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.9368p ad=4.9368p ps=31.76u pd=31.76u}
C {lab_pin.sym} 20 -50 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -110 0 0 {name=l14 sig_type=std_logic lab=mid3}
N -20 -80 -60 -80 {lab=d1}
C {lab_pin.sym} -60 -80 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -80 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M4C l=0.5u w=14.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.9368p ad=4.9368p ps=31.76u pd=31.76u}
C {lab_pin.sym} 820 -50 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -110 0 0 {name=l18 sig_type=std_logic lab=mid4}
N 780 -80 740 -80 {lab=d1}
C {lab_pin.sym} 740 -80 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -80 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1C l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 20 50 0 0 {name=l21 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 110 0 0 {name=l22 sig_type=std_logic lab=mid1}
N -20 80 -60 80 {lab=inp}
C {lab_pin.sym} -60 80 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 80 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M2C l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 820 50 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 110 0 0 {name=l26 sig_type=std_logic lab=mid2}
N 780 80 740 80 {lab=inn}
C {lab_pin.sym} 740 80 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 80 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 20 150 0 0 {name=l29 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 20 210 0 0 {name=l30 sig_type=std_logic lab=src1n}
N -20 180 -60 180 {lab=inp}
C {lab_pin.sym} -60 180 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 180 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M2 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 820 150 0 0 {name=l33 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 820 210 0 0 {name=l34 sig_type=std_logic lab=src2n}
N 780 180 740 180 {lab=inn}
C {lab_pin.sym} 740 180 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RD1 w=1e-6 l=158.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 290 0 0 {name=l37 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 320 350 0 0 {name=l38 sig_type=std_logic lab=src2n}
C {sg13g2_pr/cap_cmim.sym} 320 420 0 0 {name=CL1 model=cap_cmim w=16.12e-6 l=16.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l39 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 320 450 0 0 {name=l40 sig_type=std_logic lab=src2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MT1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=5.36u pd=5.36u}
C {lab_pin.sym} 20 530 0 0 {name=l41 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 20 590 0 0 {name=l42 sig_type=std_logic lab=vss}
N -20 560 -60 560 {lab=vbn}
C {lab_pin.sym} -60 560 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 560 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MT2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=5.36u pd=5.36u}
C {lab_pin.sym} 820 530 0 0 {name=l45 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 820 590 0 0 {name=l46 sig_type=std_logic lab=vss}
N 780 560 740 560 {lab=vbn}
C {lab_pin.sym} 740 560 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 560 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/dpantenna.sym} 0 700 0 0 {name=D1 model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 670 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/dpantenna.sym} 800 700 0 0 {name=D2 model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 800 730 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 670 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {D1/D2 p+ antenna diodes on the inputs in an nwell on vdd, for the filter nodes' TopMetal1} 1500 690 0 0 0.3 0.3 {}
T {ota_quarter, the integrator OTA scaled by 4 in impedance} -400 -460 0 0 0.3 0.3 {}
T {RP one 34.4k unit a side} 1500 -310 0 0 0.3 0.3 {}
T {M3/M4 2.86/1.0 (two 1.43 fingers), the lower half of the mirror stack, linear region by design} 1500 -190 0 0 0.3 0.3 {}
T {M3C/M4C 14.52/0.5 (four 3.63 fingers) stacked on M3/M4 for Rout} 1500 -90 0 0 0.3 0.3 {}
T {M1C/M2C 22/1.3 stacked on M1/M2 for Rout} 1500 70 0 0 0.3 0.3 {}
T {M1/M2 1.9/1.5, one slice of the integrator pair} 1500 170 0 0 0.3 0.3 {}
T {RD one 41k unit, four times the integrator value} 1500 310 0 0 0.3 0.3 {}
T {CL 390 fF, so RD x CL matches the integrator} 1500 410 0 0 0.3 0.3 {}
T {MT one bias DAC unit a side for 1.75 uA, two 1 um fingers, ABBA in the layout} 1500 550 0 0 0.3 0.3 {}
