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
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RP5 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 0 {name=l4 sig_type=std_logic lab=src2}
C {sg13g2_pr/rppd.sym} 160 -300 0 0 {name=RP2 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -270 0 0 {name=l6 sig_type=std_logic lab=src1}
C {sg13g2_pr/rppd.sym} 960 -300 0 0 {name=RP6 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -270 0 0 {name=l8 sig_type=std_logic lab=src2}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=RP3 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -330 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l10 sig_type=std_logic lab=src1}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=RP7 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l12 sig_type=std_logic lab=src2}
C {sg13g2_pr/rppd.sym} 480 -300 0 0 {name=RP4 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -270 0 0 {name=l14 sig_type=std_logic lab=src1}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=RP8 w=1e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -270 0 0 {name=l16 sig_type=std_logic lab=src2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=M3_1 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 20 -150 0 0 {name=l17 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 20 -210 0 0 {name=l18 sig_type=std_logic lab=src1}
N -20 -180 -60 -180 {lab=d1}
C {lab_pin.sym} -60 -180 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -180 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=M3_2 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 180 -150 0 0 {name=l21 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 180 -210 0 0 {name=l22 sig_type=std_logic lab=src1}
N 140 -180 100 -180 {lab=d1}
C {lab_pin.sym} 100 -180 0 0 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -180 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -180 0 0 {name=M3_3 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 340 -150 0 0 {name=l25 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 340 -210 0 0 {name=l26 sig_type=std_logic lab=src1}
N 300 -180 260 -180 {lab=d1}
C {lab_pin.sym} 260 -180 0 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 -180 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -180 0 0 {name=M3_4 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 500 -150 0 0 {name=l29 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 500 -210 0 0 {name=l30 sig_type=std_logic lab=src1}
N 460 -180 420 -180 {lab=d1}
C {lab_pin.sym} 420 -180 0 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 -180 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=M4_1 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 820 -150 0 0 {name=l33 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 820 -210 0 0 {name=l34 sig_type=std_logic lab=src2}
N 780 -180 740 -180 {lab=d1}
C {lab_pin.sym} 740 -180 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -180 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -180 0 0 {name=M4_2 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 980 -150 0 0 {name=l37 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 980 -210 0 0 {name=l38 sig_type=std_logic lab=src2}
N 940 -180 900 -180 {lab=d1}
C {lab_pin.sym} 900 -180 0 0 {name=l39 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 -180 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -180 0 0 {name=M4_3 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 1140 -150 0 0 {name=l41 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1140 -210 0 0 {name=l42 sig_type=std_logic lab=src2}
N 1100 -180 1060 -180 {lab=d1}
C {lab_pin.sym} 1060 -180 0 0 {name=l43 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 -180 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -180 0 0 {name=M4_4 l=1u w=2.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.969p ad=0.969p ps=6.38u pd=6.38u}
C {lab_pin.sym} 1300 -150 0 0 {name=l45 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1300 -210 0 0 {name=l46 sig_type=std_logic lab=src2}
N 1260 -180 1220 -180 {lab=d1}
C {lab_pin.sym} 1220 -180 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1300 -180 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=M3C_1 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 20 -50 0 0 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -110 0 0 {name=l50 sig_type=std_logic lab=mid3}
N -20 -80 -60 -80 {lab=d1}
C {lab_pin.sym} -60 -80 0 0 {name=l51 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -80 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -80 0 0 {name=M3C_2 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 180 -50 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -110 0 0 {name=l54 sig_type=std_logic lab=mid3}
N 140 -80 100 -80 {lab=d1}
C {lab_pin.sym} 100 -80 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 -80 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M3C_3 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 340 -50 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 -110 0 0 {name=l58 sig_type=std_logic lab=mid3}
N 300 -80 260 -80 {lab=d1}
C {lab_pin.sym} 260 -80 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 -80 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -80 0 0 {name=M3C_4 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 500 -50 0 0 {name=l61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 -110 0 0 {name=l62 sig_type=std_logic lab=mid3}
N 460 -80 420 -80 {lab=d1}
C {lab_pin.sym} 420 -80 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 -80 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M4C_1 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 820 -50 0 0 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -110 0 0 {name=l66 sig_type=std_logic lab=mid4}
N 780 -80 740 -80 {lab=d1}
C {lab_pin.sym} 740 -80 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 -80 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -80 0 0 {name=M4C_2 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 980 -50 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -110 0 0 {name=l70 sig_type=std_logic lab=mid4}
N 940 -80 900 -80 {lab=d1}
C {lab_pin.sym} 900 -80 0 0 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 -80 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -80 0 0 {name=M4C_3 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 1140 -50 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 -110 0 0 {name=l74 sig_type=std_logic lab=mid4}
N 1100 -80 1060 -80 {lab=d1}
C {lab_pin.sym} 1060 -80 0 0 {name=l75 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 -80 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -80 0 0 {name=M4C_4 l=0.5u w=14.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.93p ad=4.93p ps=29.68u pd=29.68u}
C {lab_pin.sym} 1300 -50 0 0 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 -110 0 0 {name=l78 sig_type=std_logic lab=mid4}
N 1260 -80 1220 -80 {lab=d1}
C {lab_pin.sym} 1220 -80 0 0 {name=l79 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1300 -80 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1C_1 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 20 50 0 0 {name=l81 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 110 0 0 {name=l82 sig_type=std_logic lab=mid1}
N -20 80 -60 80 {lab=inp}
C {lab_pin.sym} -60 80 0 0 {name=l83 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 80 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=M1C_2 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 180 50 0 0 {name=l85 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 110 0 0 {name=l86 sig_type=std_logic lab=mid1}
N 140 80 100 80 {lab=inp}
C {lab_pin.sym} 100 80 0 0 {name=l87 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 80 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=M1C_3 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 340 50 0 0 {name=l89 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 110 0 0 {name=l90 sig_type=std_logic lab=mid1}
N 300 80 260 80 {lab=inp}
C {lab_pin.sym} 260 80 0 0 {name=l91 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 80 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M1C_4 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 500 50 0 0 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 110 0 0 {name=l94 sig_type=std_logic lab=mid1}
N 460 80 420 80 {lab=inp}
C {lab_pin.sym} 420 80 0 0 {name=l95 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 80 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M2C_1 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 820 50 0 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 110 0 0 {name=l98 sig_type=std_logic lab=mid2}
N 780 80 740 80 {lab=inn}
C {lab_pin.sym} 740 80 0 0 {name=l99 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 80 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 80 0 0 {name=M2C_2 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 980 50 0 0 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 110 0 0 {name=l102 sig_type=std_logic lab=mid2}
N 940 80 900 80 {lab=inn}
C {lab_pin.sym} 900 80 0 0 {name=l103 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 80 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 80 0 0 {name=M2C_3 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 1140 50 0 0 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 110 0 0 {name=l106 sig_type=std_logic lab=mid2}
N 1100 80 1060 80 {lab=inn}
C {lab_pin.sym} 1060 80 0 0 {name=l107 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1140 80 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 80 0 0 {name=M2C_4 l=1.3u w=22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.48p ad=7.48p ps=44.68u pd=44.68u}
C {lab_pin.sym} 1300 50 0 0 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 110 0 0 {name=l110 sig_type=std_logic lab=mid2}
N 1260 80 1220 80 {lab=inn}
C {lab_pin.sym} 1220 80 0 0 {name=l111 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 80 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M1_1 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 20 150 0 0 {name=l113 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 20 210 0 0 {name=l114 sig_type=std_logic lab=src1n}
N -20 180 -60 180 {lab=inp}
C {lab_pin.sym} -60 180 0 0 {name=l115 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 180 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=M1_2 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 180 150 0 0 {name=l117 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 180 210 0 0 {name=l118 sig_type=std_logic lab=src1n}
N 140 180 100 180 {lab=inp}
C {lab_pin.sym} 100 180 0 0 {name=l119 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 180 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 180 0 0 {name=M1_3 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 340 150 0 0 {name=l121 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 340 210 0 0 {name=l122 sig_type=std_logic lab=src1n}
N 300 180 260 180 {lab=inp}
C {lab_pin.sym} 260 180 0 0 {name=l123 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 180 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 180 0 0 {name=M1_4 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 500 150 0 0 {name=l125 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 500 210 0 0 {name=l126 sig_type=std_logic lab=src1n}
N 460 180 420 180 {lab=inp}
C {lab_pin.sym} 420 180 0 0 {name=l127 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 180 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=M2_1 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 820 150 0 0 {name=l129 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 820 210 0 0 {name=l130 sig_type=std_logic lab=src2n}
N 780 180 740 180 {lab=inn}
C {lab_pin.sym} 740 180 0 0 {name=l131 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 180 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 180 0 0 {name=M2_2 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 980 150 0 0 {name=l133 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 980 210 0 0 {name=l134 sig_type=std_logic lab=src2n}
N 940 180 900 180 {lab=inn}
C {lab_pin.sym} 900 180 0 0 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 980 180 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 180 0 0 {name=M2_3 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 1140 150 0 0 {name=l137 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1140 210 0 0 {name=l138 sig_type=std_logic lab=src2n}
N 1100 180 1060 180 {lab=inn}
C {lab_pin.sym} 1060 180 0 0 {name=l139 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1140 180 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 180 0 0 {name=M2_4 l=1.5u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.646p ad=0.646p ps=4.48u pd=4.48u}
C {lab_pin.sym} 1300 150 0 0 {name=l141 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1300 210 0 0 {name=l142 sig_type=std_logic lab=src2n}
N 1260 180 1220 180 {lab=inn}
C {lab_pin.sym} 1220 180 0 0 {name=l143 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1300 180 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=RD1 w=1e-6 l=158.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 290 0 0 {name=l145 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 320 350 0 0 {name=l146 sig_type=std_logic lab=src2n}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=RD2 w=1e-6 l=158.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 290 0 0 {name=l147 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 480 350 0 0 {name=l148 sig_type=std_logic lab=src2n}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=RD3 w=1e-6 l=158.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 290 0 0 {name=l149 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 640 350 0 0 {name=l150 sig_type=std_logic lab=src2n}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=RD4 w=1e-6 l=158.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 290 0 0 {name=l151 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 800 350 0 0 {name=l152 sig_type=std_logic lab=src2n}
C {sg13g2_pr/cap_cmim.sym} 320 420 0 0 {name=CL1 model=cap_cmim w=16.12e-6 l=16.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l153 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 320 450 0 0 {name=l154 sig_type=std_logic lab=src2n}
C {sg13g2_pr/cap_cmim.sym} 480 420 0 0 {name=CL2 model=cap_cmim w=16.12e-6 l=16.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 390 0 0 {name=l155 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 480 450 0 0 {name=l156 sig_type=std_logic lab=src2n}
C {sg13g2_pr/cap_cmim.sym} 640 420 0 0 {name=CL3 model=cap_cmim w=16.12e-6 l=16.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l157 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 640 450 0 0 {name=l158 sig_type=std_logic lab=src2n}
C {sg13g2_pr/cap_cmim.sym} 800 420 0 0 {name=CL4 model=cap_cmim w=16.12e-6 l=16.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l159 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 800 450 0 0 {name=l160 sig_type=std_logic lab=src2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 530 0 0 {name=l161 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 20 590 0 0 {name=l162 sig_type=std_logic lab=vss}
N -20 560 -60 560 {lab=vbn}
C {lab_pin.sym} -60 560 0 0 {name=l163 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 560 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MT5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 530 0 0 {name=l165 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 820 590 0 0 {name=l166 sig_type=std_logic lab=vss}
N 780 560 740 560 {lab=vbn}
C {lab_pin.sym} 740 560 0 0 {name=l167 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 560 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 560 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 180 530 0 0 {name=l169 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 180 590 0 0 {name=l170 sig_type=std_logic lab=vss}
N 140 560 100 560 {lab=vbn}
C {lab_pin.sym} 100 560 0 0 {name=l171 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 560 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MT6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 530 0 0 {name=l173 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 980 590 0 0 {name=l174 sig_type=std_logic lab=vss}
N 940 560 900 560 {lab=vbn}
C {lab_pin.sym} 900 560 0 0 {name=l175 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 560 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 340 530 0 0 {name=l177 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 340 590 0 0 {name=l178 sig_type=std_logic lab=vss}
N 300 560 260 560 {lab=vbn}
C {lab_pin.sym} 260 560 0 0 {name=l179 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 560 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 560 0 0 {name=MT7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 530 0 0 {name=l181 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 1140 590 0 0 {name=l182 sig_type=std_logic lab=vss}
N 1100 560 1060 560 {lab=vbn}
C {lab_pin.sym} 1060 560 0 0 {name=l183 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 560 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 560 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 500 530 0 0 {name=l185 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 500 590 0 0 {name=l186 sig_type=std_logic lab=vss}
N 460 560 420 560 {lab=vbn}
C {lab_pin.sym} 420 560 0 0 {name=l187 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 560 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 560 0 0 {name=MT8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1300 530 0 0 {name=l189 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 1300 590 0 0 {name=l190 sig_type=std_logic lab=vss}
N 1260 560 1220 560 {lab=vbn}
C {lab_pin.sym} 1220 560 0 0 {name=l191 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 560 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l193 sig_type=std_logic lab=src1n}
C {lab_pin.sym} 0 730 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 130 700 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 130 670 0 0 {name=l195 sig_type=std_logic lab=src2n}
C {lab_pin.sym} 130 730 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=l197 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 260 730 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 390 700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 390 670 0 0 {name=l199 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 390 730 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 700 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l201 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 730 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 650 700 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 650 670 0 0 {name=l203 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 650 730 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 700 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 670 0 0 {name=l205 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 780 730 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 910 700 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 910 670 0 0 {name=l207 sig_type=std_logic lab=src1}
C {lab_pin.sym} 910 730 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 700 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 670 0 0 {name=l209 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1040 730 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1170 700 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1170 670 0 0 {name=l211 sig_type=std_logic lab=out}
C {lab_pin.sym} 1170 730 0 0 {name=l212 sig_type=std_logic lab=vss}
T {ota_integrator, Gm 70 uS at tt and fine code 4} -400 -460 0 0 0.3 0.3 {}
T {Every device is four repeated slices of the quarter OTA, so junctions scale exactly} -400 -420 0 0 0.3 0.3 {}
T {RP 8.6k a side (4 x 34.4k) for mirror noise and flicker, 60 mV of headroom} 1500 -310 0 0 0.3 0.3 {}
T {M3/M4 4 x 2.85/1.0, the lower half of the mirror stack, linear region by design} 1500 -190 0 0 0.3 0.3 {}
T {M3C/M4C 4 x 14.5/0.5 stacked on M3/M4 for Rout, A >= 200} 1500 -90 0 0 0.3 0.3 {}
T {M1C/M2C 4 x 22/1.3 stacked on M1/M2 for Rout, as lv NMOS gm/gds is only 25 to 45 here} 1500 70 0 0 0.3 0.3 {}
T {M1/M2 4 x 1.9/1.5 for gm/Id about 16, x = 0.54} 1500 170 0 0 0.3 0.3 {}
T {RD 10.3k (4 x 41k) for Gm = 70 uS at tt with the bias DAC} 1500 310 0 0 0.3 0.3 {}
T {CL 1.56 pF (4 x 390f) across RD, its lead cancels the mirror pole lag at 300 kHz} 1500 410 0 0 0.3 0.3 {}
T {MT bias DAC unit 2u/2u, 4 a side for 7 uA} 1500 550 0 0 0.3 0.3 {}
T {CW wire load estimates} 1500 690 0 0 0.3 0.3 {}
