v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=fine0}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=fine1}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=fine2}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=dac_on}
C {ipin.sym} -400 -50 0 0 {name=p9 lab=dac_on_b}
C {opin.sym} -400 -20 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNREFC l=8u w=38u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.32p ad=9.12p ps=58.64u pd=56.24u}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=stack_top}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=mirror}
C {lab_pin.sym} -20 -120 0 0 {name=l3 lab=stack_top}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREF l=20u w=38u ng=38 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.32p ad=9.12p ps=58.64u pd=56.24u}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {reference stack, 38 units of 5 uA} -60 60 0 0 0.25 0.25 {}
T {mirror unit 1u/20u, cascode unit 1u/8u} -60 100 0 0 0.25 0.25 {}
T {The cascode unit is a diode on top of the mirror diode, so every output} -60 -260 0 0 0.25 0.25 {}
T {mirror unit sits at the reference's own Vds and needs no bias resistor.} -60 -235 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MNBASEC l=8u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.7p ad=3.7p ps=23.4u pd=23.4u}
C {lab_pin.sym} 320 -150 0 1 {name=l9 lab=sum}
C {lab_pin.sym} 320 -90 0 1 {name=l10 lab=tail_base}
C {lab_pin.sym} 280 -120 0 0 {name=l11 lab=stack_top}
C {lab_pin.sym} 320 -120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNBASE l=20u w=15u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.7p ad=3.7p ps=23.4u pd=23.4u}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=tail_base}
C {lab_pin.sym} 320 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {base, 15 units} 280 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=MN0C l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 640 -150 0 1 {name=l17 lab=bit0}
C {lab_pin.sym} 640 -90 0 1 {name=l18 lab=tail0}
C {lab_pin.sym} 600 -120 0 0 {name=l19 lab=stack_top}
C {lab_pin.sym} 640 -120 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MN0 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 640 -30 0 1 {name=l21 lab=tail0}
C {lab_pin.sym} 640 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 640 0 0 1 {name=l24 lab=vss}
T {1 unit} 600 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -120 0 0 {name=MN1C l=8u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 960 -150 0 1 {name=l25 lab=bit1}
C {lab_pin.sym} 960 -90 0 1 {name=l26 lab=tail1}
C {lab_pin.sym} 920 -120 0 0 {name=l27 lab=stack_top}
C {lab_pin.sym} 960 -120 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MN1 l=20u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 960 -30 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} 960 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 960 0 0 1 {name=l32 lab=vss}
T {2 units} 920 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MN2C l=8u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.96p ps=8.32u pd=5.92u}
C {lab_pin.sym} 1280 -150 0 1 {name=l33 lab=bit2}
C {lab_pin.sym} 1280 -90 0 1 {name=l34 lab=tail2}
C {lab_pin.sym} 1240 -120 0 0 {name=l35 lab=stack_top}
C {lab_pin.sym} 1280 -120 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2 l=20u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.16p ad=0.96p ps=8.32u pd=5.92u}
C {lab_pin.sym} 1280 -30 0 1 {name=l37 lab=tail2}
C {lab_pin.sym} 1280 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 1280 0 0 1 {name=l40 lab=vss}
T {4 units} 1240 60 0 0 0.25 0.25 {}
T {base 15 units plus binary 1, 2, 4: span 22/15, largest step 1/15} 300 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -320 0 0 {name=MS0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 670 -350 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 670 -290 0 1 {name=l42 lab=bit0}
C {lab_pin.sym} 630 -320 0 0 {name=l43 lab=fine0}
C {lab_pin.sym} 670 -320 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -320 0 0 {name=MD0 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 -350 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 840 -290 0 1 {name=l46 lab=bit0}
C {lab_pin.sym} 800 -320 0 0 {name=l47 lab=fine0}
C {lab_pin.sym} 840 -320 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 -320 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 990 -350 0 1 {name=l49 lab=sum}
C {lab_pin.sym} 990 -290 0 1 {name=l50 lab=bit1}
C {lab_pin.sym} 950 -320 0 0 {name=l51 lab=fine1}
C {lab_pin.sym} 990 -320 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -320 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1160 -350 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1160 -290 0 1 {name=l54 lab=bit1}
C {lab_pin.sym} 1120 -320 0 0 {name=l55 lab=fine1}
C {lab_pin.sym} 1160 -320 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -320 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1310 -350 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 1310 -290 0 1 {name=l58 lab=bit2}
C {lab_pin.sym} 1270 -320 0 0 {name=l59 lab=fine2}
C {lab_pin.sym} 1310 -320 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -320 0 0 {name=MD2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1480 -350 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1480 -290 0 1 {name=l62 lab=bit2}
C {lab_pin.sym} 1440 -320 0 0 {name=l63 lab=fine2}
C {lab_pin.sym} 1480 -320 0 1 {name=l64 lab=vdd}
T {An unused bit is steered to vdd by its PMOS, so its cascode stays on and the} 650 -440 0 0 0.25 0.25 {}
T {off NMOS switch sees negative Vgs. L = 1u keeps both quiet at ff_hot.} 650 -415 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -320 0 0 {name=MPD l=10u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.4p ad=10.4p ps=50.6u pd=50.6u}
C {lab_pin.sym} 1720 -350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1720 -290 0 1 {name=l66 lab=sum}
C {lab_pin.sym} 1680 -320 0 0 {name=l67 lab=sum}
C {lab_pin.sym} 1720 -320 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -320 0 0 {name=MPO l=10u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.24p ad=14.24p ps=67.56u pd=67.56u}
C {lab_pin.sym} 1920 -350 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1920 -290 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 1880 -320 0 0 {name=l71 lab=sum}
C {lab_pin.sym} 1920 -320 0 1 {name=l72 lab=vdd}
T {5 : 7 PMOS mirror, unit 8u/10u, 2.5 uA in and 3.5 uA out at code 4} 1680 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=RO w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 1900 -170 0 0 {name=l74 lab=vbn_drain}
T {RO drops 18 mV at code 4 to bring the diode's Vds nearer the OTA tails'} 1960 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -80 0 0 {name=MO1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 1920 -110 0 1 {name=l75 lab=vbn_drain}
C {lab_pin.sym} 1920 -50 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1880 -80 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1920 -80 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -80 0 0 {name=MO2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.48p ps=5.36u pd=2.96u}
C {lab_pin.sym} 2100 -110 0 1 {name=l79 lab=vbn_drain}
C {lab_pin.sym} 2100 -50 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2060 -80 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 2100 -80 0 1 {name=l82 lab=vss}
T {vbn diode: two OTA sink units, 2u/2u in two 1u fingers each, 1.75 uA each at code 4} 1880 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -200 -300 0 0 {name=Cwire_iref model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l83 lab=iref}
C {lab_pin.sym} -200 -270 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -120 0 0 {name=Cwire_mirror model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -200 -150 0 0 {name=l85 lab=mirror}
C {lab_pin.sym} -200 -90 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 -120 0 0 {name=Cwire_sum model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1650 -150 0 0 {name=l87 lab=sum}
C {lab_pin.sym} 1650 -90 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2260 -120 0 0 {name=Cwire_vbn model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2260 -150 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 2260 -90 0 0 {name=l90 lab=vss}
T {power-down} -60 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPREF_SW l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.92p ps=17.36u pd=8.96u}
C {lab_pin.sym} 20 390 0 1 {name=l91 lab=iref}
C {lab_pin.sym} 20 450 0 1 {name=l92 lab=stack_top}
C {lab_pin.sym} -20 420 0 0 {name=l93 lab=dac_on_b}
C {lab_pin.sym} 20 420 0 1 {name=l94 lab=iref}
T {Opens the reference in power-down, so no current is sunk from iref.} 140 380 0 0 0.22 0.22 {}
T {PMOS, because the stack top sits at 0.47 to 0.70 V, where an NMOS with 1.08 V} 140 400 0 0 0.22 0.22 {}
T {on its gate starves the stack at ss_cold. Its nwell is on iref, so it sees no} 140 420 0 0 0.22 0.22 {}
T {back bias. 8u/0.5u drops 11 to 20 mV at 5 uA and leaks 2 nA at ff_hot when off.} 140 440 0 0 0.22 0.22 {}
T {The cascode gates sit below it, so the drop only lifts the iref pin.} 140 460 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MNCLAMP_STACK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 590 0 1 {name=l95 lab=stack_top}
C {lab_pin.sym} 20 650 0 1 {name=l96 lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l97 lab=dac_on_b}
C {lab_pin.sym} 20 620 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 620 0 0 {name=MNCLAMP_MIRROR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 340 590 0 1 {name=l99 lab=mirror}
C {lab_pin.sym} 340 650 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 300 620 0 0 {name=l101 lab=dac_on_b}
C {lab_pin.sym} 340 620 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 620 0 0 {name=MNCLAMP_VBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 660 590 0 1 {name=l103 lab=vbn}
C {lab_pin.sym} 660 650 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 620 620 0 0 {name=l105 lab=dac_on_b}
C {lab_pin.sym} 660 620 0 1 {name=l106 lab=vss}
T {NMOS gates and vbn to vss in power-down. They hold nodes that carry no current} -60 700 0 0 0.22 0.22 {}
T {then, so the minimum size does. The 0.13 um NMOS has the highest threshold, and} -60 720 0 0 0.22 0.22 {}
T {off in operation each leaks under 0.5 nA at ff_hot, under 0.01% of its node's current.} -60 740 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 620 0 0 {name=MPCLAMP_SUM l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1420 590 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1420 650 0 1 {name=l108 lab=sum}
C {lab_pin.sym} 1380 620 0 0 {name=l109 lab=dac_on}
C {lab_pin.sym} 1420 620 0 1 {name=l110 lab=vdd}
T {PMOS mirror gate to vdd in power-down. L = 0.5u leaks} 1340 700 0 0 0.22 0.22 {}
T {0.15 nA at ff_hot against 1.4 nA at 0.13u, under} 1340 720 0 0 0.22 0.22 {}
T {0.01% of the 2.5 uA in MPD.} 1340 740 0 0 0.22 0.22 {}
T {wire load estimates} -300 -420 0 0 0.25 0.25 {}
