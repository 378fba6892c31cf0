v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -370 0 0 {name=p1 lab=in}
C {ipin.sym} -900 -340 0 0 {name=p2 lab=on}
C {ipin.sym} -900 -310 0 0 {name=p3 lab=on_b}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=vbn}
C {opin.sym} -900 -250 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -900 -190 0 0 {name=p7 lab=vss}
T {bias gate line} -560 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MNBIAS_PASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -480 -230 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -480 -170 0 1 {name=l2 lab=nb}
C {lab_pin.sym} -520 -200 0 0 {name=l3 lab=on}
C {lab_pin.sym} -480 -200 0 1 {name=l4 lab=vss}
T {short channel: high Vth, little leakage
from vbn when off} -560 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=MNBIAS_OFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -480 70 0 1 {name=l5 lab=nb}
C {lab_pin.sym} -480 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -520 100 0 0 {name=l7 lab=on_b}
C {lab_pin.sym} -480 100 0 1 {name=l8 lab=vss}
T {pulls the sink gates to vss} -560 24 0 0 0.22 0.22 {}
T {first stage} -60 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=first_a}
C {lab_pin.sym} -20 -200 0 0 {name=l11 lab=first_a}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {mirror loads 2u/1u, small W/L to keep
off leakage low} -60 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 340 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 340 -170 0 1 {name=l14 lab=first_b}
C {lab_pin.sym} 300 -200 0 0 {name=l15 lab=first_b}
C {lab_pin.sym} 340 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 660 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 660 -170 0 1 {name=l18 lab=first_c}
C {lab_pin.sym} 620 -200 0 0 {name=l19 lab=first_a}
C {lab_pin.sym} 660 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPN1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 980 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -170 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 940 -200 0 0 {name=l23 lab=first_b}
C {lab_pin.sym} 980 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNIN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=first_a}
C {lab_pin.sym} 20 130 0 1 {name=l26 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l27 lab=in}
C {lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
T {4u/1u in weak inversion, gm 53 uS at 2.6
uA (tt)} -60 10 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=MNFB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 340 70 0 1 {name=l29 lab=first_b}
C {lab_pin.sym} 340 130 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 300 100 0 0 {name=l31 lab=out}
C {lab_pin.sym} 340 100 0 1 {name=l32 lab=vss}
T {feedback from out, past the switch} 260 24 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=MNC l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 660 70 0 1 {name=l33 lab=first_c}
C {lab_pin.sym} 660 130 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l35 lab=first_c}
C {lab_pin.sym} 660 100 0 1 {name=l36 lab=vss}
T {NMOS mirror brings n1 down to an NMOS
Vgs} 580 10 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=MNN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 980 70 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 980 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l39 lab=first_c}
C {lab_pin.sym} 980 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 380 0 0 {name=MNTAIL_CUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 180 350 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 180 410 0 1 {name=l42 lab=tail_sink}
C {lab_pin.sym} 140 380 0 0 {name=l43 lab=on}
C {lab_pin.sym} 180 380 0 1 {name=l44 lab=vss}
T {short channel: blocks the off leakage of
the sinks} 100 290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNTAIL1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=tail_sink}
C {lab_pin.sym} 20 690 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 20 660 0 1 {name=l48 lab=vss}
T {tail: three copies of the DAC unit, 5.25
uA} -60 570 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=MNTAIL2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 340 630 0 1 {name=l49 lab=tail_sink}
C {lab_pin.sym} 340 690 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 300 660 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 340 660 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=MNTAIL3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 660 630 0 1 {name=l53 lab=tail_sink}
C {lab_pin.sym} 660 690 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 660 660 0 1 {name=l56 lab=vss}
T {second stage} 1340 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=CC model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -530 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 1400 -470 0 1 {name=l58 lab=comp}
T {Miller cap, about 0.7 pF: UGB =
gm(MNIN)/Cc, 6 MHz at ss_hot} 1340 -590 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 1720 -500 0 0 {name=RZ w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -530 0 1 {name=l59 lab=comp}
C {lab_pin.sym} 1720 -470 0 1 {name=l60 lab=int}
T {about 10 kOhm: its zero near 10 MHz
offsets the output pole} 1660 -590 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPBIAS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 -230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 1380 -200 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 1420 -200 0 1 {name=l64 lab=vdd}
T {0.5u/0.5u at 3.5 uA, dense, so that MP2
stays small} 1340 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=MP2 l=0.5u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=3.42p ps=26.88u pd=20.28u}
C {lab_pin.sym} 1740 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1740 -170 0 1 {name=l66 lab=int}
C {lab_pin.sym} 1700 -200 0 0 {name=l67 lab=pb}
C {lab_pin.sym} 1740 -200 0 1 {name=l68 lab=vdd}
T {36 squares at about 115 uA, 0.2 V above
saturation at 1.08 V; its off leakage is
most of idd_off} 1660 -304 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 100 0 0 {name=MN2 l=0.5u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.72p ad=9.12p ps=74.12u pd=49.52u}
C {lab_pin.sym} 1740 70 0 1 {name=l69 lab=int}
C {lab_pin.sym} 1740 130 0 1 {name=l70 lab=foot}
C {lab_pin.sym} 1700 100 0 0 {name=l71 lab=n1}
C {lab_pin.sym} 1740 100 0 1 {name=l72 lab=vss}
T {48u/0.5u, gm 1.6 to 2.0 mS: with the
switch it sets the output pole at 20 pF} 1660 10 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MNBIAS_CUT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 350 0 1 {name=l73 lab=pb}
C {lab_pin.sym} 1420 410 0 1 {name=l74 lab=bias_sink}
C {lab_pin.sym} 1380 380 0 0 {name=l75 lab=on}
C {lab_pin.sym} 1420 380 0 1 {name=l76 lab=vss}
T {same job as MNTAIL_CUT} 1340 304 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 380 0 0 {name=MNFOOT l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1740 350 0 1 {name=l77 lab=foot}
C {lab_pin.sym} 1740 410 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1700 380 0 0 {name=l79 lab=on}
C {lab_pin.sym} 1740 380 0 1 {name=l80 lab=vss}
T {short channel at full drive, 5 mV when
on; when off it keeps MN2 from pulling
int and the bus down} 1660 276 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNBIAS1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 1420 630 0 1 {name=l81 lab=bias_sink}
C {lab_pin.sym} 1420 690 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1380 660 0 0 {name=l83 lab=nb}
C {lab_pin.sym} 1420 660 0 1 {name=l84 lab=vss}
T {two DAC units, 3.5 uA into MPBIAS} 1340 584 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 660 0 0 {name=MNBIAS2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 1740 630 0 1 {name=l85 lab=bias_sink}
C {lab_pin.sym} 1740 690 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1700 660 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 1740 660 0 1 {name=l88 lab=vss}
T {output switch, inside the loop} 2140 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPSW l=0.3u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 2220 -230 0 1 {name=l89 lab=int}
C {lab_pin.sym} 2220 -170 0 1 {name=l90 lab=out}
C {lab_pin.sym} 2180 -200 0 0 {name=l91 lab=on_b}
C {lab_pin.sym} 2220 -200 0 1 {name=l92 lab=vdd}
T {20u/0.3u in parallel, Ron 325 Ohm at
ss_cold with MNSW} 2140 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MNSW l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 2220 70 0 1 {name=l93 lab=int}
C {lab_pin.sym} 2220 130 0 1 {name=l94 lab=out}
C {lab_pin.sym} 2180 100 0 0 {name=l95 lab=on}
C {lab_pin.sym} 2220 100 0 1 {name=l96 lab=vss}
T {40u/0.5u: the long channel keeps Vth
low, so it conducts at mid-rail at 1.08
V} 2140 -4 0 0 0.22 0.22 {}
T {off state: PMOS gates to vdd, NMOS gates to vss} 2540 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPA_OFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 -230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2620 -170 0 1 {name=l98 lab=first_a}
C {lab_pin.sym} 2580 -200 0 0 {name=l99 lab=on}
C {lab_pin.sym} 2620 -200 0 1 {name=l100 lab=vdd}
T {0.5u/0.5u: they only hold gates, and
leak little into them when on} 2540 -290 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -200 0 0 {name=MPB_OFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2940 -230 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2940 -170 0 1 {name=l102 lab=first_b}
C {lab_pin.sym} 2900 -200 0 0 {name=l103 lab=on}
C {lab_pin.sym} 2940 -200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -200 0 0 {name=MPBIAS_OFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3260 -230 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3260 -170 0 1 {name=l106 lab=pb}
C {lab_pin.sym} 3220 -200 0 0 {name=l107 lab=on}
C {lab_pin.sym} 3260 -200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MNC_OFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2620 70 0 1 {name=l109 lab=first_c}
C {lab_pin.sym} 2620 130 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2580 100 0 0 {name=l111 lab=on_b}
C {lab_pin.sym} 2620 100 0 1 {name=l112 lab=vss}
T {short channel, same reason} 2540 24 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 100 0 0 {name=MNN1_OFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2940 70 0 1 {name=l113 lab=n1}
C {lab_pin.sym} 2940 130 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2900 100 0 0 {name=l115 lab=on_b}
C {lab_pin.sym} 2940 100 0 1 {name=l116 lab=vss}
T {wire loads, estimated} 2540 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2600 420 0 0 {name=CW_TAIL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 390 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 2600 450 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 420 0 0 {name=CW_FIRST_A model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2760 390 0 1 {name=l119 lab=first_a}
C {lab_pin.sym} 2760 450 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 420 0 0 {name=CW_FIRST_B model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2920 390 0 1 {name=l121 lab=first_b}
C {lab_pin.sym} 2920 450 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 420 0 0 {name=CW_FIRST_C model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3080 390 0 1 {name=l123 lab=first_c}
C {lab_pin.sym} 3080 450 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 420 0 0 {name=CW_N1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3240 390 0 1 {name=l125 lab=n1}
C {lab_pin.sym} 3240 450 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 620 0 0 {name=CW_COMP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 590 0 1 {name=l127 lab=comp}
C {lab_pin.sym} 2600 650 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 620 0 0 {name=CW_INT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2760 590 0 1 {name=l129 lab=int}
C {lab_pin.sym} 2760 650 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2920 620 0 0 {name=CW_PB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2920 590 0 1 {name=l131 lab=pb}
C {lab_pin.sym} 2920 650 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3080 620 0 0 {name=CW_NB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3080 590 0 1 {name=l133 lab=nb}
C {lab_pin.sym} 3080 650 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 620 0 0 {name=CW_ACROSS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 590 0 1 {name=l135 lab=int}
C {lab_pin.sym} 3400 650 0 1 {name=l136 lab=out}
T {int to out, side by side} 3340 544 0 0 0.22 0.22 {}
